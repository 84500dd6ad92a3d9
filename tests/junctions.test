package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test
set start [pwd]
cd $root

# the sizing and the extraction that make joined leaves behind
set sizing [nenmix::sizing::read [file join $root build mixer.sizing.tcl]]
set reference_text [nenmix::reference::netlist $sizing]
set reference_drawn [nenmix::spice::slurp [file join $root build extracted ptat_reference.spice]]
set nfet sky130_fd_pr__nfet_01v8

proc extracted {cards} {
    ::join [list "* cell, extracted by Magic" ".subckt cell A B VSS" {*}$cards ".ends cell" ""] \n
}

proc worst {results} {
    set worst 0.0
    dict for {name result} $results {
        set worst [expr {max($worst, [dict get $result error])}]
    }
    format %.2g $worst
}

# a single finger between two end columns of the given length, written over one schematic line
proc respanned {text name span} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "x$name *" $line]} {
            regexp {\mw=([0-9.]+)} $line -> width
            set area [format %.6g [expr {$width * $span}]]
            set perimeter [format %.6g [expr {2.0 * ($width + $span)}]]
            regsub {ad=\S+ pd=\S+ as=\S+ ps=\S+} $line "ad=$area pd=$perimeter as=$area ps=$perimeter" line
        }
        lappend lines $line
    }
    ::join $lines \n
}

test junctions-written {every transistor of the reference and of the bias block has ad, pd, as and ps, and mult equal to m} -body {
    set lines [regexp -all -inline -line {^x.*_[np]fet_.*$} "$reference_text[nenmix::top::netlist $sizing]"]
    list [llength $lines] \
        [llength [lsearch -all -inline -regexp $lines { ad=[0-9.]+ pd=[0-9.]+ as=[0-9.]+ ps=[0-9.]+ m=(\d+) mult=\1$}]]
} -result {35 35}

test junctions-reference {every transistor of the reference has the junctions and fingers Magic extracts, within 1 %} -body {
    set results [nenmix::join::junctions_of $sizing ptat_reference]
    puts "junctions ptat_reference: [dict size $results] devices, worst error [worst $results]"
    list [dict size $results] [nenmix::join::junction_problems $results 0.01]
} -result {25 {}}

# the two compensation capacitors have VDD on drain and source, and Magic puts the whole of such a
# net's diffusion on one finger, so they are the ones left out
test junctions-reference-left-out {only the devices with drain and source on one net are left out} -body {
    set results [nenmix::join::junctions_of $sizing ptat_reference]
    set written [regexp -all -inline -line {^x(\S+) .*_[np]fet_\S+ } $reference_text]
    lmap {line name} $written {expr {[dict exists $results x$name] ? [continue] : $name}}
} -result {compensation_core compensation_converter}

test junctions-top {every bias device of the top cell has the junctions and fingers Magic extracts, within 1 %} -body {
    set results [nenmix::join::junctions_of $sizing mixer]
    puts "junctions mixer: [dict size $results] devices, worst error [worst $results]"
    list [lsort [dict keys $results]] [nenmix::join::junction_problems $results 0.01]
} -result [list [lsort [lmap name $nenmix::top::bias_devices {string cat x $name}]] {}]

test junctions-end-column-past {an end column 1.03 % longer than drawn is caught} -body {
    nenmix::join::junction_problems [nenmix::join::junctions [respanned $reference_text startup_sense 0.293] \
        $reference_drawn] 0.01
} -result {{xstartup_sense: 1.03 % off the extracted junctions}}

test junctions-end-column-inside {an end column 0.97 % longer than drawn passes} -body {
    nenmix::join::junction_problems [nenmix::join::junctions [respanned $reference_text startup_sense 0.2928] \
        $reference_drawn] 0.01
} -result {}

test junctions-core-column {the core's 0.33 um column on a reference device is caught} -body {
    nenmix::join::junction_problems [nenmix::join::junctions [respanned $reference_text startup_pull 0.33] \
        $reference_drawn] 0.01
} -match glob -result {{xstartup_pull: 13.79 % off *}}

test junctions-finger-count {a device with more fingers in the schematic than in the extraction is caught} -body {
    nenmix::join::junction_problems [nenmix::join::junctions \
        [string map {"m=1 mult=1" "m=2 mult=2"} [lsearch -inline [split $reference_text \n] "xstartup_sense *"]] \
        $reference_drawn] 0.01
} -result {{xstartup_sense: m=2 but 1 fingers are extracted}}

test junctions-not-drawn {a schematic device with no extracted finger is caught} -body {
    set text "xlone A G B VSS $nfet w=2 l=0.15 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 m=1 mult=1"
    nenmix::join::junction_problems [nenmix::join::junctions $text \
        [extracted [list "X0 A G C VSS $nfet ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15"]]] 0.01
} -result {{xlone: m=1 but 0 fingers are extracted}}

test junctions-swapped {each side is read from whichever side of a finger faces that net} -body {
    set text "xpair A G B VSS $nfet w=2 l=0.15 nf=1 ad=0.33 pd=2.33 as=0.62 ps=4.62 m=2 mult=2"
    nenmix::join::junctions $text [extracted [list \
        "X0 A G B VSS $nfet ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15" \
        "X1 B G A VSS $nfet ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15"]]
} -result {xpair {m 2 fingers 2 error 0.0}}

test junctions-missing {a missing extracted netlist fails} -body {
    nenmix::join::junctions_of $sizing ptat_reference [file join [::tcltest::temporaryDirectory] nothing.spice]
} -returnCodes error -match glob -result {*nothing.spice is missing*}

test junctions-not-magic {a netlist that is not Magic's extraction fails} -body {
    nenmix::join::junctions $reference_text $reference_text
} -returnCodes error -match glob -result {the title line is '\* ptat_reference, written by nenmix netlist', not Magic's}

test junctions-no-area {an extracted transistor without ad fails} -body {
    nenmix::join::junctions $reference_text [extracted [list "X0 A G B VSS $nfet pd=4.58 as=0.58 ps=4.58 w=2 l=0.15"]]
} -returnCodes error -match glob -result {no ad in: X0 *}

test junctions-garbled-number {a garbled area fails} -body {
    nenmix::join::junctions $reference_text \
        [extracted [list "X0 A G B VSS $nfet ad=0.5x8 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15"]]
} -returnCodes error -result {'0.5x8' is not a number}

test junctions-other-cell {only the reference and the top cell are compared} -body {
    nenmix::join::junctions_of $sizing mixer_core
} -returnCodes error -result {junctions are compared for ptat_reference and mixer, not mixer_core}

# the schematic writer refuses a device that the layout does not draw as written
test junctions-writer-fingers {the writer refuses a finger count the layout does not draw} -body {
    set plan [nenmix::reference_layout::junctions [nenmix::reference_layout::plan $sizing]]
    nenmix::reference::mos $plan output sky130_fd_pr__pfet_01v8 IREF po VDD VDD [dict get $sizing reference output] 15
} -returnCodes error -result {output: the schematic has 15 fingers and the layout draws 16}

test junctions-writer-nets {the writer refuses a device with nets the layout does not draw} -body {
    set plan [nenmix::reference_layout::junctions [nenmix::reference_layout::plan $sizing]]
    nenmix::reference::mos $plan output sky130_fd_pr__pfet_01v8 IREF pg VDD VDD [dict get $sizing reference output] 16
} -returnCodes error -result {output: the layout draws no sky130_fd_pr__pfet_01v8 of 2.0 by 1.0 um with gate pg between IREF and VDD}

test junctions-shared-column {a column between two fingers is split between them, an end column is its finger's own} -body {
    set element [nenmix::reference_layout::mos pair $nfet 2.0 0.5 {s d s} {g g}]
    set plan [nenmix::reference_layout::junctions [list [dict create rows [list [list $element]]]]]
    nenmix::reference_layout::junction $plan pair $nfet 2.0 0.5 d g s 2
} -result {ad 0.29 pd 2.29 as 0.58 ps 4.58}

cd $start
::tcltest::cleanupTests
