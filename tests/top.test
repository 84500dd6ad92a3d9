package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test
set start [pwd]
cd $root

set scratch [file join $root build tests top]
file delete -force $scratch
file mkdir $scratch
set good [nenmix::sizing::read [file join $root design first_cut.sizing.tcl]]
set design [nenmix::sizer::design [file join $root design mixer.tcl]]

proc altered {args} {
    set sizing $::good
    foreach {path value} $args {
        dict set sizing {*}$path $value
    }
    return $sizing
}

proc line {text name} {
    lindex [regexp -line -inline "^x$name .*\$" $text] 0
}

proc compare {name measured expected tolerance} {
    set error [expr {$measured / $expected - 1}]
    puts [format "compare %-28s %.5g against %.5g, %+.3f %% (limit %.2f %%)" $name $measured $expected \
        [expr {100 * $error}] [expr {100 * $tolerance}]]
    expr {abs($error) <= $tolerance ? "within" : $error}
}

# netlist
test top-ports {the subcircuit has the ports in order} -body {
    regexp -line -inline {^\.subckt .*$} [nenmix::top::netlist $good]
} -result {{.subckt mixer VDD VSS RFP RFN LOP LON IFP IFN}}

test top-cells {the core and the reference are placed once each, the core's gates behind the coupling} -body {
    set text [nenmix::top::netlist $good]
    list [regexp -all -line {mixer_core$} $text] [regexp -all -line {ptat_reference$} $text] \
        [line $text core] [line $text reference]
} -result {1 1 {xcore VDD VSS rf_gate_p rf_gate_n lo_gate_p lo_gate_n IFP IFN bias mixer_core} {xreference VDD VSS bias ptat_reference}}

test top-kit-only {every element is a kit device or one of the two cells} -body {
    set text [nenmix::top::netlist $good]
    set strange {}
    foreach element [lsearch -all -inline -regexp [split $text \n] {^[^*.]}] {
        set words [lsearch -all -inline -not -glob [lrange $element 1 end] *=*]
        set model [lindex $words end]
        if {![string match x* $element] || !([string match sky130_fd_pr__* $model] || $model in {mixer_core ptat_reference})} {
            lappend strange $element
        }
    }
    set strange
} -result {}

test top-no-own-multiplier {m= stands only on kit devices} -body {
    regexp -all -line {^x\S+ .*(mixer_core|ptat_reference).*m=} [nenmix::top::netlist $good]
} -result 0

test top-counts {the cascode and the replicas follow from the core's fingers} -body {
    list [nenmix::top::counts $good] \
        [nenmix::top::counts [altered {rf_pair fingers} 64 {quad fingers} 20 {top replica_feed rf} 10]]
} -result {{mirror_cascode 2 rf_replica 1 lo_replica 2} {mirror_cascode 4 rf_replica 1 lo_replica 1}}

test top-whole-cascode {a cascode of a fraction of a finger fails and says why} -body {
    nenmix::top::netlist [altered {bias mirror_fingers} 6]
} -returnCodes error -result {top: the mirror cascode needs rf_pair fingers x 2 x mirror_fingers / tail fingers = 32 x 2 x 6 / 160 = 2.4 fingers, which is not a whole number}

test top-whole-replica {a replica of a fraction of a finger fails} -body {
    nenmix::top::netlist [altered {top replica_feed lo} 12]
} -returnCodes error -match glob -result {top: the lo replica needs * = 1.5 fingers, which is not a whole number}

test top-follows-sizing {sizes and counts come from the dict} -body {
    set text [nenmix::top::netlist [altered {top rf_coupling} {width 20.0 length 25.0} {top if_filter units} 3 \
        {top bias_resistor length} 11.0 {top tail_strips} 4 {top switch_strips} 7 {top replica_feed lo} 8 \
        {bias mirror_fingers} 10 {tail length} 0.6]]
    list [line $text coupling_rf_n] [line $text filter] [line $text bias_lo_n] \
        [regexp -all -line {^xtail_strip_\d+ } $text] [regexp -all -line {^xswitch_strip_\d+ } $text] \
        [line $text feed_lo] [line $text mirror] [line $text mirror_cascode] [line $text lo_replica]
} -result [list \
    {xcoupling_rf_n rf_gate_n RFN sky130_fd_pr__cap_mim_m3_1 w=20.0 l=25.0} \
    {xfilter IFP IFN sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=3} \
    {xbias_lo_n lo_common lo_gate_n VSS sky130_fd_pr__res_xhigh_po_1p41 l=11.0} 4 7 \
    {xfeed_lo lo_common feed_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 nf=1 ad=0.29 pd=2.29 as=0.29 ps=2.29 m=8 mult=8} \
    {xmirror mirror_drain bias VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.6 nf=1 ad=0.29 pd=2.29 as=0.319 ps=2.519 m=10 mult=10} \
    {xmirror_cascode bias rf_common mirror_drain VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 pd=4.58\
        as=0.58 ps=4.58 m=4 mult=4} \
    {xlo_replica lo_common lo_common lo_replica_source VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 pd=4.58\
        as=0.58 ps=4.58 m=1 mult=1}]

test top-mim-side {a capacitor wider than one MIM must be split into units} -body {
    nenmix::top::netlist [altered {top if_filter} {width 37.3 length 37.3}]
} -returnCodes error -result {top: filter has a side of 37.3 um, more than the 30.0 um of one cap_mim_m3_1; split it into units}

test top-filter-across {the IF filter is one MIM across the outputs, its top plate on IFP, and no MIM goes from an output to VSS} -body {
    set text [nenmix::top::netlist $good]
    list [regexp -all -line {^xfilter\S* } $text] [lrange [split [line $text filter]] 1 3] \
        [regexp -all -line {^x\S+ IF[PN] VSS sky130_fd_pr__cap_mim_m3_1 } $text]
} -result {1 {IFP IFN sky130_fd_pr__cap_mim_m3_1} 0}

# the dict's top group
test top-sizing-missing {a missing top entry is named} -body {
    nenmix::sizing::check [altered top [dict remove [dict get $good top] lo_coupling]]
} -returnCodes error -result {sizing: top lo_coupling width is missing}

test top-sizing-count {a fraction of a strip fails} -body {
    nenmix::sizing::check [altered {top tail_strips} 2.5]
} -returnCodes error -result {sizing: top tail_strips must be a whole number of at least 1, not '2.5'}

test top-sizing-units {capacitor units are whole} -body {
    nenmix::sizing::check [altered {top rf_coupling units} 0]
} -returnCodes error -result {sizing: top rf_coupling units must be a whole number of at least 1, not '0'}

test top-write-all {the three netlists are written, the top cell alone in mixer.spice} -body {
    set folder [file join $scratch netlist]
    nenmix::top::write_all $good $folder
    set text [nenmix::spice::slurp [file join $folder mixer.spice]]
    list [lsort [lmap path [glob -directory $folder *.spice] {file tail $path}]] [regexp -all -line {^\.subckt } $text]
} -result {{mixer.spice mixer_core.spice ptat_reference.spice} 1}

# ngspice at tt: the whole cell at its own operating point, and the coupling network
set netlists [lmap cell {mixer_core ptat_reference mixer} {file join $scratch netlist $cell.spice}]
nenmix::top::write_all $good [file join $scratch netlist]

test top-ngspice-1 {the tail copies the reference through the cascoded mirror, and every core device keeps its margin} -body {
    set result [dict get [nenmix::top::run $good $design $netlists [file join $scratch run] tt 2] tt]
    if {[dict exists $result error]} {
        error [dict get $result error]
    }
    set ratio [expr {double([dict get $good tail fingers]) / [dict get $good bias mirror_fingers]}]

    # the cascode holds the mirror's drain within 30 mV of the tail's
    list [compare tail_against_mirror_ratio [dict get $result itail_ma] \
            [expr {1e-3 * [dict get $result iref_ua] * $ratio}] 0.03] \
        [expr {[dict get $result worst margin] >= 0.05}] \
        [expr {[dict get $result bias margin] > 0}] \
        [expr {abs([dict get $result v_mirror_drain] - [dict get $result v_tail]) < 0.03}]
} -result {within 1 1 1}

test top-ngspice-2 {the coupling network passes most of the source EMF to the gates} -body {
    set result [dict get [nenmix::top::run $good $design $netlists [file join $scratch run] tt 2] tt]
    set rf [dict get $result rf_coupling]
    list [expr {$rf > 0.9 && $rf < [dict get $result rf_pin] && [dict get $result rf_pin] <= 1.0}] \
        [expr {[dict get $result lo_coupling] > 0.7 && [dict get $result lo_coupling] < 1.0}]
} -result {1 1}

test top-ngspice-drive {the static peaks hold the gates at the source's EMF times the coupling of the ac run} -body {
    set result [dict get [nenmix::top::run $good $design $netlists [file join $scratch run] tt 2] tt]
    set expected [expr {sqrt(8 * 50 * 1e-3) * [dict get $result lo_coupling]}]
    set values [nenmix::spice::parse [nenmix::spice::slurp [file join $scratch run tt op output.log]]]
    set high [expr {[nenmix::spice::value $values v_lop_lop_high] - [nenmix::spice::value $values v_lon_lop_high]}]
    set low [expr {[nenmix::spice::value $values v_lop_lon_high] - [nenmix::spice::value $values v_lon_lon_high]}]
    list [expr {abs([dict get $result lo_gate] - $expected) < 1e-9}] [expr {abs($high - $expected) < 1e-4}] \
        [expr {abs($low + $expected) < 1e-4}]
} -result {1 1 1}

test top-ngspice-drive-failed {a coupling run that fails leaves the case an error, and no op deck is run for it} -body {
    set broken [file join $scratch broken.spice]
    nenmix::gmid::write $broken "* mixer\n.subckt mixer VDD VSS RFP RFN LOP LON IFP IFN\nx1 IFP LOP a VSS no_such_model w=1 l=0.15\n.ends mixer\n"
    set result [dict get [nenmix::top::run $good $design [lreplace $netlists 2 2 $broken] [file join $scratch broken] tt 1] tt]
    list [dict exists $result error] [file exists [file join $scratch broken tt op op.sp]]
} -result {1 0}

test top-lo-source {0 dBm from 50 ohm is 0.632 V of differential EMF from 25 ohm a side, and 3 dB less is 1/sqrt(2) of it} -body {
    lassign [nenmix::top::lo_source {lo_dbm 0 source_ohm 50}] emf side
    lassign [nenmix::top::lo_source {lo_dbm -3 source_ohm 50}] lower
    list [format %.5f $emf] $side [format %.3f [expr {$lower / $emf}]]
} -result {0.63246 25.0 0.708}

test top-lo-source-missing {a design without lo_dbm fails} -body {
    nenmix::top::lo_source {source_ohm 50}
} -returnCodes error -match glob -result {*lo_dbm*}

cd $start
test top-couples-1 {coupling just under 0.92 at either port fails, just over passes} -body {
    list [nenmix::top::couples {rf_coupling 0.9199 lo_coupling 0.95}] [nenmix::top::couples {rf_coupling 0.95 lo_coupling 0.9199}] \
        [nenmix::top::couples {rf_coupling 0.9201 lo_coupling 0.9201}]
} -result {0 0 1}

::tcltest::cleanupTests
