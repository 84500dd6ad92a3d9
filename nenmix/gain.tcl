namespace eval nenmix::gain {
    variable pi [expr {acos(-1)}]
    variable phases 64
}

# the fundamental of samples taken at equal phases over one period, each sample a real number
# or a complex pair {re im}: the mean of the sample times exp(-j theta), as {re im}
proc nenmix::gain::harmonic {samples} {
    variable pi
    set count [llength $samples]
    if {$count < 3} {
        error "a harmonic needs at least three phases, not $count"
    }
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach sample $samples {
        lassign $sample a b
        if {$b eq ""} {
            set b 0.0
        }
        set theta [expr {2.0 * $pi * $index / $count}]
        set real [expr {$real + $a * cos($theta) + $b * sin($theta)}]
        set imaginary [expr {$imaginary + $b * cos($theta) - $a * sin($theta)}]
        incr index
    }
    list [expr {$real / $count}] [expr {$imaginary / $count}]
}

proc nenmix::gain::magnitude {pair} {
    lassign $pair a b
    expr {hypot($a, $b)}
}

# the switch pair's source voltage at which both drain currents add up to the given current;
# a device is a command that takes vgs vds vsb and returns a dict with id, gm, gmb, gds and cgs
proc nenmix::gain::node {device current gate_a gate_b drain low high} {
    set evaluate [list apply {{device gate drain node} {
        {*}$device [expr {$gate - $node}] [expr {$drain - $node}] $node
    }} $device]
    set node [expr {($low + $high) / 2.0}]
    for {set step 0} {$step < 60} {incr step} {
        set a [{*}$evaluate $gate_a $drain $node]
        set b [{*}$evaluate $gate_b $drain $node]
        set excess [expr {[dict get $a id] + [dict get $b id] - $current}]
        if {abs($excess) <= 1e-9 * $current} {
            return [list $node $a $b]
        }
        if {$excess > 0} {
            set low $node
        } else {
            set high $node
        }

        # a newton step while it stays inside the bracket, since the current falls as the node rises
        set slope [expr {[admittance $a] + [admittance $b]}]
        set next [expr {$slope > 0 ? $node + $excess / $slope : Inf}]
        set node [expr {$next > $low && $next < $high ? $next : ($low + $high) / 2.0}]
        if {$high - $low < 1e-12} {
            break
        }
    }
    error [format "the switch pair's source for %.4g A found no solution between %.3f and %.3f V" $current $low $high]
}

# current out of a switch's source per volt on the source, gate and drain held
proc nenmix::gain::admittance {point} {
    expr {[dict get $point gm] + [dict get $point gmb] + [dict get $point gds]}
}

# one phase of the period: the large-signal and small-signal differential fractions, the
# current division at the node and the conductance that the pair shows to the IF outputs
proc nenmix::gain::phase {a b rf omega node_capacitance current} {
    set ya [admittance $a]
    set yb [admittance $b]
    set gds_rf [dict get $rf gds]
    set fraction [expr {([dict get $a id] - [dict get $b id]) / $current}]
    set small [expr {($ya - $yb) / ($ya + $yb)}]
    set susceptance [expr {$omega * ([dict get $a cgs] + [dict get $b cgs] + $node_capacitance)}]
    set conductance [expr {$ya + $yb + $gds_rf}]
    set scale [expr {($ya + $yb) / ($conductance ** 2 + $susceptance ** 2)}]
    set division [list [expr {$scale * $conductance}] [expr {-$scale * $susceptance}]]
    set resistive [expr {($ya + $yb) / $conductance}]

    # the IF output conductance with the source node following the IF drive at once
    set output [output $a $b [expr {([dict get $a gds] - [dict get $b gds]) / $conductance}]]
    dict create fraction $fraction small $small division $division resistive $resistive output $output \
        gm_rf [dict get $rf gm] node [dict get $rf node]
}

# The whole period from its first quarter: a half period later the two switches trade places,
# which turns the sign of both fractions and leaves the rest, and the drive is even in theta.
proc nenmix::gain::period {quarter count} {
    variable pi
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set folded [expr {$index % ($count / 2)}]
        if {$folded > $count / 4} {
            set folded [expr {$count / 2 - $folded}]
        }
        set sample [lindex $quarter $folded]
        if {cos(2.0 * $pi * $index / $count) < -1e-12} {
            dict set sample fraction [expr {-[dict get $sample fraction]}]
            dict set sample small [expr {-[dict get $sample small]}]
        }
        lappend samples $sample
    }
    return $samples
}

# Commutation and current division over one LO period. The drive is a dict: quad and rf (device
# commands), current (the rf device's drain current), common (the LO gates' common mode),
# amplitude (peak at one gate), drain (the IF node), tail (the rf pair's source), omega (the rf
# in rad/s), capacitance (the node's junction and wiring, gate-source of the switches aside),
# low and high (where the source node may be sought).
proc nenmix::gain::commutate {drive} {
    variable pi
    variable phases
    dict with drive {}
    if {$phases % 4} {
        error "the phase count $phases is not a multiple of four"
    }
    set quarter {}
    for {set index 0} {$index <= $phases / 4} {incr index} {
        set swing [expr {$amplitude * cos(2.0 * $pi * $index / $phases)}]
        lassign [node $quad $current [expr {$common + $swing}] [expr {$common - $swing}] $drain $low $high] \
            node a b
        set rf_point [{*}$rf [expr {$node - $tail}]]
        dict set rf_point node $node
        lappend quarter [phase $a $b $rf_point $omega $capacitance $current]
    }
    summary [period $quarter $phases]
}

proc nenmix::gain::summary {samples} {
    set column [list apply {{samples name} {lmap sample $samples {dict get $sample $name}}} $samples]
    set transfer [lmap sample $samples {
        lassign [dict get $sample division] re im
        set weight [expr {[dict get $sample gm_rf] * [dict get $sample small]}]
        list [expr {$weight * $re}] [expr {$weight * $im}]
    }]
    set dividing [lmap sample $samples {
        lassign [dict get $sample division] re im
        list [expr {[dict get $sample small] * $re}] [expr {[dict get $sample small] * $im}]
    }]
    set resistive [lmap sample $samples {expr {[dict get $sample small] * [dict get $sample resistive]}}]
    set nodes [{*}$column node]
    set outputs [{*}$column output]
    dict create \
        commutation [magnitude [harmonic [{*}$column fraction]]] \
        small [magnitude [harmonic [{*}$column small]]] \
        resistive [magnitude [harmonic $resistive]] \
        divided [magnitude [harmonic $dividing]] \
        transfer [magnitude [harmonic $transfer]] \
        output [expr {[tcl::mathop::+ {*}$outputs] / [llength $outputs]}] \
        node_low [tcl::mathfunc::min {*}$nodes] node_high [tcl::mathfunc::max {*}$nodes]
}

# complex arithmetic on {re im} pairs
proc nenmix::gain::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc nenmix::gain::over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc nenmix::gain::plus {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# The source node over one LO period with its capacitance, by the trapezoidal rule from the
# static solution at the LO peak: the node cannot follow the LO where its charge current at
# twice the LO is a fair part of the pair's current. Each state holds the node, both switches,
# the rf device and the capacitance there.
proc nenmix::gain::trajectory {drive count} {
    variable pi
    dict with drive {}
    set step [expr {1.0 / ($lo_hz * $count)}]
    set gates [list apply {{common amplitude theta} {
        list [expr {$common + $amplitude * cos($theta)}] [expr {$common - $amplitude * cos($theta)}] \
            [expr {-$amplitude * sin($theta)}] [expr {$amplitude * sin($theta)}]
    }} $common $amplitude]
    lassign [{*}$gates 0.0] gate_a gate_b
    set node [lindex [node $quad $current $gate_a $gate_b $drain $low $high] 0]
    set state [state $drive $node 0.0 $gates]

    # one period in coarse steps brings the node near its periodic state
    set coarse [expr {max(16, $count / 2)}]
    for {set index 1} {$index <= $coarse} {incr index} {
        set state [advance $drive $state [expr {2.0 * $pi * $index / $coarse}] [expr {$step * $count / $coarse}] $gates]
    }
    set state [dict replace $state theta 0.0]
    for {set period 0} {$period < 6} {incr period} {
        set states [list $state]
        for {set index 1} {$index <= $count} {incr index} {
            set state [advance $drive $state [expr {2.0 * $pi * $index / $count}] $step $gates]
            lappend states $state
        }
        set start [dict get [lindex $states 0] node]
        if {abs([dict get $state node] - $start) < 1e-4} {
            return [lrange $states 0 end-1]
        }
        set state [dict replace $state theta 0.0]
    }
    error [format "the switch pair's source did not settle to a periodic state in six LO periods (%.6f against %.6f V)" \
        [dict get $state node] $start]
}

# the node's state at a phase: both switches, the rf device, the charge current the gates push
# through C_gs, and the slope of the node
proc nenmix::gain::state {drive node theta gates} {
    dict with drive {}
    lassign [{*}$gates $theta] gate_a gate_b slope_a slope_b
    set omega_lo [expr {2.0 * acos(-1) * $lo_hz}]
    set a [{*}$quad [expr {$gate_a - $node}] [expr {$drain - $node}] $node]
    set b [{*}$quad [expr {$gate_b - $node}] [expr {$drain - $node}] $node]
    set rf_point [{*}$rf [expr {$node - $tail}]]
    set total [expr {$capacitance + [dict get $a cgs] + [dict get $b cgs]}]
    set pushed [expr {$omega_lo * ([dict get $a cgs] * $slope_a + [dict get $b cgs] * $slope_b)}]
    set slope [expr {([dict get $a id] + [dict get $b id] - $current + $pushed) / $total}]
    dict create node $node theta $theta a $a b $b rf $rf_point total $total slope $slope
}

# one trapezoidal step, the new node found by Newton's method inside the table's range
proc nenmix::gain::advance {drive state theta step gates} {
    dict with drive {}
    set node [expr {[dict get $state node] + $step * [dict get $state slope]}]
    for {set iteration 0} {$iteration < 30} {incr iteration} {
        set node [expr {min($high, max($low, $node))}]
        set next [state $drive $node $theta $gates]
        set residual [expr {$node - [dict get $state node] - 0.5 * $step * ([dict get $state slope] + [dict get $next slope])}]
        set derivative [expr {1.0 + 0.5 * $step * ([admittance [dict get $next a]] + [admittance [dict get $next b]]) \
            / [dict get $next total]}]
        set change [expr {$residual / $derivative}]
        set node [expr {$node - $change}]
        if {abs($change) < 1e-7} {
            if {$node < $low || $node > $high} {
                error [format "the switch pair's source at %.4f V leaves the tables' %.3f to %.3f V" $node $low $high]
            }
            return $next
        }
    }
    error "the switch pair's source found no step at phase $theta"
}

# The periodic solution of p' = -r(t) p + d(t) over one LO period by the trapezoidal rule, the
# rates and drives complex pairs at each state: one pass from zero gives the forced part, the
# product of the steps' factors the free part. Returns p at each state.
proc nenmix::gain::periodic {rates drives step} {
    lappend rates [lindex $rates 0]
    lappend drives [lindex $drives 0]
    set half [expr {0.5 * $step}]
    set forced {0.0 0.0}
    set free {1.0 0.0}
    set factors {}
    set pushes {}
    foreach rate [lrange $rates 0 end-1] next [lrange $rates 1 end] drive [lrange $drives 0 end-1] later [lrange $drives 1 end] {
        set denominator [list [expr {1.0 + $half * [lindex $next 0]}] [expr {$half * [lindex $next 1]}]]
        set factor [over [list [expr {1.0 - $half * [lindex $rate 0]}] [expr {-$half * [lindex $rate 1]}]] $denominator]
        set push [over [list [expr {$half * ([lindex $drive 0] + [lindex $later 0])}] \
            [expr {$half * ([lindex $drive 1] + [lindex $later 1])}]] $denominator]
        set forced [plus [times $factor $forced] $push]
        set free [times $factor $free]
        lappend factors $factor
        lappend pushes $push
    }
    set value [over $forced [list [expr {1.0 - [lindex $free 0]}] [expr {-[lindex $free 1]}]]]
    set values {}
    foreach factor $factors push $pushes {
        lappend values $value
        set value [plus [times $factor $value] $push]
    }
    return $values
}

# The rf signal on the trajectory: its node voltage is p(t) exp(j w t), with p periodic over the
# LO period, from C p' = -(Y + g_ds,rf + j w C) p - g_m + j w C_gd per volt at the gate, and the
# switches turn (Y_a - Y_b) p into the differential current, whose IF part is the harmonic at
# the LO frequency below the rf. The IF output conductance comes from the same node driven by
# half the differential IF voltage on the drains, because the node cannot follow the switches'
# conductance at twice the LO either. Returns the transfer and the output conductance, siemens.
proc nenmix::gain::signal {states omega cgd step} {
    foreach state $states {
        set total [dict get $state total]
        set conductance [expr {[admittance [dict get $state a]] + [admittance [dict get $state b]] + [dict get $state rf gds]}]
        lappend rates [list [expr {$conductance / $total}] $omega]
        lappend drives [list [expr {-[dict get $state rf gm] / $total}] [expr {$omega * $cgd / $total}]]
        lappend output_rates [list [expr {$conductance / $total}] 0.0]
        lappend output_drives [list [expr {([dict get $state a gds] - [dict get $state b gds]) / $total}] 0.0]
    }
    set currents {}
    foreach state $states value [periodic $rates $drives $step] {
        set weight [expr {[admittance [dict get $state a]] - [admittance [dict get $state b]]}]
        lappend currents [list [expr {$weight * [lindex $value 0]}] [expr {-$weight * [lindex $value 1]}]]
    }
    set outputs {}
    foreach state $states value [periodic $output_rates $output_drives $step] {
        lappend outputs [output [dict get $state a] [dict get $state b] [lindex $value 0]]
    }
    list [magnitude [harmonic $currents]] [expr {[tcl::mathop::+ {*}$outputs] / [llength $outputs]}]
}

# the conductance that one IF node sees into both switches that drain into it, with the source
# node at the given fraction of half the differential IF voltage
proc nenmix::gain::output {a b node} {
    set ga [expr {[dict get $a gm] + [dict get $a gmb]}]
    set gb [expr {[dict get $b gm] + [dict get $b gmb]}]
    set da [dict get $a gds]
    set db [dict get $b gds]
    expr {$da + $db - $node * ($da + $ga - $db - $gb)}
}
