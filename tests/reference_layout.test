package require tcltest
::tcltest::configure {*}$argv
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nenmix
namespace import ::tcltest::test ::tcltest::makeFile ::tcltest::temporaryDirectory

set here [file dirname [file normalize [info script]]]
set first_cut [nenmix::sizing::read [file join $here .. design first_cut.sizing.tcl]]
::tcltest::testConstraint magic [expr {[info exists env(PDK_ROOT)] && [auto_execok magic] ne ""}]

proc resized {args} {
    set sizing $::first_cut
    foreach {path value} $args {
        dict set sizing reference {*}$path $value
    }
    return $sizing
}

# fingers of every transistor model, strips of every resistor model and the
# pnp devices: from the netlist, and from the placements that are no dummies
proc netlist_counts {sizing} {
    set counts {}
    foreach line [split [nenmix::reference::netlist $sizing] \n] {
        if {![string match x* $line]} {
            continue
        }
        set model [lsearch -inline -glob $line sky130_fd_pr__*]
        if {[regexp {m=(\d+)} $line -> fingers]} {
            dict incr counts $model $fingers
        } else {
            dict incr counts $model
        }
    }
    lsort -stride 2 $counts
}

proc placed_counts {script} {
    set counts {}
    foreach line [lsearch -all -inline -glob $script "place *"] {
        lassign $line - name device parameters
        if {[string match *dummy* $name]} {
            continue
        }
        set model [namespace tail $device]
        dict incr counts $model [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]
    }
    lsort -stride 2 $counts
}

proc element {sizing name} {
    foreach array [nenmix::reference_layout::plan $sizing] {
        foreach row [dict get $array rows] {
            foreach element $row {
                if {[dict get $element name] eq $name} {
                    return $element
                }
            }
        }
    }
    error "no element $name"
}

proc labels {script} {
    set names {}
    foreach index [lsearch -all -glob $script "label *"] {
        if {[lindex $script $index+1] eq "port make"} {
            lappend names [lindex $script $index 1]
        }
    }
    lsort $names
}

test bank-loads {two single fingers share the source between their drains} -body {
    set element [lindex [nenmix::reference_layout::bank load pfet 1.0 0.35 VDD {{am am 1} {pg am 1}}] 0]
    list [dict get $element columns] [dict get $element gates]
} -result {{am VDD pg} {am am}}

test bank-single-inside {a single finger inside a bank becomes a gencell of its own} -body {
    lmap element [nenmix::reference_layout::bank mirror pfet 1.0 0.35 VDD {{ca pg 2} {cb pg 1} {cc pg 2}}] {
        list [dict get $element name] [dict get $element columns]
    }
} -result {{mirror {VDD ca VDD cc VDD}} {mirror_1 {VDD cb}}}

test interleave-abba {two devices of two units each are laid ABBA} -body {
    lmap unit [nenmix::reference_layout::interleave [list \
        [nenmix::reference_layout::units a g 4] [nenmix::reference_layout::units b h 4]]] {lindex $unit 0}
} -result {a b b a}

test pair-interdigitated {the amplifier and converter pairs share one gencell each, ABBA} -body {
    list [dict get [element $first_cut pair] gates] [dict get [element $first_cut converter] gates]
} -result {{eb eb ea ea ea ea eb eb} {vr vr ptat ptat ptat ptat vr vr}}

test script-counts {every finger, strip and pnp of the netlist is placed} -body {
    set report {}
    foreach sizing [list $first_cut \
            [resized {pair fingers} 6 r2_units 7 r1_units 3 r3_strips 17 {output fingers} 3] \
            [resized {sink fingers} 3 {source fingers} 3 {compensation fingers} 2 {converter_pair fingers} 5]] {
        set script [dict get [nenmix::reference_layout::core $sizing] script]
        set expected [netlist_counts $sizing]
        set placed [placed_counts $script]
        if {$placed ne $expected} {
            lappend report "placed $placed, netlist $expected"
        }
    }
    return $report
} -result {}

test script-strip-dummies {every resistor array has a dummy strip at each end} -body {
    set report {}
    foreach array [nenmix::reference_layout::plan [resized r3_strips 30]] {
        foreach row [dict get $array rows] {
            set strips [lsearch -all -inline -index 1 $row strip]
            if {![llength $strips]} {
                continue
            }
            lappend report [dict get [lindex $strips 0] dummy] [dict get [lindex $strips end] dummy] \
                [llength [lsearch -all -index end $strips 1]]
        }
    }
    return $report
} -result {1 1 2 1 1 2 1 1 2 1 1 2}

test script-core-strips {r1 is spread evenly through r2 in one array beside the pnp pair} -body {
    foreach row [dict get [lindex [nenmix::reference_layout::plan $first_cut] 0] rows] {
        if {[lsearch -index 3 $row q_small] >= 0} {
            break
        }
    }
    lmap element [lrange [lsearch -all -inline -index 1 $row strip] 1 end-1] {
        expr {[string match r1* [dict get $element top]] || [string match r1* [dict get $element bottom]]}
    }
} -result {0 0 1 0 0 0 0 0 1 0 0}

test script-pnp-pair {the two pnp devices sit side by side} -body {
    set script [dict get [nenmix::reference_layout::core $first_cut] script]
    set small [lsearch -inline -glob $script "place q_small *"]
    set large [lsearch -inline -glob $script "place q_large *"]
    list [expr {[lindex $small 5] == [lindex $large 5]}] \
        [expr {[lindex $large 4] - [lindex $small 4] - [lindex $small 6] < 1.0}]
} -result {1 1}

test script-ports {every port is labelled on metal} -body {
    labels [dict get [nenmix::reference_layout::core $first_cut] script]
} -result {IREF VDD VSS}

test script-guard {no gencell draws a guard ring of its own} -body {
    set script [dict get [nenmix::reference_layout::core $first_cut] script]
    set placed [lsearch -all -inline -glob $script "place *"]
    llength [lsearch -all -inline -not -regexp $placed {guard 0|pnp_05v5}]
} -result 0

test script-short-gate {a gate too short for top contacts is refused by name} -body {
    nenmix::reference_layout::core [resized {pair length} 0.15]
} -returnCodes error -match glob -result {pair_dummy_left: gate length 0.15 um is under 0.26 um*}

test script-no-reference {a sizing without the reference group is refused} -body {
    nenmix::reference_layout::core [dict remove $first_cut reference]
} -returnCodes error -result {sizing: reference is missing}

test command-missing {a missing sizing file stops the command} -body {
    nenmix::command::layout -sizing [file join [temporaryDirectory] absent.sizing.tcl]
} -returnCodes error -match glob -result {*is missing}

test command-garbled {a garbled sizing file stops the command} -body {
    nenmix::command::layout -sizing [makeFile "reference \{source \{width" garbled.sizing.tcl]
} -returnCodes error -match glob -result {*not a Tcl dict}

# a footprint that disagrees with the generator stops Magic at that device
test build-footprint {a wrong footprint stops the script} -constraints magic -setup {
    set saved $nenmix::reference_layout::rule
    dict set nenmix::reference_layout::rule pfet_roof 0.9
    set home [pwd]
    set scratch [file join [temporaryDirectory] reference_layout_build]
    file mkdir $scratch
    cd $scratch
} -body {
    nenmix::reference_layout::build $first_cut [file join $scratch wrong.gds]
} -cleanup {
    cd $home
    file delete -force $scratch
    set nenmix::reference_layout::rule $saved
} -returnCodes error -match glob -result {*mirror_dummy_left: *the layout expects*}

::tcltest::cleanupTests
