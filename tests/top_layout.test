package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test

set good [nenmix::sizing::read [file join $root design first_cut.sizing.tcl]]
set scratch [file join $root build tests top_layout]
::tcltest::testConstraint magic [expr {[info exists env(PDK_ROOT)] && [auto_execok magic] ne ""}]

proc altered {args} {
    set sizing $::good
    foreach {path value} $args {
        dict set sizing {*}$path $value
    }
    return $sizing
}

proc key {model length} {
    list $model [format %.3f $length]
}

# kit devices of the top cell by model and length, fingers and units counted
proc netlist_counts {sizing} {
    set counts {}
    foreach line [split [nenmix::top::netlist $sizing] \n] {
        set model [lsearch -inline -glob $line sky130_fd_pr__*]
        if {![string match x* $line] || $model eq ""} {
            continue
        }
        regexp {\ml=([0-9.]+)} $line -> length
        set count 1
        regexp {\mm=(\d+)} $line -> count
        dict incr counts [key $model $length] $count
    }
    lsort -stride 2 $counts
}

# the same from the placements of the bias block and the top cell that are no dummies, and from the capacitor columns
proc placed_counts {sizing} {
    set drawn [nenmix::top_layout::core $sizing]
    set counts {}
    set places [concat [lsearch -all -inline -glob [dict get $drawn bias script] "place *"] \
        [lsearch -all -inline -glob [dict get $drawn script] "place *"]]
    foreach line $places {
        lassign $line - name device parameters
        if {[string match *dummy* $name]} {
            continue
        }
        set count [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]
        dict incr counts [key [namespace tail $device] [dict get $parameters l]] $count
    }
    foreach line [dict get $drawn script] {
        if {[regexp {^magic::gencell sky130::(\S+) \S+ .*\{w \S+ l (\S+) ny (\d+)\}} $line -> model length units]} {
            dict incr counts [key $model $length] $units
        }
    }
    lsort -stride 2 $counts
}

test top-layout-counts-1 {every kit device of the schematic is drawn, at its length} -body {
    expr {[placed_counts $good] eq [netlist_counts $good] ? "equal" : [list [placed_counts $good] [netlist_counts $good]]}
} -result equal

test top-layout-counts-2 {the counts follow the dict} -body {
    set sizing [altered {top tail_strips} 4 {top switch_strips} 7 {top replica_feed lo} 8 {bias mirror_fingers} 10 \
        {top if_filter} {width 22.0 length 22.0 units 2} {top rf_coupling units} 4 {top bias_resistor length} 11.0]
    list [expr {[placed_counts $sizing] eq [netlist_counts $sizing]}] \
        [dict get [placed_counts $sizing] [key sky130_fd_pr__cap_mim_m3_1 22.0]] \
        [dict get [placed_counts $sizing] [key sky130_fd_pr__res_high_po_2p85 [dict get $sizing load length]]]
} -result {1 2 11}

test top-layout-ports {every port of the top cell is labelled there once} -body {
    set labels [lmap line [dict get [nenmix::top_layout::core $good] script] {
        expr {[regexp {^label (\S+) } $line -> net] ? $net : [continue]}
    }]
    list [lsort $labels] [lsort $nenmix::top_layout::ports]
} -result [list [lsort {VDD VSS RFP RFN LOP LON IFP IFN}] [lsort {VDD VSS RFP RFN LOP LON IFP IFN}]]

test top-layout-renamed {the core's gate labels take the top cell's inner names} -body {
    set script [nenmix::top_layout::magic_script $good [file join [::tcltest::temporaryDirectory] unused.gds]]
    set core [string range $script [string first "load mixer_core" $script] [string first "load ptat_reference" $script]]
    list [regexp -all -line {^\s*label (LOP|LON|RFP|RFN) } $core] \
        [llength [regexp -all -inline -line {^\s*label (lo_gate_p|lo_gate_n|rf_gate_p|rf_gate_n) } $core]]
} -result {0 8}

test top-layout-bias-ports {the bias block brings its ports to its edges} -body {
    lsort [lmap pin [dict get [nenmix::top_layout::bias_block $good] pins] {lindex $pin 0}]
} -result [lsort $nenmix::top_layout::bias_ports]

# a garbled dict
test top-layout-missing {a missing top entry fails} -body {
    nenmix::top_layout::core [altered top [dict remove [dict get $good top] if_filter]]
} -returnCodes error -result {sizing: top if_filter width is missing}

test top-layout-fraction {a fraction of a replica finger fails} -body {
    nenmix::top_layout::core [altered {top replica_feed lo} 12]
} -returnCodes error -match glob -result {top: the lo replica needs * = 1.5 fingers, which is not a whole number}

test top-layout-mim-side {a capacitor wider than one MIM fails} -body {
    nenmix::top_layout::core [altered {top rf_coupling} {width 31.0 length 31.0 units 3}]
} -returnCodes error -result {top: a capacitor side of 31.0 um is more than the 30.0 um of one cap_mim_m3_1}

test top-layout-strips {a strip count that is no number fails} -body {
    nenmix::top_layout::core [altered {top switch_strips} many]
} -returnCodes error -result {sizing: top switch_strips must be a whole number of at least 1, not 'many'}

test top-layout-magic {Magic draws the cell and writes its gds} -constraints magic -body {
    file delete -force $scratch
    set gds [file join $scratch mixer.gds]
    nenmix::top_layout::build $good $gds
    expr {[file size $gds] > 100000}
} -cleanup {
    file delete -force $scratch
} -result 1

::tcltest::cleanupTests
