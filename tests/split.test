package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test
cd $root

set scratch [file join $root build tests split]
file delete -force $scratch
file mkdir $scratch
set deck [split [nenmix::spice::slurp benches/gain_split.sp] \n]

proc compare {name value against limit} {
    puts [format "compare %-28s %.6g against %.6g, %+.4f (limit %s)" $name $value $against [expr {$value - $against}] $limit]
}

proc probe {lines name} {
    set line [lsearch -inline -regexp $lines "^set $name = "]
    string range $line [string length "set $name = "] end
}

# a mixer whose devices carry other names, with two of them drawn source side up
set renamed {
.subckt mixer VDD VSS RFP RFN LOP LON IFP IFN
xbig VDD VSS gp gn lp ln IFP IFN quad
.ends mixer
.subckt quad VDD VSS A B C D OUTP OUTN
xlower_a up_a A tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xlower_b tail B up_b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xs1 OUTP C up_a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xs2 up_a D OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xs3 OUTN C up_b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xs4 OUTP D up_b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xload OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
xtail tail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends quad
}

# probes found by their connections

test split-probes-renamed {renamed devices, two of them drawn source side up, give the probes} -body {
    set lines [nenmix::split::fill $deck $renamed]
    set device {@m.xdut.xbig.%s.msky130_fd_pr__nfet_01v8[id]}
    list [expr {[probe $lines probe_rf_gate] eq {"v(xdut.gn)-v(xdut.gp)"}}] \
        [expr {[probe $lines probe_rf_current] eq "\"[format $device xlower_b]-[format $device xlower_a]\""}] \
        [expr {[probe $lines probe_if_current] eq "\"[format $device xs1]+[format $device xs4]-[format $device xs2]-[format $device xs3]\""}] \
        [llength [probe $lines probe_saves]]
} -result {1 1 1 8}

test split-probes-schematic {the schematic's probes are the deck's own} -body {
    set text [nenmix::sim::deck [join $deck \n] tt build/netlist/mixer.spice {}]
    set lines [split $text \n]
    list [probe $lines probe_rf_gate] [probe $lines probe_rf_current] [probe $lines probe_if_current] \
        [lsort [probe $lines probe_saves]]
} -result [list [probe $deck probe_rf_gate] [probe $deck probe_rf_current] [probe $deck probe_if_current] \
    [lsort [probe $deck probe_saves]]]

test split-probes-joined {the joined netlist's renumbered devices are found} -body {
    set lines [split [nenmix::sim::deck [join $deck \n] tt build/joined/mixer.spice {}] \n]
    set device {@m\.xdut\.x\d+\.msky130_fd_pr__nfet_01v8\[id\]}
    list [regexp "^\"$device\\+$device-$device-$device\"\$" [probe $lines probe_if_current]] \
        [regexp "^\"$device-$device\"\$" [probe $lines probe_rf_current]] [llength [probe $lines probe_saves]]
} -result {1 1 8}

test split-probes-reversed {ngspice reads the same [id] from a device drawn source side up} -body {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set probe {@m.%s.msky130_fd_pr__nfet_01v8[id]}
    nenmix::gmid::write [file join $scratch reversed op.sp] [join [list "* one nfet each way round" \
        ".lib \"$library\" tt" "vhigh high 0 0.5" "vgate gate 0 1.8" \
        "xforward high gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3" \
        "xreversed 0 gate high 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3" \
        ".control" "save all [format $probe xforward] [format $probe xreversed]" "op" \
        "let forward_ma = 1e3 * [format $probe xforward]" "let reversed_ma = 1e3 * [format $probe xreversed]" \
        "let supply_ma = -1e3 * i(vhigh)" "print forward_ma reversed_ma supply_ma" ".endc" ".end"] \n]\n
    lassign [nenmix::spice::simulate [file join $scratch reversed] op.sp] output
    set figures [nenmix::spice::parse $output]
    lassign [lmap name {forward_ma reversed_ma supply_ma} {nenmix::spice::value $figures $name}] forward reversed supply
    list [expr {$forward > 0.1}] [expr {abs($reversed / $forward - 1) < 1e-6}] [expr {abs($supply / (2 * $forward) - 1) < 1e-3}]
} -result {1 1 1}

test split-probes-no-switch {a mixer with no switch on one IF port fails} -body {
    nenmix::split::fill $deck [string map {{xs2 up_a D OUTN} {xs2 up_a D up_a} {xs3 OUTN C} {xs3 up_a C}} $renamed]
} -returnCodes error -result {no switch has a channel terminal on ifn}

test split-probes-third-gate {a third gate net under the switches fails} -body {
    nenmix::split::fill $deck [string map {{xtail tail VDD VSS VSS} {xtail up_a VDD VSS VSS}} $renamed]
} -returnCodes error -result {the RF pair under the switches has 3 gate nets, not 2: gn gp vdd}

test split-probes-ports {a subcircuit card with too few nets fails} -body {
    nenmix::split::fill $deck [string map {{xbig VDD VSS gp gn lp ln IFP IFN quad} {xbig VDD VSS gp gn lp ln IFP quad}} $renamed]
} -returnCodes error -result {xbig has 7 nets and quad has 8 ports}

test split-probes-no-mixer {a netlist without mixer fails} -body {
    nenmix::split::fill $deck [string map {{mixer VDD} {other VDD} {.ends mixer} {.ends other}} $renamed]
} -returnCodes error -result {the netlist defines no mixer}

test split-probes-no-ends {a subcircuit left open fails} -body {
    nenmix::split::fill $deck [string map {{.ends quad} {}} $renamed]
} -returnCodes error -result {subcircuit quad has no .ends}

test split-probes-nested {a subcircuit opened inside another fails} -body {
    nenmix::split::fill $deck [string map {{.ends mixer} {}} $renamed]
} -returnCodes error -result {subcircuit quad opens inside mixer}

test split-probes-no-if-port {a mixer without its IF port fails} -body {
    nenmix::split::fill $deck [string map {{LON IFP IFN} {LON OUTP IFN} {ln IFP IFN quad} {ln OUTP IFN quad}} $renamed]
} -returnCodes error -result {mixer has no port ifp}

test split-probes-unknown {a probe setting the helper does not know fails} -body {
    nenmix::split::fill [linsert $deck end {set probe_nokit = 1}] $renamed
} -returnCodes error -result {the deck sets probe_nokit, which is none of probe_saves, probe_rf_gate, probe_rf_current, probe_if_current, probe_rf_devices, probe_switch_devices}

test split-probes-no-card {a deck without a card of mixer fails} -body {
    nenmix::split::fill [lsearch -all -inline -not -regexp $deck {^xdut }] $renamed
} -returnCodes error -result {the deck has no card of mixer}

# the headroom deck's device probes
set headroom_deck [split [nenmix::spice::slurp benches/headroom.sp] \n]

test split-probes-headroom {the headroom deck's rf pair and switches are found by their connections, renamed and joined} -body {
    set lines [nenmix::split::fill $headroom_deck $renamed]
    set joined [split [nenmix::sim::deck [join $headroom_deck \n] tt build/joined/mixer.spice {}] \n]
    list [probe $lines probe_rf_devices] [llength [probe $lines probe_switch_devices]] \
        [llength [probe $joined probe_rf_devices]] [llength [probe $joined probe_switch_devices]]
} -result {{( m.xdut.xbig.xlower_b.msky130_fd_pr__nfet_01v8 m.xdut.xbig.xlower_a.msky130_fd_pr__nfet_01v8 )} 6 4 6}

# the judgement of a split run against the gain bench

set good {gate_over_pin 0.9 gm_ms 10.0 current_ratio 0.6 rout_ohm 500.0}
dict set good gain_db [expr {20 * log10(0.9 * 10e-3 * 0.6 * 500.0)}]
proc gain {value} {
    dict create gain_db $value
}
proc shifted {figures name factor} {
    dict set figures $name [expr {[dict get $figures $name] * $factor}]
}
set gain_db [dict get $good gain_db]

test split-judge-good {figures that agree give no miss} -body {
    nenmix::split::judge $good [gain $gain_db]
} -result {}

test split-judge-agreement-inside {0.0499 dB from the gain bench, either way, is no miss} -body {
    list [nenmix::split::judge $good [gain [expr {$gain_db + 0.0499}]]] [nenmix::split::judge $good [gain [expr {$gain_db - 0.0499}]]]
} -result {{} {}}

test split-judge-agreement-past {0.0501 dB from the gain bench, either way, is a miss} -body {
    list [nenmix::split::judge $good [gain [expr {$gain_db + 0.0501}]]] [nenmix::split::judge $good [gain [expr {$gain_db - 0.0501}]]]
} -result {{{gain_db -0.0501 dB from the conversion gain bench, beyond 0.05 dB}} {{gain_db +0.0501 dB from the conversion gain bench, beyond 0.05 dB}}}

test split-judge-agreement-double {an IF voltage read double in the split deck misses the agreement only} -body {
    set figures [shifted $good rout_ohm 2.0]
    dict set figures gain_db [expr {$gain_db + 20 * log10(2.0)}]
    nenmix::split::judge $figures [gain $gain_db]
} -result {{gain_db +6.0206 dB from the conversion gain bench, beyond 0.05 dB}}

test split-judge-product-past {a product 0.0101 dB off, either way, is a miss} -body {
    set factor [expr {10 ** (0.0101 / 20)}]
    list [nenmix::split::judge [shifted $good current_ratio $factor] [gain $gain_db]] \
        [nenmix::split::judge [shifted $good current_ratio [expr {1 / $factor}]] [gain $gain_db]]
} -result {{{the chain's product +0.0101 dB from gain_db, beyond 0.01 dB}} {{the chain's product -0.0101 dB from gain_db, beyond 0.01 dB}}}

test split-judge-product-inside {a product 0.0099 dB off is no miss} -body {
    nenmix::split::judge [shifted $good gate_over_pin [expr {10 ** (0.0099 / 20)}]] [gain $gain_db]
} -result {}

test split-judge-product-double {a transconductance read double misses the product} -body {
    nenmix::split::judge [shifted $good gm_ms 2.0] [gain $gain_db]
} -result {{the chain's product +6.0206 dB from gain_db, beyond 0.01 dB}}

test split-judge-missing {a figure missing from the split run fails} -body {
    nenmix::split::judge [dict remove $good current_ratio] [gain $gain_db]
} -returnCodes error -result {no line current_ratio in the output}

test split-judge-nan {a figure that is NaN fails} -body {
    nenmix::split::judge [dict replace $good gm_ms nan] [gain $gain_db]
} -returnCodes error -result {gm_ms is NaN}

test split-judge-negative {a figure that is not positive fails} -body {
    nenmix::split::judge [dict replace $good rout_ohm -500] [gain $gain_db]
} -returnCodes error -result {rout_ohm is not positive: -500.0}

test split-judge-garbled {a garbled gain from the gain bench fails} -body {
    nenmix::split::judge $good [dict create gain_db 8.5dB]
} -returnCodes error -result {gain_db is not a number: '8.5dB'}

# both decks at tt on the schematic, and the deck with a stale name, side by side

set work {}
foreach {name bench} {split gain_split gain conversion_gain} {
    lappend work {*}[nenmix::sim::prepare $bench tt build/netlist/mixer.spice {} [file join $scratch $name]]
}
set lines [split [nenmix::sim::deck [join $deck \n] tt build/netlist/mixer.spice {settle 1n}] \n]
set lines [lmap line $lines {expr {[string match {set probe_*} $line] ? [string map {xsw_1 xsw_9} $line] : $line}}]
nenmix::gmid::write [file join $scratch stale gain_split.sp] [join $lines \n]
lappend work [file join $scratch stale] gain_split.sp
set results [nenmix::spice::simulate_many $work 3 "split benches"]

proc figures {name} {
    set result [dict get $::results [file join $::scratch $name]]
    if {[dict exists $result error]} {
        error [dict get $result error]
    }
    puts [format "cpu %-8s %.1f s" $name [dict get $result cpu]]
    nenmix::spice::parse [dict get $result output]
}

test split-run-tt {at tt the split deck agrees with the gain bench and its chain with its gain} -body {
    set split [figures split]
    set gain [figures gain]
    compare gain_split_against_gain [nenmix::spice::value $split gain_db] [nenmix::spice::value $gain gain_db] 0.05
    compare chain_product_error [nenmix::split::product_error $split] 0.0 0.01
    nenmix::split::judge $split $gain
} -result {}

test split-run-stale {a probe that names no device stops the run with an error} -body {
    figures stale
} -returnCodes error -match glob -result {ngspice failed in *stale: error: the probe of if_current names no device or node of the netlist}

::tcltest::cleanupTests
