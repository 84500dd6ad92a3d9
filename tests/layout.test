package require tcltest
::tcltest::configure {*}$argv
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nenmix
namespace import ::tcltest::test ::tcltest::makeFile ::tcltest::temporaryDirectory

set here [file dirname [file normalize [info script]]]
set first_cut [nenmix::sizing::read [file join $here .. design first_cut.sizing.tcl]]

proc resized {args} {
    set sizing $::first_cut
    dict set sizing {*}$args
    return $sizing
}

# mean position of each device in a row, dummies counted as positions
proc centroids {sequence} {
    set sums {a 0.0 b 0.0}
    set counts {a 0 b 0}
    set position 0
    foreach token $sequence {
        if {$token ne "d"} {
            dict set sums $token [expr {[dict get $sums $token] + $position}]
            dict incr counts $token
        }
        incr position
    }
    lmap device {a b} {expr {[dict get $sums $device] / [dict get $counts $device]}}
}

proc placements {script prefix} {
    llength [lsearch -all -glob $script "place ${prefix}_*"]
}

test pattern-abba {two rows of ABBA and BAAB with a dummy at each end} -body {
    nenmix::layout::pattern rf_pair 16 2 2
} -result {{d a b b a a b b a d} {d b a a b b a a b d}}

test pattern-counts {every row is common centroid and every finger is placed} -body {
    set report {}
    foreach {fingers rows} {4 1 8 2 32 2 32 4 40 5 40 10} {
        set sequences [nenmix::layout::pattern quad $fingers 2 $rows]
        set units {a 0 b 0}
        foreach sequence $sequences {
            foreach token $sequence {
                if {$token ne "d"} {
                    dict incr units $token
                }
            }
            lassign [centroids $sequence] a b
            if {[lindex $sequence 0] ne "d" || [lindex $sequence end] ne "d" || [llength [lsearch -all $sequence d]] != 2} {
                lappend report "$fingers/$rows: dummies $sequence"
            }
            if {abs($a - $b) > 1e-9} {
                lappend report "$fingers/$rows: centroids $a $b"
            }
        }
        if {[dict get $units a] * 2 != $fingers || [dict get $units b] * 2 != $fingers} {
            lappend report "$fingers/$rows: units $units"
        }
    }
    return $report
} -result {}

test pattern-mirrored {each row is the mirror of the one below} -body {
    set sequences [nenmix::layout::pattern rf_pair 24 2 3]
    lmap sequence $sequences {lindex $sequence 1}
} -result {a b a}

test pattern-odd {an odd finger count is refused by name} -body {
    nenmix::layout::pattern rf_pair 31 2 1
} -returnCodes error -match glob -result {rf_pair fingers 31 *}

test pattern-uneven {a count that leaves half a group is refused} -body {
    nenmix::layout::pattern quad 30 2 1
} -returnCodes error -match glob -result {quad fingers 30 do not fill ABBA groups*}

test pattern-rows {rows that split a group are refused} -body {
    nenmix::layout::pattern rf_pair 32 2 3
} -returnCodes error -match glob -result {rf_pair: 8 ABBA groups do not divide into 3 rows}

test column-tail {the tail fills whole rows between two dummies} -body {
    set sequences [nenmix::layout::column tail 24 2 2]
    list [llength $sequences] [lindex $sequences 0]
} -result {2 {d a a a a a a d}}

test column-odd {a tail that does not fill its rows is refused} -body {
    nenmix::layout::column tail 25 2 1
} -returnCodes error -match glob -result {tail fingers 25 *}

test strips-interleaved {load strips interleave with a dummy strip at each side} -body {
    list [nenmix::layout::strips 2] [nenmix::layout::strips 3]
} -result {{d a b b a d} {d a b b a a b d}}

test unit-short-gate {short gates are contacted on alternate sides} -body {
    set unit [nenmix::layout::unit 2.0 0.15 2]
    list [dict get $unit pitch] [dict get $unit span] [dict get $unit height] [dict get $unit pads]
} -result {0.48 1.25 2.88 {{-0.24 bottom} {0.24 top}}}

test unit-long-gate {long gates are contacted on both sides} -body {
    dict get [nenmix::layout::unit 2.0 0.5 2] pads
} -result {{-0.395 bottom} {-0.395 top} {0.395 bottom} {0.395 top}}

test script-counts {the number of placed devices follows the sizing} -body {
    set report {}
    foreach {rf quad tail} {32 40 160 16 24 96} {
        set sizing [resized rf_pair fingers $rf]
        dict set sizing quad fingers $quad
        dict set sizing tail fingers $tail
        set script [dict get [nenmix::layout::core $sizing] script]
        set specs [nenmix::layout::specs $sizing]
        foreach {group fingers} [list rf [expr {2 * $rf}] quad_p [expr {2 * $quad}] quad_n [expr {2 * $quad}] tail $tail] {
            set rows [llength [dict get $specs $group rows]]
            lappend report [expr {[placements $script $group] == $fingers / 2 + 2 * $rows}]
        }
        lappend report [placements $script load]
    }
    return $report
} -result {1 1 1 1 6 1 1 1 1 6}

test script-guard {every transistor is drawn without a guard ring of its own} -body {
    set script [dict get [nenmix::layout::core $first_cut] script]
    set placed [lsearch -all -inline -glob $script "place *"]
    llength [lsearch -all -inline -not -glob $placed "* guard 0\} *"]
} -result 0

test script-ports {every port is labelled} -body {
    set script [dict get [nenmix::layout::core $first_cut] script]
    lsort [lmap line [lsearch -all -inline -glob $script "label *"] {lindex $line 1}]
} -result {BIAS IFN IFP LON LOP RFN RFP VDD VSS}

test script-area {the first cut stays well inside the area limit} -body {
    set core [nenmix::layout::core $first_cut]
    expr {[dict get $core width] * [dict get $core height] < 20000.0}
} -result 1

test script-odd-sizing {an odd RF pair count stops the layout by name} -body {
    nenmix::layout::core [resized rf_pair fingers 33]
} -returnCodes error -match glob -result {rf_pair fingers 33 *}

test script-narrow {a finger too narrow for the straps is refused} -body {
    nenmix::layout::core [resized unit_width 1.0]
} -returnCodes error -match glob -result {unit_width 1.0 is too narrow*}

test command-missing {a missing sizing file stops the command} -body {
    nenmix::command::layout -sizing [file join [temporaryDirectory] absent.sizing.tcl]
} -returnCodes error -match glob -result {*is missing}

test command-garbled {a garbled sizing file stops the command} -body {
    nenmix::command::layout -sizing [makeFile "unit_width 2.0 rf_pair \{length" garbled.sizing.tcl]
} -returnCodes error -match glob -result {*not a Tcl dict}

test command-options {an unknown option is refused} -body {
    nenmix::command::layout -gds out.gds
} -returnCodes error -match glob -result {unknown arguments*}

::tcltest::cleanupTests
