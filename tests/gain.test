package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test

set pi [expr {acos(-1)}]

# a smooth long-channel device: square law above threshold, exponential below, body effect
# and channel-length modulation, in closed form so that no table is read
proc device {vgs vds vsb} {
    set slope [expr {2.0 * 1.3 * 0.02585}]
    set x [expr {($vgs - 0.45 - 0.2 * $vsb) / $slope}]
    set soft [expr {$x > 30 ? $x : log(1.0 + exp($x))}]
    set logistic [expr {$x > 30 ? 1.0 : exp($x) / (1.0 + exp($x))}]
    set scale [expr {2e-5 * (1.0 + 0.1 * $vds)}]
    set id [expr {$scale * $soft * $soft}]
    set gm [expr {$scale * 2.0 * $soft * $logistic / $slope}]
    dict create id $id gm $gm gmb [expr {0.2 * $gm}] gds [expr {2e-6 * $soft * $soft}] cgs 50e-15
}

proc rf_device {vds} {
    dict create gm 8e-3 gds [expr {1e-3 * 0.2 / $vds}]
}

proc drive {amplitude {capacitance 0.0}} {
    dict create quad device rf rf_device current 0.8e-3 common 1.2 amplitude $amplitude drain 1.3 tail 0.2 \
        omega [expr {2.0 * $::pi * 2.4e9}] capacitance $capacitance low 0.0 high 1.0
}

proc square {count {weights {}}} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set cosine [expr {cos(2.0 * $::pi * $index / $count)}]
        set sign [expr {$cosine > 1e-12 ? 1.0 : ($cosine < -1e-12 ? -1.0 : 0.0)}]
        set weight [expr {[llength $weights] ? [lindex $weights $index] : 1.0}]
        lappend samples [expr {$sign * $weight}]
    }
    return $samples
}

# the fundamental
test gain-harmonic-1 {three phases worked by hand: 1, -1/2, -1/2 give 1/2} -body {
    lmap value [nenmix::gain::harmonic {1 -0.5 -0.5}] {format %.6f $value}
} -result {0.500000 0.000000}

test gain-harmonic-2 {three phases worked by hand: j at 120 degrees gives (sqrt(3)/2 - j/2)/3} -body {
    lmap value [nenmix::gain::harmonic {0 {0 1} 0}] {format %.6f $value}
} -result {0.288675 -0.166667}

test gain-harmonic-3 {a square wave at 64 phases gives 2/pi within 0.1 %} -body {
    set ratio [expr {[nenmix::gain::magnitude [nenmix::gain::harmonic [square 64]]] * $::pi / 2.0}]
    expr {abs($ratio - 1.0) < 1e-3}
} -result 1

test gain-harmonic-4 {fewer than three phases fail} -body {
    nenmix::gain::harmonic {1 -1}
} -returnCodes error -result {a harmonic needs at least three phases, not 2}

# design review R5-2: the division near the crossing carries little weight in the fundamental
test gain-division-1 {half the current lost within 10 degrees of each crossing under a hard LO costs under 0.1 dB} -body {
    set weights {}
    for {set index 0} {$index < 64} {incr index} {
        set degrees [expr {360.0 * $index / 64}]
        set near [expr {abs($degrees - 90.0) <= 10.0 || abs($degrees - 270.0) <= 10.0}]
        lappend weights [expr {$near ? 0.5 : 1.0}]
    }
    set loss [expr {20.0 * log10([nenmix::gain::magnitude [nenmix::gain::harmonic [square 64 $weights]]] \
        / [nenmix::gain::magnitude [nenmix::gain::harmonic [square 64]]])}]
    list [expr {$loss > -0.1}] [expr {$loss < -0.01}]
} -result {1 1}

# commutation of the smooth device
test gain-commutation-1 {an LO ten times the switching range gives 2/pi within 0.5 %} -body {
    # the switching range: the differential gate voltage that takes the off device under 1 % of the current
    set range 0.0
    for {set step 1} {$step <= 400} {incr step} {
        set half [expr {0.0025 * $step}]
        lassign [nenmix::gain::node device 0.8e-3 [expr {1.0 + $half}] [expr {1.0 - $half}] 1.3 0.0 1.0] - - b
        if {[dict get $b id] < 0.8e-5} {
            set range [expr {2.0 * $half}]
            break
        }
    }
    set hard [dict merge [drive [expr {10.0 * $range / 2.0}]] {drain 6.0 high 5.0}]
    set result [nenmix::gain::commutate $hard]
    list [expr {$range > 0.1}] [expr {abs([dict get $result commutation] * $::pi / 2.0 - 1.0) < 0.005}] \
        [expr {abs([dict get $result small] * $::pi / 2.0 - 1.0) < 0.005}]
} -result {1 1 1}

test gain-commutation-2 {a gentle LO commutates less than a square wave and lifts the source node at its peaks} -body {
    set result [nenmix::gain::commutate [drive 0.15]]
    list [expr {[dict get $result commutation] < 0.95 * 2.0 / $::pi}] \
        [expr {[dict get $result node_high] - [dict get $result node_low] > 0.02}]
} -result {1 1}

test gain-commutation-3 {node capacitance loses gain, and more of it loses more} -body {
    set none [dict get [nenmix::gain::commutate [drive 0.3]] divided]
    set some [dict get [nenmix::gain::commutate [drive 0.3 100e-15]] divided]
    set more [dict get [nenmix::gain::commutate [drive 0.3 300e-15]] divided]
    list [expr {$some < $none}] [expr {$more < $some}]
} -result {1 1}

test gain-node-1 {the node solver meets the current to 1e-9 of it} -body {
    lassign [nenmix::gain::node device 0.8e-3 1.1 0.9 1.3 0.0 1.0] node a b
    expr {abs([dict get $a id] + [dict get $b id] - 0.8e-3) < 1e-12}
} -result 1

test gain-node-2 {a current the pair cannot carry between the bounds fails} -body {
    nenmix::gain::node device 1.0 1.1 0.9 1.3 0.0 1.0
} -returnCodes error -match glob -result {the switch pair's source for 1 A found no solution*}

# one phase worked by hand
test gain-phase-1 {with one switch off the output is the cascode's and the fraction is whole} -body {
    set a [dict create id 1e-3 gm 10e-3 gmb 2e-3 gds 1e-3 cgs 0.0]
    set b [dict create id 0.0 gm 0.0 gmb 0.0 gds 0.0 cgs 0.0]
    set rf [dict create gm 9e-3 gds 1e-3 node 0.5]
    set phase [nenmix::gain::phase $a $b $rf 0.0 0.0 1e-3]
    list [dict get $phase fraction] [dict get $phase small] [format %.6e [dict get $phase output]] \
        [format %.6f [lindex [dict get $phase division] 0]]
} -result {1.0 1.0 7.142857e-05 0.928571}

test gain-phase-2 {a node capacitance turns the division by its susceptance} -body {
    set a [dict create id 0.5e-3 gm 5e-3 gmb 1e-3 gds 0.5e-3 cgs 0.0]
    set rf [dict create gm 9e-3 gds 0.0 node 0.5]
    set phase [nenmix::gain::phase $a $a $rf 1e10 1.3e-12 1e-3]
    lassign [dict get $phase division] re im
    list [format %.4f $re] [format %.4f $im] [dict get $phase small] [format %.1e [dict get $phase output]]
} -result {0.5000 -0.5000 0.0 1.0e-03}


# the node of the dynamic case integrated by the trapezoidal rule with the rf current of a
# 1 mV tone; returns the 10 MHz part of the differential current per unit of g_m times the tone
proc timed {drive step tone} {
    set count [expr {round(100e-9 / $step)}]
    set node [dict get [lindex [nenmix::gain::trajectory $drive 128] 0] node]
    lassign [timed_slope $node 0.0 $tone] slope
    set real 0.0
    set imaginary 0.0
    for {set index 1} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set next [expr {$node + $step * $slope}]
        for {set iteration 0} {$iteration < 20} {incr iteration} {
            lassign [timed_slope $next $time $tone] later difference admittance
            set change [expr {($next - $node - 0.5 * $step * ($slope + $later)) / (1.0 + 0.5 * $step * $admittance / 250e-15)}]
            set next [expr {$next - $change}]
            if {abs($change) < 1e-12} {
                break
            }
        }
        lassign [timed_slope $next $time $tone] slope difference
        set real [expr {$real + $difference * cos(2.0 * $::pi * 10e6 * $time)}]
        set imaginary [expr {$imaginary + $difference * sin(2.0 * $::pi * 10e6 * $time)}]
        set node $next
    }
    expr {2.0 * hypot($real, $imaginary) / $count / (8e-3 * $tone)}
}

proc timed_slope {node time tone} {
    set swing [expr {0.3 * cos(2.0 * $::pi * 2.39e9 * $time)}]
    set a [device [expr {1.2 + $swing - $node}] [expr {1.5 - $node}] $node]
    set b [device [expr {1.2 - $swing - $node}] [expr {1.5 - $node}] $node]
    set rf [expr {0.5e-3 + 8e-3 * $tone * cos(2.0 * $::pi * 2.4e9 * $time)}]
    list [expr {([dict get $a id] + [dict get $b id] - $rf) / 250e-15}] [expr {[dict get $a id] - [dict get $b id]}] \
        [expr {[nenmix::gain::admittance $a] + [nenmix::gain::admittance $b]}]
}

# the node's trajectory and the rf on it
proc switch_flat {vgs vds vsb} {
    dict replace [device $vgs $vds $vsb] cgs 0.0
}

proc rf_flat {vds} {
    dict create gm 8e-3 gds 0.0
}

proc dynamic {capacitance} {
    dict create quad switch_flat rf rf_flat current 0.5e-3 common 1.2 amplitude 0.3 drain 1.5 tail 0.2 \
        capacitance $capacitance low 0.0 high 1.3 lo_hz 2.39e9
}

test gain-trajectory-1 {with a negligible capacitance the node follows the static solution} -body {
    set states [nenmix::gain::trajectory [dynamic 1e-18] 64]
    set worst 0.0
    foreach state $states {
        set swing [expr {0.3 * cos([dict get $state theta])}]
        set static [lindex [nenmix::gain::node switch_flat 0.5e-3 [expr {1.2 + $swing}] [expr {1.2 - $swing}] 1.5 0.0 1.3] 0]
        set worst [expr {max($worst, abs([dict get $state node] - $static))}]
    }
    list [llength $states] [expr {$worst < 1e-4}]
} -result {64 1}

test gain-trajectory-2 {a node capacitance that cannot follow twice the LO narrows the node's swing} -body {
    set swing [lmap capacitance {1e-18 250e-15} {
        set nodes [lmap state [nenmix::gain::trajectory [dynamic $capacitance] 128] {dict get $state node}]
        expr {[tcl::mathfunc::max {*}$nodes] - [tcl::mathfunc::min {*}$nodes]}
    }]
    expr {[lindex $swing 1] < 0.9 * [lindex $swing 0]}
} -result 1

test gain-signal-1 {a constant pair gives the divider of an RC node at the rf, halved by cos theta} -body {
    set states {}
    for {set index 0} {$index < 128} {incr index} {
        set cosine [expr {cos(2.0 * $::pi * $index / 128)}]
        lappend states [dict create total 264e-15 rf [dict create gm 9e-3 gds 1e-3] \
            a [dict create gm [expr {6e-3 * (1.0 + $cosine)}] gmb 0.0 gds 0.0] \
            b [dict create gm [expr {6e-3 * (1.0 - $cosine)}] gmb 0.0 gds 0.0]]
    }
    set omega [expr {2.0 * $::pi * 2.4e9}]
    lassign [nenmix::gain::signal $states $omega 0.0 [expr {1.0 / (2.39e9 * 128)}]] transfer
    set expected [expr {12e-3 / 2.0 * 9e-3 / hypot(13e-3, $omega * 264e-15)}]
    expr {abs($transfer / $expected - 1.0) < 1e-9}
} -result 1

# the linear solution against the same circuit integrated in time with a 1 mV tone, over one
# period of the 10 MHz IF
test gain-signal-2 {the rf on the trajectory agrees with a time-domain run of the same node within 0.3 %} -body {
    set drive [dynamic 250e-15]
    set states [nenmix::gain::trajectory $drive 128]
    set step [expr {1.0 / (2.39e9 * 128)}]
    lassign [nenmix::gain::signal $states [expr {2.0 * $::pi * 2.4e9}] 0.0 $step] transfer
    list [expr {abs([timed $drive $step 1e-3] / ($transfer / 8e-3) - 1.0) < 3e-3}]
} -result 1

test gain-output-1 {the IF output conductance from the trajectory equals the static one when the node follows, and rises when it cannot} -body {
    set step [expr {1.0 / (2.39e9 * 128)}]
    set outputs {}
    foreach capacitance {1e-18 250e-15} {
        set states [nenmix::gain::trajectory [dynamic $capacitance] 128]
        lassign [nenmix::gain::signal $states 0.0 0.0 $step] - output
        set static [lmap state $states {
            set a [dict get $state a]
            set b [dict get $state b]
            nenmix::gain::output $a $b [expr {([dict get $a gds] - [dict get $b gds]) \
                / ([nenmix::gain::admittance $a] + [nenmix::gain::admittance $b] + [dict get $state rf gds])}]
        }]
        lappend outputs $output [expr {[tcl::mathop::+ {*}$static] / [llength $static]}]
    }
    lassign $outputs follows follows_static lags lags_static
    list [expr {abs($follows / $follows_static - 1.0) < 1e-3}] [expr {$lags > 1.2 * $lags_static}]
} -result {1 1}

::tcltest::cleanupTests
