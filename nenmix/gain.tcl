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

    # differential output conductance at one IF node: both switches that drain into it, the
    # source node held by the rf pair's drain conductance
    set ga [expr {[dict get $a gm] + [dict get $a gmb]}]
    set gb [expr {[dict get $b gm] + [dict get $b gmb]}]
    set da [dict get $a gds]
    set db [dict get $b gds]
    set output [expr {$da + $db - ($da - $db) * ($da - $db + $ga - $gb) / ($da + $db + $ga + $gb + $gds_rf)}]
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
