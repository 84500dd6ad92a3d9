package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test ::tcltest::makeFile ::tcltest::temporaryDirectory
cd $root

set scratch [file join $root build tests benches]
file delete -force $scratch
file mkdir $scratch
set deck [nenmix::spice::slurp benches/conversion_gain.sp]

proc compare {name value against limit} {
    puts [format "compare %-28s %.6g against %.6g, %+.4f (limit %s)" $name $value $against [expr {$value - $against}] $limit]
}

# deck text for a standalone run

test sim-deck-1 {the standalone includes give way to the corner's models, temperature and netlists} -body {
    set text [nenmix::sim::deck $deck ss_cold build/netlist/mixer.spice {}]
    list [string match "*benches/models.spice*" $text] [regexp -line {^\.temp -40$} $text] \
        [regexp -line {^\.include ".*/build/netlist/ptat_reference\.spice"$} $text] \
        [regexp -line {^\.include ".*/build/netlist/mixer\.spice"$} $text] [regexp -line {^\.param vdd=1\.62$} $text] \
        [regexp -line {parameters_res_high\.spice} $text]
} -result {0 1 1 1 1 1}

test sim-deck-2 {a joined netlist defines every cell and is included alone} -body {
    set text [nenmix::sim::deck $deck tt build/joined/mixer.spice {}]
    list [regexp -all -line {^\.include ".*/build/joined/} $text] [string match *ptat_reference.spice* $text]
} -result {1 0}

test sim-deck-3 {a parameter takes the given value in place of the deck's own} -body {
    set text [nenmix::sim::deck $deck tt build/joined/mixer.spice {long 1 tmax 5p}]
    list [regexp -line {^\.param long=1$} $text] [regexp -line {^\.param tmax=5p$} $text] [regexp -line {^\.param long=0$} $text]
} -result {1 1 0}

test sim-deck-4 {an unknown corner is refused} -body {
    nenmix::sim::deck $deck nokit build/joined/mixer.spice {}
} -returnCodes error -match glob -result {no corner nokit; the corners are tt, *}

test sim-deck-5 {a deck without its standalone include is refused} -body {
    nenmix::sim::deck [string map {benches/models.spice benches/other.spice} $deck] tt build/joined/mixer.spice {}
} -returnCodes error -result {the deck has no line '.include "benches/models.spice"'}

test sim-deck-6 {an unknown parameter is refused} -body {
    nenmix::sim::deck $deck tt build/joined/mixer.spice {nokit 1}
} -returnCodes error -result {the deck has no parameter nokit}

test sim-run-missing {a missing netlist fails before ngspice runs} -body {
    nenmix::sim::run conversion_gain tt [file join $scratch absent.spice] {} [file join $scratch absent]
} -returnCodes error -match glob -result {netlist *absent.spice is missing}

test sim-run-bench {an unknown bench fails} -body {
    nenmix::sim::run nokit tt build/joined/mixer.spice {} [file join $scratch nokit]
} -returnCodes error -result {no bench benches/nokit.sp}

# proofs of the short forms on the joined top cell, run side by side

set runs {
    gain_tt          {conversion_gain tt {}}
    gain_tt_long     {conversion_gain tt {long 1}}
    gain_ss_cold     {conversion_gain ss_cold {}}
    gain_ss_cold_5ps {conversion_gain ss_cold {tmax 5p}}
    supply_tt        {supply_current tt {}}
    supply_tt_long   {supply_current tt {long 1}}
}
set work {}
dict for {name run} $runs {
    lassign $run bench corner parameters
    lappend work {*}[nenmix::sim::prepare $bench $corner build/joined/mixer.spice $parameters [file join $scratch $name]]
}
set results [nenmix::spice::simulate_many $work [nenmix::spice::cores] "bench proofs"]
set figures {}
dict for {name run} $runs {
    set result [dict get $results [file join $scratch $name]]
    dict set figures $name [expr {[dict exists $result error] ? [dict create error [dict get $result error]] : [nenmix::spice::parse [dict get $result output]]}]
    if {[dict exists $result cpu]} {
        puts [format "cpu %-18s %.1f s" $name [dict get $result cpu]]
    }
}

proc figure {name key} {
    nenmix::spice::value [dict get $::figures $name] $key
}

test bench-gain-long {the short form reads the gain at tt within 0.05 dB of the long form} -body {
    set short [figure gain_tt gain_db]
    set long [figure gain_tt_long gain_db]
    compare gain_short_long $short $long 0.05
    expr {abs($short - $long) <= 0.05}
} -result 1

test bench-gain-step {the 20 ps short form at ss_cold reads at most 0.01 dB above a 5 ps run} -body {
    set short [figure gain_ss_cold gain_db]
    set fine [figure gain_ss_cold_5ps gain_db]
    compare gain_20ps_5ps $short $fine 0.01
    expr {$short - $fine <= 0.01}
} -result 1

test bench-supply-long {the short form reads the supply current at tt within 0.5 % of the long form} -body {
    set short [figure supply_tt idd_ma]
    set long [figure supply_tt_long idd_ma]
    compare idd_short_long $short $long "0.5 %"
    expr {abs($short / $long - 1.0) <= 0.005}
} -result 1

test bench-gain-emf {the gain over the EMF is the gain at the pins less the coupling loss, a few tenths of a dB} -body {
    set loss [expr {[figure gain_tt gain_db] - [figure gain_tt gain_emf_db]}]
    expr {$loss > 0.0 && $loss < 1.0}
} -result 1

# the headroom bench's time-domain reading against an operating point, with the LO held at its crossing

test bench-headroom {with no LO the least margins over a period equal those of the operating point, and the bench's least is the smaller of the two} -body {
    set folder [file join $scratch headroom_still]
    lassign [nenmix::sim::run headroom tt build/netlist/mixer.spice {lo_emf 0} $folder] still
    set text [nenmix::sim::deck [nenmix::spice::slurp benches/headroom.sp] tt build/netlist/mixer.spice {lo_emf 0}]
    set lines {.control op}
    foreach device {rf_p rf_n sw_1 sw_4} {
        set probe @m.xdut.xcore.x$device.msky130_fd_pr__nfet_01v8
        lappend lines "let ${device}_mv = 1e3 * ($probe\[vds\] - $probe\[vdsat\])" "print ${device}_mv"
    }
    set op [file join $scratch headroom_op]
    nenmix::gmid::write [file join $op op.sp] "[string range $text 0 [string first .control $text]-1][join $lines \n]\n.endc\n.end\n"
    set values [nenmix::spice::parse [lindex [nenmix::spice::simulate $op op.sp] 0]]
    set static_rf [expr {min([nenmix::spice::value $values rf_p_mv], [nenmix::spice::value $values rf_n_mv])}]
    set static_quad [expr {min([nenmix::spice::value $values sw_1_mv], [nenmix::spice::value $values sw_4_mv])}]
    set rf [nenmix::spice::value $still rf_margin_mv]
    set quad [nenmix::spice::value $still quad_margin_mv]
    compare headroom_rf_mv $rf $static_rf 1.0
    compare headroom_quad_mv $quad $static_quad 1.0
    list [expr {abs($rf - $static_rf) <= 1.0}] [expr {abs($quad - $static_quad) <= 1.0}] \
        [expr {[nenmix::spice::value $still headroom_mv] == min($rf, $quad)}]
} -result {1 1 1}

::tcltest::cleanupTests
