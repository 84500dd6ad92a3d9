package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test

set cases [file join $root tests cases]
set scratch [file join $root build tests ptattest]
file delete -force $scratch
file mkdir $scratch
set sizing [nenmix::sizing::read [file join $root design first_cut.sizing.tcl]]
set schematic [file join $scratch ptat_reference.spice]
nenmix::reference::write $sizing $schematic

proc compare {name measured expected tolerance} {
    set error [expr {$measured / $expected - 1}]
    puts [format "compare %-28s %.5g against %.5g, %+.3f %% (limit %.2f %%)" $name $measured $expected \
        [expr {100 * $error}] [expr {100 * $tolerance}]]
    expr {abs($error) <= $tolerance ? "within" : $error}
}

# runs the named decks of one view in the scratch folder; a dict of run to printed values
proc run {netlist names {extra {}}} {
    set decks [nenmix::ptattest::decks $::sizing $netlist]
    set work {}
    foreach name $names {
        set folder [file join $::scratch [file rootname [file tail $netlist]] $name]
        file mkdir $folder
        nenmix::gmid::write [file join $folder bench.spice] [dict get $decks netlist]
        set text [dict get $decks $name]
        if {[dict exists $extra $name]} {
            set text [string map [list "\n.endc" "\n[join [dict get $extra $name] \n]\n.endc"] $text]
        }
        nenmix::gmid::write [file join $folder $name.sp] $text
        lappend work $folder $name.sp
    }
    set values {}
    dict for {folder result} [nenmix::spice::simulate_many $work [nenmix::spice::cores]] {
        if {[dict exists $result error]} {
            error [dict get $result error]
        }
        dict set values [file tail $folder] [nenmix::spice::parse [dict get $result output]]
    }
    return $values
}

# a figures dict with one row of each kind
proc figures {args} {
    set figures [dict create \
        current {tt {60e-6 60e-6 0.0}} \
        split {ss_hot_split {0.05 0.05 0.0}} \
        supply {ss_hot {66e-6 66e-6 0.0 xtail 0.1}} \
        line {ss_hot {1.80 0.0 0.0001 1.80 -0.0008 1.62}} \
        ramp {tt {1us 0.0 0.0 100us 0.0 0.0}} \
        loop {tt {core {30.0 1e7 80.0} converter {50.0 1e7 70.0}}}]
    foreach {path value} $args {
        dict set figures {*}$path $value
    }
    return $figures
}

proc verdicts {figures} {
    lmap check [nenmix::ptattest::checks $figures] {
        lassign $check key value limit pass
        list $key $pass
    }
}

# netlist rewiring
test ptattest-rewire-1 {a rule renames the pin that is on the net, drain or source} -body {
    set text ".subckt ptat_reference VDD VSS IREF\nX0 pg ea at VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\nX1 at ea pg VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\nX2 pg st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1\n.ends"
    set out [nenmix::ptattest::rewire $text {{*nfet_01v8_lvt ea {0 2} pg pg_amp}} {"vprobe pg_amp pg dc 0"}]
    lrange [split $out \n] 1 4
} -result {{X0 pg_amp ea at VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5} {X1 at ea pg_amp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5} {X2 pg st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1} {vprobe pg_amp pg dc 0}}

test ptattest-rewire-2 {a rule that picks no device fails} -body {
    nenmix::ptattest::rewire ".subckt ptat_reference VDD VSS IREF\n.ends" {{*pfet_01v8 am {0 2} pg pg_amp}} {}
} -returnCodes error -match glob -result {no device of the netlist matches the rule*}

test ptattest-rewire-3 {continuation lines are joined before the pins are read} -body {
    set text ".subckt ptat_reference VDD VSS IREF\nX0 pg\n+ ea at VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n.ends"
    lindex [split [nenmix::ptattest::rewire $text {{*nfet_01v8_lvt ea {0 2} pg pg_amp}} {}] \n] 1
} -result {X0 pg_amp ea at VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5}

test ptattest-rewire-4 {the schematic opens both loops at the amplifier outputs only} -body {
    set text [nenmix::ptattest::bench_netlist [nenmix::spice::slurp $schematic]]
    list [llength [regexp -all -inline -line {^\S+ .*\mpg_amp\M.*$} $text]] \
        [llength [regexp -all -inline -line {^\S+ .*\mpo_amp\M.*$} $text]] \
        [regexp -line {^xstartup pg_start st VSS VSS } $text] [regexp -line {^xq_large VSS VSS er_sense } $text]
} -result {4 4 1 1}

test ptattest-names-1 {an extracted device takes the schematic name of its model, gate and channel nets, either way round} -body {
    set drawn {{xtail sky130_fd_pr__nfet_01v8 at nb VSS VSS} {xsink_bias sky130_fd_pr__nfet_01v8 nb nb VSS VSS}}
    set found {{x8 sky130_fd_pr__nfet_01v8 VSS nb at VSS} {x9 sky130_fd_pr__nfet_01v8 nb nb VSS VSS} {x10 sky130_fd_pr__nfet_01v8 VSS VSS VSS VSS}}
    nenmix::ptattest::names $found $drawn
} -result {x8 tail x9 sink_bias}

test ptattest-margins-1 {the margin takes magnitudes, since an extracted device may have drain and source swapped} -body {
    nenmix::ptattest::margins {{x21 sky130_fd_pr__pfet_01v8 VDD po vr VDD}}
} -result {{let margin_x21 = abs(@m.xref.x21.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xref.x21.msky130_fd_pr__pfet_01v8[vdsat])} {print margin_x21}}

test ptattest-transistors-1 {resistors are not transistors} -body {
    nenmix::ptattest::transistors ".subckt ptat_reference VDD VSS IREF\nxr1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=8\n.ends"
} -result {}

test ptattest-held-1 {the start-up branch and the gate capacitors are not held to the margin} -body {
    set held [lmap device [nenmix::ptattest::held [nenmix::ptattest::transistors [nenmix::spice::slurp $schematic]]] {
        lindex $device 0
    }]
    list [llength $held] [lsearch -all -inline -regexp $held {startup|compensation}]
} -result {22 {}}

# the least margin, unequal values in both orders
test ptattest-least-1 {the smaller margin is picked when it comes second} -body {
    nenmix::ptattest::least {margin_xtail 0.12 margin_xoutput 0.06}
} -result {xoutput 0.06}

test ptattest-least-2 {the smaller margin is picked when it comes first} -body {
    nenmix::ptattest::least {margin_xoutput 0.06 margin_xtail 0.12}
} -result {xoutput 0.06}

test ptattest-least-3 {no margin at all fails} -body {
    nenmix::ptattest::least {iout 6e-5}
} -returnCodes error -result {no margin printed}

# limits, a case just past each and one just inside
foreach {name path inside past} {
    current {current tt} {60e-6 60e-6 0.0299} {60e-6 60e-6 0.0301}
    current_low {current tt} {60e-6 60e-6 -0.0299} {60e-6 60e-6 -0.0301}
    split {split ss_hot_split} {0.05 0.05 0.0299} {0.05 0.05 -0.0301}
    supply {supply ss_hot} {66e-6 66e-6 -0.0199 xtail 0.1} {66e-6 66e-6 -0.0201 xtail 0.1}
    margin {supply ss_hot} {66e-6 66e-6 0.0 xtail 0.0501} {66e-6 66e-6 0.0 xtail 0.0499}
    line {line ss_hot} {1.80 0.0499 0.0 1.80 0.0 1.62} {1.80 0.0501 0.0 1.80 0.0 1.62}
    line_low {line ss_hot} {1.80 -0.0499 0.0 1.80 0.0 1.62} {1.80 -0.0501 0.0 1.80 0.0 1.62}
    settle {ramp tt} {1us 0.0099 0.0 100us 0.0 0.0} {1us 0.0 0.0 100us -0.0101 0.0}
    startup {ramp tt} {1us 0.0 0.0099 100us 0.0 0.0} {1us 0.0 0.0101 100us 0.0 0.0}
    phase_core {loop tt} {core {30.0 1e7 45.1} converter {50.0 1e7 70.0}} {core {30.0 1e7 44.9} converter {50.0 1e7 70.0}}
    phase_converter {loop tt} {core {30.0 1e7 80.0} converter {50.0 1e7 45.1}} {core {30.0 1e7 80.0} converter {50.0 1e7 44.9}}
} {
    test ptattest-limit-$name "$name just inside its limit passes and just past it fails" -body {
        set good [lsearch -all -inline -index 1 [verdicts [figures $path $inside]] 0]
        set bad [lsearch -all -inline -index 1 [verdicts [figures $path $past]] 0]
        list [llength $good] [llength $bad]
    } -result {0 1}
}

test ptattest-settle-1 {a listed miss that fails is kept, one that passes must go, an unlisted failure is a problem} -body {
    set checks {{current_tt 0.05 0.03 0} {current_ss_hot 0.01 0.03 1} {split_ss_hot_split 0.04 0.03 0}}
    lassign [nenmix::ptattest::settle schematic $checks {schematic_current_tt reason schematic_current_ss_hot reason}] verdicts problems
    list $verdicts [llength $problems] [string match "*current_ss_hot passes*" [lindex $problems 0]] \
        [string match "schematic_split_ss_hot_split: *" [lindex $problems 1]]
} -result {{{schematic_current_tt miss} {schematic_current_ss_hot pass} {schematic_split_ss_hot_split FAIL}} 2 1 1}

test ptattest-items-1 {every check has a pending item of both views} -body {
    set keys [lmap check [nenmix::ptattest::checks [figures]] {lindex $check 0}]
    set items [nenmix::ptattest::items]
    list [expr {[llength $items] % 2}] [lsearch -all -not -inline -exact [lmap key $keys {expr {"schematic_$key" in $items}}] 1]
} -result {0 {}}

# the end of a ramp between the rails, 0.1 V of slack
proc rail_values {node value} {
    set values {}
    foreach name $nenmix::ptattest::rail_nodes {
        dict set values rail_$name 0.5
    }
    dict set values rail_$node $value
}

test ptattest-ramp-step {a ramp's step is held to a two-hundredth of its rise} -body {
    set decks [nenmix::ptattest::decks $sizing $schematic]
    lmap name {ramp_tt_1us ramp_ss_hot_100us} {
        regexp -line {^tran \S+ \S+ 0 (\S+) uic$} [dict get $decks $name] -> step
        set step
    }
} -result {5e-9 5e-7}

test ptattest-rails-1 {nodes just inside the slack above and below the rails pass} -body {
    nenmix::ptattest::rails ramp [rail_values ptat 1.719] 1.62
    nenmix::ptattest::rails ramp [rail_values at -0.099] 1.62
} -result {}

test ptattest-rails-2 {a node just over the supply by more than the slack fails} -body {
    nenmix::ptattest::rails ramp_ss_hot_1us [rail_values eb 1.721] 1.62
} -returnCodes error -match glob -result {ramp_ss_hot_1us ends with eb at 1.721 V, outside 0 to 1.62 V*}

test ptattest-rails-3 {a node just under ground by more than the slack fails} -body {
    nenmix::ptattest::rails ramp [rail_values ptat -0.101] 1.62
} -returnCodes error -match glob -result {ramp ends with ptat at -0.101 V*}

test ptattest-rails-4 {a missing or garbled node value fails} -body {
    set values [rail_values pg 0.5]
    list [catch {nenmix::ptattest::rails ramp [dict remove $values rail_vr] 1.62} one] $one \
        [catch {nenmix::ptattest::rails ramp [dict replace $values rail_po 0.3x] 1.62} two] $two
} -result {1 {no line rail_vr in the output} 1 {rail_po is not a number: '0.3x'}}

# the supply sweep's points, from the hand-made outputs
proc sweep_case {name} {
    set values [nenmix::spice::parse [nenmix::spice::slurp [file join $::cases ptattest $name.out]]]
    set points [nenmix::ptattest::sweep_values sweep_ss_hot $values]
    set worst [nenmix::ptattest::line_deviation $points]
    list [lindex $worst 0] [format %.4f [lindex $worst 1]]
}

proc line_verdict {name} {
    lassign [sweep_case $name] voltage deviation
    set figures [figures {line ss_hot} [list $voltage $deviation 0.0 1.80 0.0 1.80]]
    lindex [lsearch -inline -index 0 [verdicts $figures] line_ss_hot] 1
}

test ptattest-sweep-deck-1 {the sweep prints every point from one step under 1.62 V to 1.98 V} -body {
    set deck [dict get [nenmix::ptattest::decks $sizing $schematic] sweep_ss_cold]
    list [regexp -line {^dc vvdd 1.40 1.98 0.02$} $deck] [llength [regexp -all -line -inline {^print supply_} $deck]] \
        [regexp -line {^let i_1v60 = current\[10\]$} $deck] [regexp -line {^let off_1v98 = off\[29\]$} $deck]
} -result {1 20 1 1}

test ptattest-sweep-1 {a straight sweep is on its line} -body {
    sweep_case sweep_straight
} -result {1.62 0.0000}

foreach {name expected} {
    sweep_inside_high {{1.80 0.0499} 1}
    sweep_past_high {{1.80 0.0501} 0}
    sweep_inside_low {{1.80 -0.0499} 1}
    sweep_past_low {{1.80 -0.0501} 0}
    sweep_past_end {{1.98 0.0501} 0}
} {
    test ptattest-$name "[lindex [split [nenmix::spice::slurp [file join $cases ptattest $name.out]] \n] 0]" -body {
        list [sweep_case $name] [line_verdict $name]
    } -result $expected
}

test ptattest-sweep-2 {emitters apart at a point in the middle refuse the sweep} -body {
    sweep_case sweep_emitters_apart
} -returnCodes error -result {sweep_ss_hot found no valid operating point at 1.80 V (emitters 0.0021 V and R3 -0.0008 V apart, output 3.44e-5 A)}

test ptattest-sweep-3 {R3 off the PTAT voltage at a point in the middle refuses the sweep} -body {
    sweep_case sweep_r3_off
} -returnCodes error -match glob -result {sweep_ss_hot found no valid operating point at 1.80 V (emitters 0.0001 V and R3 -0.0101 V apart*}

test ptattest-sweep-4 {a missing point fails} -body {
    sweep_case sweep_missing
} -returnCodes error -result {no line i_1v90 in the output}

test ptattest-sweep-5 {a garbled point fails} -body {
    sweep_case sweep_garbled
} -returnCodes error -result {i_1v86 is not a number: '3.4720e-05x'}

test ptattest-sweep-6 {a point at another supply than its place in the sweep fails} -body {
    sweep_case sweep_shifted
} -returnCodes error -result {sweep_ss_hot: point 20 of the sweep is at 1.78 V, not 1.80 V}

test ptattest-sweep-7 {an empty output fails} -body {
    nenmix::ptattest::sweep_values sweep_ss_hot {}
} -returnCodes error -result {no line supply_1v60 in the output}

# the worst point, unequal deviations in both orders
test ptattest-line-1 {the larger deviation is picked when it comes second} -body {
    nenmix::ptattest::line_deviation {{1.60 10.0} {1.62 10.1} {1.64 10.0} {1.66 10.0} {1.68 9.7} {1.70 10.0} {1.72 10.0} {1.74 10.0}}
} -result {1.68 -0.030000000000000027}

test ptattest-line-2 {the larger deviation is picked when it comes first} -body {
    nenmix::ptattest::line_deviation {{1.60 10.0} {1.62 9.7} {1.64 10.0} {1.66 10.0} {1.68 10.1} {1.70 10.0} {1.72 10.0} {1.74 10.0}}
} -result {1.62 -0.030000000000000027}

test ptattest-line-3 {a sweep too short for a line fails} -body {
    nenmix::ptattest::line_deviation {{1.60 10.0} {1.62 10.1}}
} -returnCodes error -result {the sweep has 2 points, too few for a line}

test ptattest-balance-1 {the greatest gaps are picked in either order, with their supply} -body {
    list [nenmix::ptattest::sweep_balance {{1.60 1 0.009 0.5} {1.62 1 0.0002 -0.003} {1.64 1 -0.0005 0.001}}] \
        [nenmix::ptattest::sweep_balance {{1.60 1 0.009 0.5} {1.62 1 -0.0005 0.001} {1.64 1 0.0002 -0.003}}]
} -result {{-0.0005 1.64 -0.003 1.62} {-0.0005 1.62 -0.003 1.64}}

# outputs that are missing or garbled
test ptattest-output-1 {a run with no output fails} -body {
    nenmix::ptattest::figures $sizing {}
} -returnCodes error -result {no output of run op_tt}

test ptattest-output-2 {a run that failed fails, naming it} -body {
    nenmix::ptattest::figures $sizing {op_tt {error {ngspice failed in op_tt: Error: singular matrix}}}
} -returnCodes error -result {run op_tt: ngspice failed in op_tt: Error: singular matrix}

test ptattest-output-3 {a garbled value fails} -body {
    nenmix::ptattest::figures $sizing {op_tt {output "iout = 6.0e-5x\nicore = 3e-6\n" cpu 0}}
} -returnCodes error -result {iout is not a number: '6.0e-5x'}

test ptattest-output-4 {emitters apart mean no valid operating point} -body {
    set text "iout = 6e-5\nicore = 3e-6\nistart = 1e-13\nidd = 9e-5\nea = 0.77\neb = 0.70\nptat = 0.3\nvr = 0.3\nr_unit = 11800\nr_strip = 1099\nmargin_xtail = 0.1\n"
    nenmix::ptattest::figures $sizing [dict create op_tt [dict create output $text cpu 0]]
} -returnCodes error -match glob -result {op_tt found no valid operating point*}

proc loop_values {args} {
    set values {loop_ea 0.7715 loop_eb 0.7714 loop_vr 0.2935 loop_ptat 0.2943 dc_gain_core 30.0 dc_phase_core -0.1 crossing_core 1e7 phase_at_core -97.0
        dc_gain_converter 50.0 dc_phase_converter -0.1 crossing_converter 1e7 phase_at_converter -112.0}
    dict merge $values $args
}

test ptattest-loop-values-1 {the phase margin is 180 degrees plus the phase at the crossing} -body {
    nenmix::ptattest::loop_figures loop_tt [loop_values]
} -result {core {30.0 10000000.0 83.0} converter {50.0 10000000.0 68.0}}

test ptattest-loop-values-2 {a loop that starts near 180 degrees is positive feedback and fails} -body {
    nenmix::ptattest::loop_figures loop_tt [loop_values dc_phase_converter 179.5]
} -returnCodes error -result {loop_tt: the converter loop starts at 179.5 degrees, so its feedback is not negative}

test ptattest-loop-values-3 {a loop without gain fails} -body {
    nenmix::ptattest::loop_figures loop_tt [loop_values dc_gain_core -3.0]
} -returnCodes error -result {loop_tt: the core loop has no gain at low frequency (-3.0 dB)}

test ptattest-loop-values-4 {a missing crossing fails} -body {
    nenmix::ptattest::loop_figures loop_tt [dict remove [loop_values] crossing_core]
} -returnCodes error -result {no line crossing_core in the output}

test ptattest-loop-values-5 {emitters apart mean the loop was opened at no valid operating point} -body {
    nenmix::ptattest::loop_figures loop_tt [loop_values loop_eb 3.5]
} -returnCodes error -result {loop_tt found no valid operating point (emitters 2.7285 V and R3 0.0008 V apart)}

test ptattest-loop-values-6 {R3 away from the PTAT voltage means no valid operating point} -body {
    nenmix::ptattest::loop_figures loop_tt [loop_values loop_ptat 3.56]
} -returnCodes error -match glob -result {loop_tt found no valid operating point*}

test ptattest-loop-values-7 {a crossing at a few hertz is refused} -body {
    nenmix::ptattest::loop_figures loop_tt [loop_values crossing_converter 65.7]
} -returnCodes error -match glob -result {loop_tt: the converter loop crosses unity at 65.7 Hz*}

test ptattest-netlist-1 {a netlist without the cell fails} -body {
    nenmix::ptattest::decks $sizing [::tcltest::makeFile ".subckt other VDD VSS IREF\n.ends\n" other.spice]
} -returnCodes error -match glob -result {*holds no subcircuit ptat_reference VDD VSS IREF}

test ptattest-netlist-2 {a missing netlist fails} -body {
    nenmix::ptattest::decks $sizing [file join $scratch none.spice]
} -returnCodes error -match glob -result {netlist * is missing or empty}

# the loop solved from the cut pnp tables of tt, 27 C
test ptattest-solve-1 {the solved core current balances delta V_BE against R1} -setup {
    nenmix::gmid::folder [file join $cases gmid]
} -body {
    set solved [nenmix::reference::solve tt_27 22e3 99e3 19.8e3 4]
    set core [dict get $solved core]
    set balance [expr {$core * 22e3 - [nenmix::gmid::delta_vbe tt_27 $core]}]

    # delta V_BE is 65.7 mV at 3 uA, so I = 65.7 mV / 22 kohm is about 2.98 uA; then
    # V_PTAT = 2.98 uA x 99 kohm = 0.295 V and the output 4 x 0.295 V / 19.8 kohm = 59.6 uA
    list [expr {abs($balance) < 1e-9}] [expr {abs($core / 2.98e-6 - 1) < 0.01}] \
        [expr {abs([dict get $solved ptat] - $core * 99e3) < 1e-12}] \
        [expr {abs([dict get $solved output] / 59.6e-6 - 1) < 0.01}]
} -cleanup {
    nenmix::gmid::folder [file join $root build tables]
} -result {1 1 1 1}

test ptattest-solve-2 {no current in the table balances a tiny R1} -setup {
    nenmix::gmid::folder [file join $cases gmid]
} -body {
    nenmix::reference::solve tt_27 10.0 99e3 19.8e3 4
} -cleanup {
    nenmix::gmid::folder [file join $root build tables]
} -returnCodes error -match glob -result {solve: no core current between 1e-6 and 1e-5 A balances R1 = 10.0 ohm at tt_27}

test ptattest-solve-3 {a negative resistor fails} -body {
    nenmix::reference::solve tt_27 -22e3 99e3 19.8e3 4
} -returnCodes error -result {solve: r1 must be a positive number, not '-22e3'}

# phase margin against a hand calculation on two linear loops: T = 1000 / ((1 + jf/1k) (1 + jf/1meg))
test ptattest-loop-1 {the loop-gain run finds the crossing and the phase margin of a known loop} -body {
    set folder [file join $scratch linear_loops]
    file mkdir $folder
    file copy -force [file join $cases ptattest linear_loops.spice] [file join $folder bench.spice]
    set corner [dict get $nenmix::ptattest::corners tt]
    nenmix::gmid::write [file join $folder loop.sp] [nenmix::ptattest::loop_deck tt $corner $sizing bench.spice]
    set values [nenmix::spice::parse [lindex [nenmix::spice::simulate $folder loop.sp] 0]]

    # |T| = 1 where 1e6 = (1 + (f/1k)^2) (1 + (f/1meg)^2), by bisection
    set low 1e3
    set high 1e7
    for {set step 0} {$step < 100} {incr step} {
        set f [expr {sqrt($low * $high)}]
        if {(1 + ($f / 1e3) ** 2) * (1 + ($f / 1e6) ** 2) > 1e6} {
            set high $f
        } else {
            set low $f
        }
    }
    set margin [expr {180.0 - (atan($f / 1e3) + atan($f / 1e6)) * 180.0 / acos(-1)}]
    set results {}
    foreach loop {core converter} {
        lappend results [compare crossing_$loop [nenmix::spice::value $values crossing_$loop] $f 0.01] \
            [compare phase_margin_$loop [expr {180.0 + [nenmix::spice::value $values phase_at_$loop]}] $margin 0.01] \
            [compare dc_gain_$loop [nenmix::spice::value $values dc_gain_$loop] 60.0 0.001]
    }
    set results
} -result {within within within within within within}

# the schematic's figures against second simulations and hand calculations
test ptattest-schematic-1 {the output, the start-up and core currents and a margin against other readings} -body {
    set extra {op_tt {
        "let vr_node = v(xref.vr)"
        "let r1_drop = v(xref.eb) - v(xref.er_sense)"
        "let vds_output = @m.xref.xoutput.msky130_fd_pr__pfet_01v8[vds]"
        "print vr_node r1_drop vds_output"
    }}
    set values [run $schematic {op_tt op_ss_cold sweep_ss_cold} $extra]
    set op [dict get $values op_tt]
    foreach name {iout icore r_unit r_strip vr_node r1_drop vds_output margin_xoutput} {
        set $name [nenmix::spice::value $op $name]
    }
    set reference [dict get $sizing reference]

    # the output is ratio x V(vr) / R3, the core current V(R1) / R1
    set r3 [expr {[dict get $reference r3_strips] * $r_strip}]
    set r1 [expr {[dict get $reference r1_units] * $r_unit}]
    list [compare iout $iout [expr {[dict get $reference output ratio] * $vr_node / $r3}] 0.02] \
        [compare icore $icore [expr {$r1_drop / $r1}] 0.01] \
        [compare vds_output $vds_output [expr {1.8 - [dict get $sizing headroom tail_vds]}] 0.005] \
        [expr {$margin_xoutput < $vds_output && $margin_xoutput > 0}] \
        [compare sweep_1v62 [nenmix::spice::value [dict get $values sweep_ss_cold] i_1v62] \
            [nenmix::spice::value [dict get $values op_ss_cold] iout] 0.001]
} -result {within within within 1 within}

test ptattest-schematic-3 {the start-up current through its sense source against the device's own current at its peak} -body {
    set folder [file join $scratch startup]
    file mkdir $folder
    set decks [nenmix::ptattest::decks $sizing $schematic]
    nenmix::gmid::write [file join $folder bench.spice] [dict get $decks netlist]
    set probe "@m.xref.xstartup.msky130_fd_pr__nfet_01v8\[id\]"
    set text [string map [list "\ntran " "\nsave all $probe\ntran "] [dict get $decks ramp_tt_1us]]
    set text [string map [list "\n.endc" "\nlet peak_sense = maximum(abs(start))\nlet peak_device = maximum(abs($probe))\nprint peak_sense peak_device\n.endc"] $text]
    nenmix::gmid::write [file join $folder ramp.sp] $text
    set values [nenmix::spice::parse [lindex [nenmix::spice::simulate $folder ramp.sp] 0]]
    set sense [nenmix::spice::value $values peak_sense]
    list [compare startup_peak $sense [nenmix::spice::value $values peak_device] 0.02] [expr {$sense > 1e-7}]
} -result {within 1}

test ptattest-schematic-2 {a load strip's resistance against the model's formula at 27 C} -body {
    set values [run $schematic {op_tt}]
    set width [dict get $sizing load width]

    # 345.8/(w+0.156) ohm of heads and 325 ohm/sq over l+0.247 by w, at the model's tnom of 30 C
    set strip [expr {345.8 / ($width + 0.1558) + 325.0 * ([dict get $sizing load length] + 0.247) / $width}]
    compare r_strip [nenmix::spice::value [dict get $values op_tt] r_strip] $strip 0.01
} -result within

::tcltest::cleanupTests
