package require tcltest
::tcltest::configure {*}$argv
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nenmix
namespace import ::tcltest::test ::tcltest::makeFile ::tcltest::temporaryDirectory
::tcltest::testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# progress lines go to a file for the test, at the given period in ms
proc capture {period script} {
    set path [file join [temporaryDirectory] progress.out]
    set channel [open $path w]
    set saved [list $nenmix::progress::channel $nenmix::progress::period $nenmix::progress::last]
    set nenmix::progress::channel $channel
    set nenmix::progress::period $period
    set nenmix::progress::last 0
    try {
        set result [uplevel 1 $script]
    } finally {
        close $channel
        set lines [nenmix::spice::slurp $path]
        file delete $path
        lassign $saved nenmix::progress::channel nenmix::progress::period nenmix::progress::last
    }
    list $result $lines
}

proc deck {name stop} {
    set folder [file join [temporaryDirectory] progress $name]
    file delete -force $folder
    nenmix::gmid::write [file join $folder run.sp] "* $name\nv1 a 0 sin(0 1 1meg)\nr1 a 0 1k\n.control\ntran 1n $stop\nprint v(a)\[5\]\n.endc\n.end\n"
    return $folder
}

test progress-tick-1 {a tick inside the period prints nothing} -body {
    lindex [capture 60000 {
        nenmix::progress::say first
        nenmix::progress::tick second
    }] 1
} -result "first\n"

test progress-tick-2 {a tick past the period prints} -body {
    lindex [capture 50 {
        nenmix::progress::say first
        after 80
        nenmix::progress::tick second
    }] 1
} -result "first\nsecond\n"

test progress-run-1 {an outside program prints a line each period and its output is returned} -body {
    lassign [capture 100 {nenmix::progress::run sleeper {sh -c {sleep 0.45; echo woke}}}] text lines
    list $text [regexp {^sleeper: still running after 0 s\n} $lines] [expr {[llength [split [string trim $lines] \n]] >= 3}]
} -result [list "woke\n" 1 1]

test progress-run-2 {a program that fails stops with its label and its output} -body {
    capture 60000 {nenmix::progress::run broken {sh -c {echo nokit missing; exit 3}}}
} -returnCodes error -result {broken failed: nokit missing}

test progress-run-3 {a program that cannot start fails} -body {
    capture 60000 {nenmix::progress::run absent {/nonexistent/nokit}}
} -returnCodes error -match glob -result {*couldn't execute*}

test progress-names {names are cut after three} -body {
    list [nenmix::progress::names {a b}] [nenmix::progress::names {a b c d e}]
} -result {{a, b} {a, b, c and 2 more}}

test progress-short-1 {the shared head of the folders is left out} -body {
    nenmix::spice::short_names {build/toptest/tt/op build/toptest/tt/coupling build/toptest/ss_cold/op}
} -result {build/toptest/tt/op tt/op build/toptest/tt/coupling tt/coupling build/toptest/ss_cold/op ss_cold/op}

test progress-short-2 {a single folder keeps its last part} -body {
    nenmix::spice::short_names {build/optest/tt}
} -result {build/optest/tt tt}

test progress-short-3 {a folder inside another keeps its own last part} -body {
    nenmix::spice::short_names {a/b a/b/c}
} -result {a/b b a/b/c b/c}

test progress-simulate-1 {runs print a line each period with what is running, and a last line} -constraints ngspice -body {
    set work [list [deck slow 1m] run.sp [deck quick 1u] run.sp]
    lassign [capture 100 {nenmix::spice::simulate_many $work 2 bench}] results lines
    list [lsort [lmap {folder result} $results {list [file tail $folder] [dict exists $result output]}]] \
        [regexp {bench: [01] of 2 runs done after \d+ s, running (slow|quick)} $lines] \
        [regexp {bench: 2 runs in \d+ s\n$} $lines]
} -result {{{quick 1} {slow 1}} 1 1}

test progress-simulate-2 {a failed run is reported and the others finish} -constraints ngspice -body {
    set broken [deck broken 1u]
    nenmix::gmid::write [file join $broken run.sp] "* broken\nr1 a 0 nokit\n.control\nop\n.endc\n.end\n"
    set work [list $broken run.sp [deck quick 1u] run.sp]
    lassign [capture 60000 {nenmix::spice::simulate_many $work 1 bench}] results lines
    lmap {folder result} $results {list [file tail $folder] [lindex [dict keys $result] 0]}
} -result {{broken error} {quick output}}

test progress-simulate-3 {one run alone fails with ngspice's complaint} -constraints ngspice -body {
    set broken [deck alone 1u]
    nenmix::gmid::write [file join $broken run.sp] "* broken\nr1 a 0 nokit\n.control\nop\n.endc\n.end\n"
    capture 60000 {nenmix::spice::simulate $broken run.sp}
} -returnCodes error -match glob -result {ngspice failed in *alone: *}

file delete -force [file join [temporaryDirectory] progress]
::tcltest::cleanupTests
