package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test ::tcltest::makeFile ::tcltest::temporaryDirectory

proc nenmix_run {args} {
    exec [info nameofexecutable] [file join $::root bin nenmix] {*}$args 2>@1
}

# the options a command's -h lists, with their text
proc listed {command} {
    set options {}
    foreach line [split [nenmix_run $command -h] \n] {
        if {[regexp {^  (-\S+)\s+(.*)$} $line -> name text]} {
            dict set options $name $text
        }
    }
    return $options
}

test command-help-1 {every command's -h lists each option it reads, with its text, and no other} -body {
    set problems {}
    dict for {command about} $nenmix::command::about {
        set options [listed $command]
        set described [lsort [lsearch -all -inline -glob [dict keys $about] -*]]
        if {[lsort [dict keys $options]] ne $described} {
            lappend problems "$command reads [lsort [dict keys $options]], described $described"
        }
        dict for {name text} $options {
            if {[string match "(default*" $text] || $text eq ""} {
                lappend problems "$command $name has no text"
            }
        }
    }
    set problems
} -result {}

test command-help-2 {-h prints the default of an option and runs nothing} -body {
    set text [nenmix_run size -h -o [file join [temporaryDirectory] never.tcl]]
    list [string match "*-design*(default: design/mixer.tcl)*" $text] [file exists [file join [temporaryDirectory] never.tcl]]
} -result {1 0}

test command-help-3 {nenmix help lists every command} -body {
    set text [nenmix_run help]
    lmap command [dict keys $nenmix::command::about] {
        if {[regexp -line "^  $command +\\S" $text]} continue
        set command
    }
} -result {}

test command-help-4 {nenmix help COMMAND is COMMAND -h} -body {
    expr {[nenmix_run help layout] eq [nenmix_run layout -h]}
} -result 1

test command-help-5 {help refuses a command it does not know} -body {
    nenmix::command::help nokit
} -returnCodes error -match glob -result {help takes one command of *, not nokit}

test command-unknown {an unknown command exits 2 and names the commands} -body {
    list [catch {nenmix_run nokit} text] [lindex $::errorCode 2] [string match "*no command 'nokit'*size*" $text]
} -result {1 2 1}

test command-arguments {an unknown option names -h} -body {
    nenmix::command::netlist -nokit 1
} -returnCodes error -result {unknown arguments: -nokit 1 (nenmix netlist -h lists the options)}

test command-value {an option without its value is refused} -body {
    nenmix::command::netlist -sizing
} -returnCodes error -result {-sizing needs a value}

::tcltest::cleanupTests
