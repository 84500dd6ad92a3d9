package require tcltest
namespace import ::tcltest::*
configure {*}$argv
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nenmix

set here [file dirname [file normalize [info script]]]
set good [nenmix::sizing::read [file join $here .. design first_cut.sizing.tcl]]

proc written {text} {
    makeFile $text sizing.tcl
}

proc altered {args} {
    set sizing $::good
    dict set sizing {*}$args
    return $sizing
}

test sizing-missing-file {a missing sizing file fails} -body {
    nenmix::sizing::read [file join [temporaryDirectory] nothing.tcl]
} -returnCodes error -match glob -result {*is missing}

test sizing-garbled {a sizing file that is no dict fails} -body {
    nenmix::sizing::read [written "unit_width 2.0 rf_pair \{length"]
} -returnCodes error -match glob -result {*not a Tcl dict}

test sizing-missing-key {a missing entry is named} -body {
    nenmix::sizing::check [dict remove $good quad]
} -returnCodes error -result {sizing: quad is missing}

test sizing-missing-inner-key {a missing inner entry is named} -body {
    nenmix::sizing::check [altered tail [dict remove [dict get $good tail] length]]
} -returnCodes error -result {sizing: tail length is missing}

test sizing-not-number {a word where a number belongs fails} -body {
    nenmix::sizing::check [altered load length long]
} -returnCodes error -match glob -result {*load length must be a positive number*}

test sizing-zero-fingers {zero fingers fail} -body {
    nenmix::sizing::check [altered rf_pair fingers 0]
} -returnCodes error -match glob -result {*positive number*}

test sizing-fractional-fingers {a fraction of a finger fails} -body {
    nenmix::sizing::check [altered quad fingers 2.5]
} -returnCodes error -match glob -result {*quad fingers must be a whole number*}

test sizing-one-finger {one finger is the least that passes} -body {
    nenmix::sizing::check [altered tail fingers 1]
} -result {}

test netlist-ports {the subcircuit has the ports in order} -body {
    regexp -line -inline {^\.subckt .*$} [nenmix::netlist::core $good]
} -result {{.subckt mixer_core VDD VSS RFP RFN LOP LON IFP IFN BIAS}}

test netlist-follows-sizing {widths and counts come from the dict} -body {
    set sizing [altered rf_pair fingers 7]
    dict set sizing unit_width 1.5
    dict set sizing load strips 3
    set text [nenmix::netlist::core $sizing]
    list [lindex [regexp -line -inline {^xrf_n .*$} $text] 0] [regexp -all -line {^xload_[pn]\d } $text]
} -result {{xrf_n switch_n RFN tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2475 pd=1.83 as=0.465 ps=3.62 m=7 mult=7} 6}

test netlist-junctions {each finger has the areas and perimeters that Magic extracts from its two-finger unit} -body {
    list [nenmix::netlist::junctions 2.0 0.15] [nenmix::netlist::junctions 2.0 0.5]
} -result {{ad=0.33 pd=2.33 as=0.62 ps=4.62} {ad=0.29 pd=2.29 as=0.58 ps=4.58}}

test netlist-mult {mult, which scales the kit's mismatch, equals m on every transistor} -body {
    set lines [regexp -all -inline -line {^x.*nfet.*$} [nenmix::netlist::core $good]]
    llength [lsearch -all -inline -regexp $lines {m=(\d+) mult=\1$}]
} -result 7

test netlist-gilbert-wiring {each switching pair steers its rf current to both outputs} -body {
    set text [nenmix::netlist::core $good]
    lmap name {sw_1 sw_2 sw_3 sw_4} {lindex [regexp -line -inline "^x$name .*\$" $text] 0}
} -match glob -result {{xsw_1 IFP LOP switch_p *} {xsw_2 IFN LON switch_p *} {xsw_3 IFN LOP switch_n *} {xsw_4 IFP LON switch_n *}}

test netlist-no-own-multiplier {m= stands only on kit devices} -body {
    set text [nenmix::netlist::core $good]
    regexp -all -line {^x\S+ .*mixer_core.* m=} $text
} -result 0

test netlist-refuses-bad-sizing {the writer checks the dict first} -body {
    nenmix::netlist::core [dict remove $good tail]
} -returnCodes error -result {sizing: tail is missing}

cleanupTests
