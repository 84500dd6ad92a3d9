namespace eval nenmix::sizer {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]

    # the corners of make ptattest, the five sign-off corners and the fast-hot crossing at the
    # lowest supply with low resistors (ptattest.tcl is sourced first), and the slow-hot crossing
    # with low passives, where headroom binds
    variable corners [dict merge $nenmix::ptattest::corners {
        ss_hot_low {process ss temp 125 vdd 1.62 passives low table ss_125}
    }]

    # choices the search walks through
    variable choices {
        rf_fingers {24 28 32 40 48 56 64 72 80 96}
        quad_length {0.15 0.3}
        quad_fingers {18 20 22 24 34 36 40 44 48}
        load_ohm {450 475 500 525 550 575 600 625 650}
        tail_fingers {96 112 128 144 160 192 224}
    }

    # Estimates that no table holds, each named where it is used in doc/sizing.rst.
    variable estimates {
        poly_sheet 48.2
        estimator_sigma_db 0.36
        avt_nfet 5e-3
        avt_pfet 5e-3
        mirror_sigma 0.01
        startup_a 0.7e-6
        iip3_test_dbm -25.0
    }
}

# a corner's resistor and capacitor values from one small run: a load strip per um and its
# heads, a PTAT unit resistor, and a MIM capacitor per um2 and per um of edge
proc nenmix::sizer::passive_deck {corner sizing} {
    set load [dict get $sizing load]
    set unit [dict get $sizing reference unit_resistor]
    set lines [list "* sizer passives"]
    lappend lines {*}[nenmix::spice::models [dict get $corner process] [dict get $corner passives]]
    lappend lines ".temp [dict get $corner temp]"
    foreach name {short long} length {4.0 12.0} {
        lappend lines "v$name $name 0 dc 0.02" "x$name $name 0 0 [dict get $load model] l=$length"
    }
    lappend lines "vunit unit 0 dc 0.03" "xunit unit 0 0 [dict get $unit model] l=[dict get $unit length]"
    foreach name {small large} side {10 20} {
        lappend lines "vc$name c$name 0 dc 0 ac 1" "xc$name c$name 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }

    # one tail finger at four current densities, its drain held at the tail's V_DS by its gate,
    # since no table holds the tail's length
    set width [dict get $sizing unit_width]
    lappend lines "vtarget target 0 dc [dict get $sizing headroom tail_vds]"
    foreach index {1 2 3 4} density {2 4 8 16} {
        lappend lines "itail$index 0 tail$index dc [expr {$density * 1e-6 * $width}]" \
            "etail$index gate$index 0 tail$index target 1000" \
            "xtail$index tail$index gate$index 0 0 sky130_fd_pr__nfet_01v8 w=$width l=[dict get $sizing tail length] nf=1"
    }
    lappend lines {*}[junction_lines $sizing]
    lappend lines .control "set num_threads=1" op
    lappend lines "let r_short = -0.02 / i(vshort)" "let r_long = -0.02 / i(vlong)" "let r_unit = -0.03 / i(vunit)"
    lappend lines "print r_short r_long r_unit"
    foreach index {1 2 3 4} {
        lappend lines "let vdsat_$index = @m.xtail$index.msky130_fd_pr__nfet_01v8\[vdsat\]" "print vdsat_$index"
    }
    lappend lines {*}[junction_prints]
    lappend lines "ac lin 1 10meg 10meg"
    lappend lines "let c_small = abs(imag(i(vcsmall))) / (2 * pi * 10e6)" "let c_large = abs(imag(i(vclarge))) / (2 * pi * 10e6)"
    lappend lines "print c_small c_large" .endc .end
    return "[join $lines \n]\n"
}

# One off finger of each table length with the drawn junctions, drain and source reverse biased
# at each level; its capbd, capbs and overlaps give the node capacitances the tables lack.
namespace eval nenmix::sizer {
    variable junction_levels {0.2 0.6 1.0 1.4 1.8}
    variable junction_lengths {0.15 0.3}

    # time steps of one LO period for the source node's trajectory
    variable trajectory_steps 128

    # the static node alone, for the candidate's first passes, which set strips and the filter
    variable quick 0
}

proc nenmix::sizer::junction_lines {sizing} {
    variable junction_levels
    variable junction_lengths
    set width [dict get $sizing unit_width]
    set lines {}
    foreach length $junction_lengths {
        foreach level $junction_levels {
            set name [junction_name $length $level]
            lappend lines "v$name $name 0 dc $level" \
                "x$name $name $name $name 0 sky130_fd_pr__nfet_01v8 w=$width l=$length nf=1 [nenmix::netlist::junctions $width $length]"
        }
    }
    return $lines
}

proc nenmix::sizer::junction_name {length level} {
    string map {. p} "j[format %g $length]_[format %g $level]"
}

proc nenmix::sizer::junction_prints {} {
    variable junction_levels
    variable junction_lengths
    set lines {}
    foreach length $junction_lengths {
        foreach level $junction_levels {
            set name [junction_name $length $level]
            foreach parameter {capbd capbs cgdo cgso} {
                lappend lines "let ${name}_$parameter = @m.x$name.msky130_fd_pr__nfet_01v8\[$parameter\]" \
                    "print ${name}_$parameter"
            }
        }
    }
    return $lines
}

# the finger's capacitances by length, each a list over the levels
proc nenmix::sizer::junction_values {values} {
    variable junction_levels
    variable junction_lengths
    set result {}
    foreach length $junction_lengths {
        foreach parameter {capbd capbs cgdo cgso} {
            dict set result $length $parameter [lmap level $junction_levels {
                set value [nenmix::spice::value $values [junction_name $length $level]_$parameter]
                if {!($value > 0 && $value < 1e-12)} {
                    error "the junction run gave $parameter $value at $level V, l $length"
                }
                set value
            }]
        }
    }
    return $result
}

# one finger's capacitance at a reverse bias, linear between the run's levels
proc nenmix::sizer::finger {passive length parameter bias} {
    variable junction_levels
    set key [format %g $length]
    if {![dict exists $passive junction $key $parameter]} {
        error "the junction run has no $parameter for length $length"
    }
    set values [dict get $passive junction $key $parameter]
    lassign [nenmix::gmid::bracket $junction_levels $bias bias "$parameter of a finger of l $length"] index fraction
    set next [expr {min($index + 1, [llength $values] - 1)}]
    expr {[lindex $values $index] + $fraction * ([lindex $values $next] - [lindex $values $index])}
}

proc nenmix::sizer::passives {values} {
    foreach name {r_short r_long r_unit c_small c_large} {
        set $name [nenmix::spice::value $values $name]
    }
    set tail {}
    foreach index {1 2 3 4} density {2 4 8 16} {
        lappend tail $density [nenmix::spice::value $values vdsat_$index]
    }
    set sheet [expr {($r_long - $r_short) / 8.0}]
    set head [expr {$r_short - 4.0 * $sheet}]

    # C = area x a + edge x p, with sides of 10 and 20 um
    set perimeter [expr {($c_large - 4.0 * $c_small) / (80.0 - 160.0)}]
    set area [expr {($c_small - 40.0 * $perimeter) / 100.0}]
    if {$sheet <= 0 || $r_unit <= 0 || $area <= 0} {
        error "the passive run gave no usable values: $values"
    }
    dict create strip_sheet $sheet strip_head $head unit $r_unit mim_area $area mim_edge $perimeter tail $tail \
        junction [junction_values $values]
}

# the tail finger's V_DS,sat at a current density in A/m (uA/um), between the run's four densities
proc nenmix::sizer::tail_vdsat {passive density} {
    set points [dict get $passive tail]
    set low [lindex $points 0]
    set high [lindex $points end-1]
    if {$density < $low || $density > $high} {
        error "the tail's current density $density uA/um is outside the run's $low to $high uA/um"
    }
    foreach {d0 v0} [lrange $points 0 end-2] {d1 v1} [lrange $points 2 end] {
        if {$d1 ne "" && $density <= $d1} {
            set fraction [expr {log($density / $d0) / log($d1 / $d0)}]
            return [expr {$v0 + $fraction * ($v1 - $v0)}]
        }
    }
}

proc nenmix::sizer::strip_ohm {passive length} {
    expr {[dict get $passive strip_head] + [dict get $passive strip_sheet] * $length}
}

proc nenmix::sizer::mim {passive size} {
    set width [dict get $size width]
    set length [dict get $size length]
    set units [expr {[dict exists $size units] ? [dict get $size units] : 1}]
    expr {$units * ([dict get $passive mim_area] * $width * $length + [dict get $passive mim_edge] * 2.0 * ($width + $length))}
}

# square MIM sizes in the order of their area: one unit up to the largest side the generator
# draws, then two units, and so on
proc nenmix::sizer::mim_sizes {} {
    set sizes {}
    for {set units 1} {$units <= 4} {incr units} {
        for {set side 5.0} {$side <= 30.0} {set side [expr {$side + 0.5}]} {
            if {$units > 1 && $units * $side * $side <= ($units - 1) * 900.0} {
                continue
            }
            lappend sizes [dict create width $side length $side units $units]
        }
    }
    return $sizes
}

# a transistor group's point at a current, with V_DS,sat from gm/I_D; points are kept, since
# the search asks for the same ones many times
proc nenmix::sizer::device {corner length fingers width current vds vsb} {
    variable estimates
    variable known
    set key [list [dict get $corner table] $length $fingers $width [format %.4g $current] [format %.3f $vds] [format %.3f $vsb]]
    if {[info exists known] && [dict exists $known $key]} {
        return [dict get $known $key]
    }
    set table_length $length
    set density [expr {$current / ($fingers * $width * 1e-6)}]
    if {$length ni {0.15 0.3}} {

        # a longer device is read from the 0.3 um table at the same current per square
        set density [expr {$density * 0.3 / $length}]
        set table_length 0.3
    }
    set point [nenmix::gmid::point nfet_01v8 $table_length [dict get $corner table] -vds $vds -vsb $vsb -id_w $density]
    set gm [expr {[dict get $point gm_id] * $current}]
    dict set point gm $gm
    dict set point gds [expr {[dict get $point gds_id] * $current}]
    dict set point cgg [expr {[dict get $point cgg_w] * $fingers * $width * 1e-6 * $length / $table_length}]
    dict set point sid_thermal [expr {[dict get $point sid_1g_w] * $fingers * $width * 1e-6}]
    dict set point sid_flicker [expr {([dict get $point sid_10meg_w] - [dict get $point sid_1g_w]) * $fingers * $width * 1e-6}]
    dict set known $key $point
    return $point
}

# drain current of the rf pair's curve against V_GS, for the third-order term
proc nenmix::sizer::curve {corner length vds vsb} {
    set table [nenmix::gmid::table nfet_01v8 $length [dict get $corner table]]
    set voltages {}
    set currents {}
    for {set step 0} {$step <= 180} {incr step} {
        set vgs [expr {$step * 0.01}]
        if {$vgs < 0.3} {
            continue
        }
        lappend voltages $vgs
        lappend currents [nenmix::gmid::lookup nfet_01v8 $length [dict get $corner table] id_w -vds $vds -vsb $vsb -vgs $vgs]
    }
    list $voltages $currents
}

# I/W at V_GS on a curve, cubic through the four nearest points
proc nenmix::sizer::on_curve {curve vgs} {
    lassign $curve voltages currents
    set index [expr {int(floor(($vgs - [lindex $voltages 0]) / 0.01))}]
    set index [expr {max(1, min($index, [llength $voltages] - 3))}]
    set x [expr {($vgs - [lindex $voltages $index]) / 0.01}]
    lassign [lrange $currents [expr {$index - 1}] [expr {$index + 2}]] a b c d
    set a [expr {log($a)}]
    set b [expr {log($b)}]
    set c [expr {log($c)}]
    set d [expr {log($d)}]
    expr {exp($b + 0.5 * $x * ($c - $a + $x * (2.0 * $a - 5.0 * $b + 4.0 * $c - $d + $x * (3.0 * ($b - $c) + $d - $a))))}
}

# differential output current of the pair at a differential input, the tail fixed
proc nenmix::sizer::pair_current {curve width tail input} {
    set low 0.3
    set high 1.8
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set total [expr {$width * ([on_curve $curve [expr {$middle + $input / 2.0}]] + [on_curve $curve [expr {$middle - $input / 2.0}]])}]
        if {$total > $tail} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {$width * ([on_curve $curve [expr {$low + $input / 2.0}]] - [on_curve $curve [expr {$low - $input / 2.0}]])}
}

# peak differential input at the third-order intercept, from a least-squares odd fit up to
# 1/(gm/I_D), where the fifth-order term still describes the pair (about 2 n U_T in weak inversion)
proc nenmix::sizer::intercept {curve width tail span} {
    set sums [lrepeat 9 0.0]
    set rights [lrepeat 3 0.0]
    for {set step 1} {$step <= 12} {incr step} {
        set x [expr {$step * $span / 12.0}]
        set y [pair_current $curve $width $tail $x]
        set powers [list $x [expr {$x ** 3}] [expr {$x ** 5}]]
        for {set row 0} {$row < 3} {incr row} {
            lset rights $row [expr {[lindex $rights $row] + [lindex $powers $row] * $y}]
            for {set column 0} {$column < 3} {incr column} {
                set index [expr {3 * $row + $column}]
                lset sums $index [expr {[lindex $sums $index] + [lindex $powers $row] * [lindex $powers $column]}]
            }
        }
    }
    lassign [solve3 $sums $rights] a1 a3
    if {$a3 >= 0 || $a1 <= 0} {
        error "the pair's third-order term has the wrong sign (a1 $a1, a3 $a3)"
    }
    expr {sqrt(4.0 / 3.0 * abs($a1 / $a3))}
}

# Cramer's rule for three equations
proc nenmix::sizer::solve3 {m r} {
    set det [determinant $m]
    if {abs($det) < 1e-300} {
        error "singular fit"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set copy $m
        for {set row 0} {$row < 3} {incr row} {
            lset copy [expr {3 * $row + $column}] [lindex $r $row]
        }
        lappend result [expr {[determinant $copy] / $det}]
    }
    return $result
}

proc nenmix::sizer::determinant {m} {
    lassign $m a b c d e f g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# |gate / source EMF| of a coupling capacitor into a gate with its bias resistor, and |gate / pin|
proc nenmix::sizer::coupling {frequency capacitor load bias source} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set denominator [expr {1.0 + ($omega * $bias * $load) ** 2}]
    set load_re [expr {$bias / $denominator}]
    set load_im [expr {-$omega * $bias * $bias * $load / $denominator}]
    set series_im [expr {$load_im - 1.0 / ($omega * $capacitor)}]
    list [nenmix::equations::coupling_ratio -frequency $frequency -capacitor $capacitor -load $load -bias $bias -source $source] \
        [expr {hypot($load_re, $load_im) / hypot($load_re, $series_im)}]
}

# the reference's output and core currents at a corner, from the pnp tables and the passives
proc nenmix::sizer::reference {sizing corner passive} {
    variable loops
    set r [dict get $sizing reference]
    set unit [dict get $passive unit]
    set strip [strip_ohm $passive [dict get $sizing load length]]
    set r1 [expr {[dict get $r r1_units] * $unit}]
    set r2 [expr {[dict get $r r2_units] * $unit}]
    set r3 [expr {[dict get $r r3_strips] * $strip}]
    set ratio [dict get $r output ratio]

    # the loop does not see R3, so one solution serves every strip count
    set key [list [dict get $corner table] $r1 $r2]
    if {![info exists loops] || ![dict exists $loops $key]} {
        dict set loops $key [nenmix::reference::solve [dict get $corner table] $r1 $r2 1.0 1.0]
    }
    set solved [dict get $loops $key]
    dict set solved output [expr {$ratio * [dict get $solved ptat] / $r3}]
    dict set solved sense [expr {[dict get $solved ptat] / $r3}]
    return $solved
}

# the reference's own draw: three core copies, the amplifier's bias and tail, the converter's bias,
# half a copy in the cascode bias, the resistor branch and the start-up pull-up
proc nenmix::sizer::reference_supply {solved} {
    variable estimates
    expr {6.5 * [dict get $solved core] + [dict get $solved sense] + [dict get $solved output] + [dict get $estimates startup_a]}
}

# relative standard deviation of the reference current from offsets and copies (Pelgrom)
proc nenmix::sizer::reference_sigma {sizing solved} {
    variable estimates
    set r [dict get $sizing reference]
    set pair [dict get $r pair]
    set converter [dict get $r converter_pair]
    set area [expr {[dict get $pair width] * [dict get $pair length] * [dict get $pair fingers]}]
    set core [expr {sqrt(2.0) * [dict get $estimates avt_nfet] / sqrt($area)}]
    set area [expr {[dict get $converter width] * [dict get $converter length] * [dict get $converter fingers]}]
    set stage [expr {sqrt(2.0) * [dict get $estimates avt_pfet] / sqrt($area)}]
    expr {sqrt(($core / [dict get $solved delta_vbe]) ** 2 + ($stage / [dict get $solved ptat]) ** 2 \
        + 2.0 * [dict get $estimates mirror_sigma] ** 2)}
}

# the quad's source node at the LO peak, where one switch carries the whole pair current
proc nenmix::sizer::peak_node {corner sizing current gate if_node switch_source} {
    set length [dict get $sizing quad length]
    set range [node_range $corner $length $if_node]
    set low [expr {max($switch_source, [dict get $range low])}]
    set high [expr {min($gate - 0.15, [dict get $range high])}]
    set fingers [dict get $sizing quad fingers]
    set width [dict get $sizing unit_width]
    for {set step 0} {$step < 14} {incr step} {
        set node [expr {($low + $high) / 2.0}]
        set point [device $corner $length $fingers $width $current [expr {$if_node - $node}] $node]
        if {$node + [dict get $point vgs] > $gate} {
            set high $node
        } else {
            set low $node
        }
    }
    list $node $point
}

proc nenmix::sizer::dbm {volts source} {
    expr {10.0 * log10($volts * $volts / (8.0 * $source) / 1e-3)}
}

# every figure of one sizing at one corner; parasitics are the annotated wiring, or empty
proc nenmix::sizer::predict {sizing design name corner passive curve {parasitics {}}} {
    set op [operating_point $sizing $corner $passive]
    dict with op {}
    lassign [couplings $sizing $design $passive $rf $quad $parasitics] rf_ratio rf_pin lo_ratio lo_amplitude
    set conversion [conversion $sizing $design $corner $passive $op $lo_amplitude $parasitics]
    lassign [if_node $sizing $design $passive $op $conversion $parasitics] rout pole if_loss

    # gain from the pins and from the source EMF
    set core_gain [expr {[dict get $conversion transfer] * $rout * $if_loss}]
    set gain [expr {$core_gain * $rf_pin}]
    set emf_gain [expr {$core_gain * $rf_ratio}]
    set noise [noise $sizing $design $corner $op $rf_ratio $lo_amplitude $rout $emf_gain]

    # third-order intercept of the rf pair, referred to the available power of the source
    set gate_intercept [intercept_kept $name $curve [expr {[dict get $sizing rf_pair fingers] * $width * 1e-6}] $tail \
        [expr {1.0 / [dict get $rf gm_id]}]]
    set iip3 [dbm [expr {$gate_intercept / $rf_ratio}] [dict get $design source_ohm]]
    set headroom [headroom $sizing $design $corner $op $emf_gain $lo_amplitude $conversion]

    # supply, with the reference's three-sigma error on everything it biases
    set supply [expr {$tail + [reference_supply $solved] + [replica_supply $sizing $iref]}]
    set sigma [reference_sigma $sizing $solved]

    dict merge $noise $headroom [split_figures $conversion $op $rout $if_loss $rf_pin] \
        [dict create corner $name gain_db [nenmix::equations::decibels $gain] \
        emf_gain_db [nenmix::equations::decibels $emf_gain] \
        iip3_dbm $iip3 idd_ma [expr {1e3 * $supply}] idd_3sigma_ma [expr {1e3 * $supply * (1.0 + 3.0 * $sigma)}] \
        bw_mhz [expr {$pole / 1e6}] rf_coupling $rf_ratio lo_coupling $lo_ratio lo_amplitude $lo_amplitude \
        iref_ua [expr {1e6 * $iref}] tail_ma [expr {1e3 * $tail}] load_ohm $load rout $rout gm_id_rf [dict get $rf gm_id] \
        if_node $if_node tail_vds $tail_vds switch_source $switch_source sigma $sigma]
}

# The gain's chain, each part in dB against its ideal: the gate over the pin, commutation
# against 2/pi, the small-signal fraction against the large-signal one, the division by the rf
# pair's g_ds, its g_m over the period against the crossing's, the node's capacitance, the
# output resistance against the load, and the IF pole. They add up to the gain over
# 20 log(2/pi g_m R_L).
proc nenmix::sizer::split_figures {conversion op rout if_loss rf_pin} {
    variable pi
    set db [list apply {{ratio} {expr {20.0 * log10($ratio)}}}]
    dict with conversion {}
    set gm [dict get $op rf gm]
    dict create gate_db [{*}$db $rf_pin] commutation_db [{*}$db [expr {$commutation * $pi / 2.0}]] \
        small_signal_db [{*}$db [expr {$small / $commutation}]] resistive_db [{*}$db [expr {$resistive / $small}]] \
        gm_period_db [{*}$db [expr {$static / ($resistive * $gm)}]] node_db [{*}$db [expr {$transfer / $static}]] \
        rout_db [{*}$db [expr {$rout / [dict get $op load]}]] pole_db [{*}$db $if_loss] \
        gm_rf_ms [expr {1e3 * $gm}] node_low $node_low node_high $node_high
}

# bias from the reference, and the devices at the LO crossing with the tail's V_DS and the
# switch source from the replicas
proc nenmix::sizer::operating_point {sizing corner passive} {
    set width [dict get $sizing unit_width]
    set solved [reference $sizing $corner $passive]
    set iref [dict get $solved output]
    lassign [replica_nodes $sizing $passive $iref] tail_vds switch_source
    set tail [expr {$iref * [dict get $sizing tail fingers] / [dict get $sizing bias mirror_fingers]}]
    set load [expr {[strip_ohm $passive [dict get $sizing load length]] / [dict get $sizing load strips]}]
    set if_node [expr {[dict get $corner vdd] - $tail / 2.0 * $load}]
    set quad_group [list $corner [dict get $sizing quad length] [dict get $sizing quad fingers] $width [expr {$tail / 4.0}]]
    set rf_group [list $corner [dict get $sizing rf_pair length] [dict get $sizing rf_pair fingers] $width [expr {$tail / 2.0}]]

    # Each replica is diode-connected, so its V_GS at the same current differs from that of the
    # device it stands for, whose V_DS is another; the tail and the switch source move by the
    # difference, which is read from the tables with one pass of correction.
    set quad [device {*}$quad_group [expr {$if_node - $switch_source}] $switch_source]
    set replica [device {*}$quad_group [dict get $quad vgs] $switch_source]
    set switch_source [expr {$switch_source + [dict get $replica vgs] - [dict get $quad vgs]}]
    set quad_vds [expr {$if_node - $switch_source}]
    set quad [device {*}$quad_group $quad_vds $switch_source]
    set rf [device {*}$rf_group [expr {$switch_source - $tail_vds}] $tail_vds]
    set replica [device {*}$rf_group [dict get $rf vgs] $tail_vds]
    set tail_vds [expr {$tail_vds + [dict get $replica vgs] - [dict get $rf vgs]}]
    set rf [device {*}$rf_group [expr {$switch_source - $tail_vds}] $tail_vds]
    set tail_vdsat [tail_vdsat $passive [expr {1e6 * $tail / ([dict get $sizing tail fingers] * $width)}]]
    dict create width $width solved $solved iref $iref tail $tail load $load if_node $if_node quad_vds $quad_vds \
        quad $quad rf $rf tail_vds $tail_vds switch_source $switch_source tail_vdsat $tail_vdsat
}

# annotated wiring of a net at a finger count, as the load to ground (the partner counted twice,
# since it moves the other way) and the part across the net's coupling capacitor
proc nenmix::sizer::wiring {parasitics net fingers} {
    if {![dict size $parasitics]} {
        return {0.0 0.0}
    }
    set scaled [nenmix::annotate::scaled $parasitics $net $fingers]
    list [expr {[dict get $scaled c_vss] + 2.0 * [dict get $scaled c_partner]}] [dict get $scaled c_pin]
}

# coupling of the rf and lo pins, each side from half the differential source
proc nenmix::sizer::couplings {sizing design passive rf quad parasitics} {
    set source [dict get $design source_ohm]
    set top [dict get $sizing top]
    set frequency [expr {1e9 * [dict get $design rf_ghz]}]
    set bias_r [expr {[dict get $passive unit] * [dict get $top bias_resistor length] / [dict get $sizing reference unit_resistor length]}]
    lassign [wiring $parasitics rf_gate_p [dict get $sizing rf_pair fingers]] rf_wire rf_across
    lassign [wiring $parasitics lo_gate_p [dict get $sizing quad fingers]] lo_wire lo_across
    set rf_c [expr {[mim $passive [dict get $top rf_coupling]] + $rf_across}]
    set lo_c [expr {[mim $passive [dict get $top lo_coupling]] + $lo_across}]
    set rf_load [expr {[dict get $rf cgg] + $rf_wire}]
    set lo_load [expr {2.0 * [dict get $quad cgg] + $lo_wire}]
    lassign [coupling $frequency $rf_c $rf_load $bias_r [expr {$source / 2.0}]] rf_ratio rf_pin
    lassign [coupling [expr {1e9 * [dict get $design lo_ghz]}] $lo_c $lo_load $bias_r [expr {$source / 2.0}]] lo_ratio -
    lassign [nenmix::top::lo_source $design] lo_emf
    list $rf_ratio $rf_pin $lo_ratio [expr {$lo_emf * $lo_ratio}]
}

# a switch finger group at a bias, for the commutation
proc nenmix::sizer::switch_device {corner length fingers width vgs vds vsb} {
    set metres [expr {$fingers * $width * 1e-6}]
    set point [nenmix::gmid::point nfet_01v8 $length [dict get $corner table] -vgs $vgs -vds $vds -vsb $vsb]
    set id [expr {[dict get $point id_w] * $metres}]
    dict create id $id gm [expr {[dict get $point gm_id] * $id}] gmb [expr {[dict get $point gmb_id] * $id}] \
        gds [expr {[dict get $point gds_id] * $id}] cgs [expr {[dict get $point cgs_w] * $metres}] \
        vdsat [dict get $point vdsat]
}

# the rf pair's junction and overlap at the switch source, the switches' sources, and the wiring
proc nenmix::sizer::node_capacitance {sizing passive node parasitics} {
    set quad_fingers [dict get $sizing quad fingers]
    set rf_length [dict get $sizing rf_pair length]
    set rf_fingers [dict get $sizing rf_pair fingers]
    set junctions [expr {2.0 * $quad_fingers * [finger $passive [dict get $sizing quad length] capbs $node] \
        + $rf_fingers * ([finger $passive $rf_length capbd $node] + [finger $passive $rf_length cgdo $node])}]
    expr {$junctions + [lindex [wiring $parasitics xcore_switch_p $quad_fingers] 0]}
}

# Commutation and current division over one LO period at this corner's bias: first with the
# node following the LO and no capacitance, then with the node's capacitance in both the large
# signal and the rf
proc nenmix::sizer::conversion {sizing design corner passive op lo_amplitude parasitics} {
    variable pi
    variable trajectory_steps
    variable quick
    dict with op {}
    set current [expr {$tail / 2.0}]
    set quad_length [dict get $sizing quad length]
    if {$quad_length ni {0.15 0.3}} {
        error "the commutation reads the quad from the tables, which hold l 0.15 and 0.3 um, not $quad_length"
    }
    set rf_length [dict get $sizing rf_pair length]
    set rf_fingers [dict get $sizing rf_pair fingers]
    set drive [dict create \
        quad [list nenmix::sizer::switch_device $corner $quad_length [dict get $sizing quad fingers] $width] \
        rf [list nenmix::sizer::rf_device $corner $rf_length $rf_fingers $width $current $tail_vds] \
        current $current common [expr {$switch_source + [dict get $quad vgs]}] amplitude [expr {$lo_amplitude / 2.0}] \
        drain $if_node tail $tail_vds omega 0.0 capacitance 0.0 lo_hz [expr {1e9 * [dict get $design lo_ghz]}] \
        {*}[node_range $corner $quad_length $if_node]]
    set static [nenmix::gain::commutate $drive]
    if {$quick} {
        return [dict merge $static [dict create static [dict get $static transfer]]]
    }

    dict set drive capacitance [node_capacitance $sizing $passive $switch_source $parasitics]
    set omega [expr {2.0 * $pi * 1e9 * [dict get $design rf_ghz]}]
    set cgd [expr {$rf_fingers * [finger $passive $rf_length cgdo $switch_source]}]
    set states [nenmix::gain::trajectory $drive $trajectory_steps]
    lassign [nenmix::gain::signal $states $omega $cgd [expr {1.0 / ([dict get $drive lo_hz] * $trajectory_steps)}]] \
        transfer output
    set nodes [lmap state $states {dict get $state node}]
    dict merge $static [dict create static [dict get $static transfer] transfer $transfer output $output \
        node_low [tcl::mathfunc::min {*}$nodes] node_high [tcl::mathfunc::max {*}$nodes]] \
        [least_margins $states $if_node $tail_vds]
}

# the least V_DS - V_DS,sat of the rf pair and of the switches over the trajectory
proc nenmix::sizer::least_margins {states drain tail} {
    set rf Inf
    set quad Inf
    foreach state $states {
        set node [dict get $state node]
        set rf [expr {min($rf, $node - $tail - [dict get $state rf vdsat])}]
        foreach side {a b} {
            set point [dict get $state $side]
            set quad [expr {min($quad, $drain - $node - [dict get $point vdsat])}]
        }
    }
    dict create rf_least $rf quad_least $quad
}

# where the switches' source may be sought, so that every lookup stays on the table's grid
proc nenmix::sizer::node_range {corner length drain} {
    set table [nenmix::gmid::table nfet_01v8 $length [dict get $corner table]]
    set drains [dict get $table vds]
    set sources [dict get $table vsb]
    list low [expr {max([lindex $sources 0], $drain - [lindex $drains end])}] \
        high [expr {min([lindex $sources end], $drain - [lindex $drains 0])}]
}

proc nenmix::sizer::rf_device {corner length fingers width current vsb vds} {
    device $corner $length $fingers $width $current $vds $vsb
}

# the IF node's capacitance for the differential signal: the filter across the outputs counts
# twice, the switches' drains and overlaps, the external load and the wiring
proc nenmix::sizer::if_capacitance {sizing design passive node parasitics {filter 1}} {
    set length [dict get $sizing quad length]
    set fingers [dict get $sizing quad fingers]
    set drains [expr {2.0 * $fingers * ([finger $passive $length capbd $node] + [finger $passive $length cgdo $node])}]
    set mim [expr {$filter ? 2.0 * [mim $passive [dict get $sizing top if_filter]] : 0.0}]
    expr {$mim + 1e-12 * [dict get $design if_load_pf] + $drains + [lindex [wiring $parasitics IFP $fingers] 0]}
}

# output resistance from the load and the switches' conductance averaged over the period, the
# IF pole and its loss at the IF
proc nenmix::sizer::if_node {sizing design passive op conversion parasitics} {
    set load [dict get $op load]
    set rout [expr {1.0 / (1.0 / $load + [dict get $conversion output])}]
    set c_if [if_capacitance $sizing $design $passive [dict get $op if_node] $parasitics]
    set pole [nenmix::equations::if_pole -resistance $rout -capacitance $c_if]
    list $rout $pole [nenmix::equations::pole_loss -frequency [expr {1e6 * [dict get $design if_mhz]}] -pole $pole]
}

# equation 5 at the gates, its internal terms raised by the coupling loss, and the switch flicker
proc nenmix::sizer::noise {sizing design corner op rf_ratio lo_amplitude rout emf_gain} {
    variable pi
    variable boltzmann
    variable estimates
    dict with op {}
    set source [dict get $design source_ohm]
    set gate_resistance [expr {[dict get $estimates poly_sheet] * $width / (3.0 * [dict get $sizing rf_pair length] * [dict get $sizing rf_pair fingers])}]
    set quad_resistance [expr {[dict get $estimates poly_sheet] * $width / (3.0 * [dict get $sizing quad length] * [dict get $sizing quad fingers])}]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set gamma3 [expr {[dict get $rf sid_thermal] / (4.0 * $boltzmann * $kelvin * [dict get $rf gm])}]
    set gamma1 [expr {[dict get $quad sid_thermal] / (4.0 * $boltzmann * $kelvin * [dict get $quad gm])}]
    set c [expr {2.0 / $pi}]
    set full [nenmix::equations::noise_factor_ssb -alpha 1.0 -c $c -gamma3 $gamma3 -rg3 $gate_resistance \
        -gm3 [dict get $rf gm] -gamma1 $gamma1 -gm1 [dict get $quad gm] -gm2 [dict get $quad gm] -rg1 $quad_resistance \
        -rl $load -rs $source]
    set folded [expr {1.0 / ($c * $c)}]
    set ssb [expr {$folded + ($full - $folded) / ($rf_ratio * $rf_ratio)}]
    set gate_density [expr {2.0 * max(0.0, [dict get $quad sid_flicker]) / ([dict get $quad gm] ** 2)}]
    set flicker_current [nenmix::equations::switch_flicker -current [expr {$tail / 2.0}] -amplitude $lo_amplitude -density [expr {max($gate_density, 1e-40)}]]
    set flicker_out [expr {2.0 * $flicker_current * $rout * $rout}]
    set flicker_factor [expr {$flicker_out / (2.0 * $emf_gain * $emf_gain * 4.0 * $boltzmann * 290.0 * $source)}]
    set nf_plain [expr {10.0 * log10($ssb / 2.0 + $flicker_factor)}]
    dict create nf_dsb_db $nf_plain nf_guarded_db [expr {$nf_plain + 4.0 * [dict get $estimates estimator_sigma_db]}] \
        nf_no_flicker_db [expr {10.0 * log10($ssb / 2.0)}] flicker_share [expr {$flicker_factor / ($ssb / 2.0 + $flicker_factor)}]
}

# headroom with the LO at its crossing and at its peak, less the IF swing of the IIP3 test
proc nenmix::sizer::headroom {sizing design corner op emf_gain lo_amplitude conversion} {
    variable estimates
    dict with op {}
    set source [dict get $design source_ohm]
    set test_emf [expr {sqrt(8.0 * $source * 1e-3 * pow(10.0, [dict get $estimates iip3_test_dbm] / 10.0))}]
    set swing [expr {$emf_gain * $test_emf}]
    set lo_gate [expr {$switch_source + [dict get $quad vgs] + $lo_amplitude / 2.0}]
    lassign [peak_node $corner $sizing [expr {$tail / 2.0}] $lo_gate $if_node $switch_source] node peak

    # the LO held at its crossing and at its peak, as the operating-point tests hold it
    set static [dict create \
        tail [expr {$tail_vds - $tail_vdsat}] \
        rf [expr {$switch_source - $tail_vds - [dict get $rf vdsat]}] \
        quad_crossing [expr {$if_node - $switch_source - [dict get $quad vdsat]}] \
        quad_peak [expr {$if_node - $node - [dict get $peak vdsat]}]]

    # the LO running: the node's trajectory where the full model ran, else the static states
    if {[dict exists $conversion rf_least]} {
        set running [dict create rf [dict get $conversion rf_least] quad [dict get $conversion quad_least]]
    } else {
        set running [dict create rf [dict get $static rf] \
            quad [expr {min([dict get $static quad_crossing], [dict get $static quad_peak])}]]
    }
    set margins [dict create tail [dict get $static tail] rf [dict get $running rf] \
        quad [expr {[dict get $running quad] - $swing}]]
    lassign [lsort -real -stride 2 -index 1 $margins] device least
    dict create margin_mv [expr {1e3 * $least}] margin_device $device margins $margins static_margins $static \
        swing $swing lift [expr {$node - $switch_source}] rf_margin_mv [expr {1e3 * [dict get $running rf]}] \
        quad_margin_mv [expr {1e3 * [dict get $running quad]}] quad_swing_margin_mv [expr {1e3 * [dict get $margins quad]}] \
        swing_mv [expr {1e3 * $swing}]
}

# the copy of the reference current and the replica feeds of the top cell
proc nenmix::sizer::replica_supply {sizing iref} {
    set top [dict get $sizing top]
    set copy [expr {$iref * [dict get $top copy_fingers] / [dict get $sizing bias mirror_fingers]}]
    set feed [dict get $top replica_feed]
    expr {$copy * ([dict get $feed input] + [dict get $feed rf] + [dict get $feed lo]) / [dict get $feed input]}
}

# intercepts are kept by corner, width and the tail current to 1 %
proc nenmix::sizer::intercept_kept {name curve width tail span} {
    variable intercepts
    set rounded [expr {exp(round(log($tail) * 100.0) / 100.0)}]
    set key [list $name $width $rounded]
    if {![info exists intercepts] || ![dict exists $intercepts $key]} {
        dict set intercepts $key [intercept $curve $width $rounded $span]
    }
    dict get $intercepts $key
}

proc nenmix::sizer::forget {} {
    variable known
    variable intercepts
    variable loops
    set known {}
    set intercepts {}
    set loops {}
}

# the limits a sizing is held to at every corner, as {figure sense limit}
proc nenmix::sizer::limits {design} {
    variable estimates
    list \
        [list gain_db min [dict get $design target_gain_db]] \
        [list nf_guarded_db max [dict get $design target_nf_db]] \
        [list iip3_dbm min [dict get $design iip3_dbm]] \
        [list idd_3sigma_ma max [dict get $design supply_ma]] \
        [list bw_mhz min [dict get $design bandwidth_mhz]] \
        [list margin_mv min [dict get $design margin_mv]] \
        [list rf_coupling min [dict get $design coupling]] \
        [list lo_coupling min [dict get $design coupling]]
}

# the violations of one prediction, each {figure corner value limit shortfall}
proc nenmix::sizer::violations {prediction limits} {
    set found {}
    foreach limit $limits {
        lassign $limit figure sense bound
        set value [dict get $prediction $figure]
        set shortfall [expr {$sense eq "min" ? $bound - $value : $value - $bound}]
        if {$shortfall > 0} {
            lappend found [list $figure [dict get $prediction corner] $value $bound $shortfall]
        }
    }
    return $found
}

# the reference's resistor counts and the mirror ratio that come nearest the tail target at tt
proc nenmix::sizer::bias {sizing design passive corner} {
    set target [expr {1e-3 * [dict get $design tail_ma]}]
    set best {}

    # the smallest reference current of at least 40 uA that the strips can hit within 2 %
    foreach mirror {2 3 4 5 6 7 8 9 10 12} {
        if {$best ne "" && [lindex $best 0] < 0.02} {
            break
        }
        set iref [expr {$target * $mirror / [dict get $sizing tail fingers]}]
        if {$iref < 40e-6 || $iref > 80e-6 || (2 * [dict get $sizing rf_pair fingers] * $mirror) % [dict get $sizing tail fingers]} {
            continue
        }
        foreach r2 {8 9 10} {
            for {set r3 10} {$r3 <= 40} {incr r3} {
                dict set sizing reference r2_units $r2
                dict set sizing reference r3_strips $r3
                set solved [reference $sizing $corner $passive]
                set ptat [dict get $solved ptat]
                if {$ptat < 0.25 || $ptat > 0.34} {
                    continue
                }
                set error [expr {abs([dict get $solved output] / $iref - 1)}]
                if {$best eq "" || $error < [lindex $best 0]} {
                    set best [list $error $mirror $r2 $r3]
                }
            }
        }
    }
    if {$best eq ""} {
        error "no mirror ratio and reference resistors give $target A of tail at tt"
    }
    lassign $best - mirror r2 r3
    dict set sizing bias mirror_fingers $mirror
    dict set sizing reference r2_units $r2
    dict set sizing reference r3_strips $r3
    return $sizing
}

# The replica feeds, whose counts keep the replicas at the density of the devices they stand for,
# nearest 25 uA for the rf replica and 20 uA for the lo replica; then the strips under them for
# the tail and switch-source targets at tt.
proc nenmix::sizer::feeds {sizing design passive iref} {
    set top [dict get $sizing top]
    set copy [expr {$iref * [dict get $top copy_fingers] / [dict get $sizing bias mirror_fingers]}]
    set input [dict get $top replica_feed input]
    set tail [dict get $sizing tail fingers]
    set product [expr {$input * $tail}]
    foreach name {rf lo} share {2 4} fingers [list [dict get $sizing rf_pair fingers] [dict get $sizing quad fingers]] target {25e-6 20e-6} {
        set best {}
        for {set out 1} {$out <= 40} {incr out} {
            set numerator [expr {$share * [dict get $top copy_fingers] * $out * $fingers}]
            if {$numerator % $product} {
                continue
            }
            set error [expr {abs($copy * $out / $input - $target)}]
            if {$best eq "" || $error < [lindex $best 0]} {
                set best [list $error $out]
            }
        }
        if {$best eq ""} {
            error "no $name replica feed gives a whole replica with $fingers fingers against a $tail-finger tail"
        }
        dict set sizing top replica_feed $name [lindex $best 1]
    }
    set strip [strip_ohm $passive [dict get $sizing load length]]
    set rf_current [expr {$copy * [dict get $sizing top replica_feed rf] / $input}]
    set lo_current [expr {$copy * [dict get $sizing top replica_feed lo] / $input}]
    set tail_strips [expr {max(1, round([dict get $design tail_vds] / ($rf_current * $strip)))}]
    set switch_strips [expr {max(1, round([dict get $design switch_source] / ($lo_current * $strip)))}]
    dict set sizing top tail_strips $tail_strips
    dict set sizing top switch_strips $switch_strips
    dict set sizing headroom tail_vds [format %.3f [expr {$rf_current * $strip * $tail_strips}]]
    dict set sizing headroom switch_source [format %.3f [expr {$lo_current * $strip * $switch_strips}]]
    return $sizing
}

# the tail's V_DS and the switch source at a corner: the replica currents through their strips
proc nenmix::sizer::replica_nodes {sizing passive iref} {
    set top [dict get $sizing top]
    set copy [expr {$iref * [dict get $top copy_fingers] / [dict get $sizing bias mirror_fingers]}]
    set input [dict get $top replica_feed input]
    set strip [strip_ohm $passive [dict get $sizing load length]]
    list [expr {$copy * [dict get $top replica_feed rf] / $input * $strip * [dict get $top tail_strips]}] \
        [expr {$copy * [dict get $top replica_feed lo] / $input * $strip * [dict get $top switch_strips]}]
}

# Moving the switch source trades the rf pair's margin against the quad's, each about volt for
# volt, and the node scales from corner to corner with its replica's I R. The strip count that
# gives the best smallest margin over the corners is kept.
proc nenmix::sizer::balance {sizing predictions} {
    set strips [dict get $sizing top switch_strips]
    set best {}
    for {set count [expr {max(1, $strips - 4)}]} {$count <= $strips + 4} {incr count} {
        set least Inf
        foreach prediction $predictions {
            set shift [expr {[dict get $prediction switch_source] * ($count - $strips) / double($strips)}]
            set margins [dict get $prediction margins]
            set least [expr {min($least, [dict get $margins tail], [dict get $margins rf] + $shift,
                [dict get $margins quad] - $shift)}]
        }
        if {$best eq "" || $least > [lindex $best 0]} {
            set best [list $least $count]
        }
    }
    set count [lindex $best 1]
    dict set sizing headroom switch_source [format %.3f [expr {[dict get $sizing headroom switch_source] * $count / double($strips)}]]
    dict set sizing top switch_strips $count
    return $sizing
}

# the smallest MIM that passes the coupling limit at every corner
proc nenmix::sizer::coupling_size {design passives loads frequency limit} {
    set source [expr {[dict get $design source_ohm] / 2.0}]
    foreach size [mim_sizes] {
        set pass 1
        dict for {name passive} $passives {
            set capacitor [expr {[mim $passive $size] + [dict get $loads across_$name]}]
            lassign [coupling $frequency $capacitor [dict get $loads $name] [dict get $loads bias_$name] $source] ratio
            if {$ratio < $limit} {
                set pass 0
                break
            }
        }
        if {$pass} {
            return $size
        }
    }
    return [lindex [mim_sizes] end]
}

# one candidate: caps chosen for it, then every corner predicted
proc nenmix::sizer::candidate {sizing design data} {
    variable corners
    set passives [dict get $data passives]
    set tt [dict get $corners tt]

    # load length for the asked resistance at tt, and the reference for the tail target
    set load_ohm [dict get $sizing load ohm]
    set strip [expr {[dict get $sizing load strips] * $load_ohm}]
    set passive [dict get $passives tt]
    dict set sizing load length [format %.2f [expr {($strip - [dict get $passive strip_head]) / [dict get $passive strip_sheet]}]]
    dict unset sizing load ohm
    set sizing [bias $sizing $design $passive $tt]
    set sizing [feeds $sizing $design $passive [dict get [reference $sizing $tt $passive] output]]

    # gate loads at each corner, then the coupling capacitors
    set parasitics [dict get $data parasitics]
    lassign [wiring $parasitics rf_gate_p [dict get $sizing rf_pair fingers]] rf_wire rf_across
    lassign [wiring $parasitics lo_gate_p [dict get $sizing quad fingers]] lo_wire lo_across
    set loads {}
    set lo_loads {}
    dict for {name corner} $corners {
        set op [operating_point $sizing $corner [dict get $passives $name]]
        set bias_r [expr {[dict get $passives $name unit] * [dict get $sizing top bias_resistor length] / [dict get $sizing reference unit_resistor length]}]
        dict set loads $name [expr {[dict get $op rf cgg] + $rf_wire}]
        dict set lo_loads $name [expr {2.0 * [dict get $op quad cgg] + $lo_wire}]
        foreach group {loads lo_loads} across [list $rf_across $lo_across] {
            dict set $group bias_$name $bias_r
            dict set $group across_$name $across
        }
    }
    set limit [dict get $design coupling]
    dict set sizing top rf_coupling [coupling_size $design $passives $loads [expr {1e9 * [dict get $design rf_ghz]}] $limit]
    dict set sizing top lo_coupling [coupling_size $design $passives $lo_loads [expr {1e9 * [dict get $design lo_ghz]}] $limit]

    # predictions, first with no IF filter to find the largest that keeps the bandwidth
    dict set sizing top if_filter {width 5.0 length 5.0 units 1}
    try {
        passes $sizing $design $data
    } finally {
        set nenmix::sizer::quick 0
    }
}

# the strips balanced and the filter chosen on the static node, then every corner in full
proc nenmix::sizer::passes {sizing design data} {
    variable corners
    foreach pass {open balanced filtered} {
        set predictions {}
        set nenmix::sizer::quick [expr {$pass ne "filtered"}]
        dict for {name corner} $corners {
            lappend predictions [predict $sizing $design $name $corner [dict get $data passives $name] \
                [dict get $data curves $name] [dict get $data parasitics]]
        }
        switch $pass {
            open {
                set sizing [balance $sizing $predictions]
            }
            balanced {
                dict set sizing top if_filter [filter_choice $sizing $design $data $predictions]
            }
        }
    }
    list $sizing $predictions
}

# the largest filter whose twice takes what the bandwidth leaves of the node's capacitance at every corner
proc nenmix::sizer::filter_choice {sizing design data predictions} {
    set chosen {}
    foreach prediction $predictions {
        set passive [dict get $data passives [dict get $prediction corner]]
        set fixed [if_capacitance $sizing $design $passive [dict get $prediction if_node] [dict get $data parasitics] 0]
        set wanted [expr {(1.0 / (2.0 * acos(-1) * 1e6 * [dict get $design bandwidth_mhz] * [dict get $prediction rout])) - $fixed}]
        set fits [lindex [mim_sizes] 0]
        foreach size [mim_sizes] {
            if {2.0 * [mim $passive $size] > $wanted} {
                break
            }
            set fits $size
        }
        if {$chosen eq "" || [mim $passive $fits] < [mim $passive $chosen]} {
            set chosen $fits
        }
    }
    return $chosen
}

# the fewest tail fingers that keep twice the margin at every corner, the tail current following
# the first cut's reference from corner to corner; the guard covers the tail's drain sitting
# below its target, which make optest shows (about 30 mV at tt)
proc nenmix::sizer::tail_choice {design base data} {
    variable corners
    variable choices
    set tt [reference $base [dict get $corners tt] [dict get $data passives tt]]
    set guard [expr {2e-3 * [dict get $design margin_mv]}]
    foreach fingers [dict get $choices tail_fingers] {
        set pass 1
        dict for {name corner} $corners {
            set passive [dict get $data passives $name]
            set solved [reference $base $corner $passive]
            set tail [expr {1e-3 * [dict get $design tail_ma] * [dict get $solved output] / [dict get $tt output]}]
            set vdsat [tail_vdsat $passive [expr {1e6 * $tail / ($fingers * [dict get $base unit_width])}]]
            if {[dict get $base headroom tail_vds] - $vdsat < $guard} {
                set pass 0
                break
            }
        }
        if {$pass} {
            return $fingers
        }
    }
    error "no tail of [join [dict get $choices tail_fingers] {, }] fingers keeps [expr {1e3 * $guard}] mV of margin at every corner"
}

# every candidate of the search; the one with the lowest guarded NF at its worst corner among
# those that hold every limit, or an error naming the binding limit and corner of the nearest
proc nenmix::sizer::search {design base data {narrower {}}} {
    variable choices
    set choices_kept $choices
    set choices [dict merge $choices $narrower]
    try {
        search_choices $design $base $data
    } finally {
        set choices $choices_kept
    }
}

proc nenmix::sizer::search_choices {design base data} {
    set limits [limits $design]
    dict set base tail fingers [tail_choice $design $base $data]
    set nearest {}
    set failures {}
    set passing {}
    set candidates [candidates $design $base]
    set start [clock milliseconds]
    set count 0
    foreach sizing $candidates {
        nenmix::progress::tick [format "size: candidate %d of %d after %s s, %d holding every limit so far" \
            [incr count] [llength $candidates] [nenmix::progress::seconds $start] [llength $passing]]
        if {[catch {candidate $sizing $design $data} result]} {
            lappend failures $result
            continue
        }
        lassign $result sized predictions
        set found {}
        foreach prediction $predictions {
            lappend found {*}[violations $prediction $limits]
        }
        if {[llength $found]} {
            set nearest [closer $nearest $found $sized]
            continue
        }
        set worst [tcl::mathfunc::max {*}[lmap prediction $predictions {dict get $prediction nf_guarded_db}]]
        lappend passing [list $worst $sized $predictions]
    }
    nenmix::progress::say [format "size: %d candidates in %s s, %d holding every limit" \
        [llength $candidates] [nenmix::progress::seconds $start] [llength $passing]]
    fitting $design $passing $nearest $failures
}

# every choice of rf pair, quad and load whose quad area is inside the design's range
proc nenmix::sizer::candidates {design base} {
    variable choices
    set candidates {}
    foreach rf [dict get $choices rf_fingers] {
        foreach quad_length [dict get $choices quad_length] {
            foreach quad [dict get $choices quad_fingers] {
                set area [expr {$quad * [dict get $base unit_width] * $quad_length}]
                if {$area < [dict get $design quad_area_min] || $area > [dict get $design quad_area_max]} {
                    continue
                }
                foreach load [dict get $choices load_ohm] {
                    set sizing $base
                    dict set sizing rf_pair fingers $rf
                    dict set sizing quad length $quad_length
                    dict set sizing quad fingers $quad
                    dict set sizing load ohm $load
                    lappend candidates $sizing
                }
            }
        }
    }
    return $candidates
}

# the layout is drawn for the best first, until one fits the area; when
# none does, the area is what binds
proc nenmix::sizer::fitting {design passing nearest failures} {
    set best {}
    set crowded {}
    foreach candidate [lsort -real -index 0 $passing] {
        lassign $candidate worst sized predictions
        if {[catch {area $sized} drawn]} {
            lappend failures $drawn
            continue
        }
        set found [area_violations $drawn [dict get $design area_um2]]
        if {[llength $found]} {
            set crowded [closer $crowded $found $sized]
            continue
        }
        set best $candidate
        break
    }
    if {$best eq "" && $crowded ne ""} {
        set nearest $crowded
    }
    if {$best eq ""} {
        if {$nearest eq ""} {
            error "no candidate could be sized: [lindex $failures 0]"
        }
        lassign [lindex $nearest 1] figure corner value bound
        error "no sizing holds every limit: the nearest misses $figure at $corner ([format %.4g $value] against [format %.4g $bound])"
    }
    lrange $best 1 2
}

# the top cell's footprint in um2, from its layout generator
proc nenmix::sizer::area {sizing} {
    set drawn [nenmix::top_layout::core $sizing]
    expr {[dict get $drawn width] * [dict get $drawn height]}
}

proc nenmix::sizer::area_violations {area bound} {
    if {$area > $bound} {
        return [list [list area_um2 layout $area $bound [expr {$area - $bound}]]]
    }
    return {}
}

# keeps the candidate whose summed shortfall, each in its figure's own unit, is least
proc nenmix::sizer::closer {nearest found sizing} {
    set total 0.0
    set worst {}
    foreach violation $found {
        lassign $violation figure corner value bound shortfall
        set scale [expr {[string match *coupling $figure] ? 0.01 : ([string match idd* $figure] ? 0.1 : ($figure eq "margin_mv" ? 10.0 : ($figure eq "bw_mhz" ? 5.0 : ($figure eq "area_um2" ? 1000.0 : 1.0))))}]
        set total [expr {$total + $shortfall / $scale}]
        if {$worst eq "" || $shortfall / $scale > [lindex $worst 5]} {
            set worst [list $figure $corner $value $bound $shortfall [expr {$shortfall / $scale}]]
        }
    }
    if {$nearest eq "" || $total < [lindex $nearest 0]} {
        return [list $total $worst $sizing]
    }
    return $nearest
}

# the design file: a dict of the targets and conditions, every entry but the base sizing a number
proc nenmix::sizer::design {path} {
    set text [nenmix::spice::slurp $path]
    if {$text eq ""} {
        error "design file $path is missing or empty"
    }
    if {[catch {dict size $text}]} {
        error "design file $path is not a Tcl dict"
    }
    foreach name {sizing rf_ghz lo_ghz if_mhz lo_dbm source_ohm if_load_pf tail_ma target_gain_db target_nf_db
            iip3_dbm supply_ma bandwidth_mhz margin_mv coupling quad_area_min quad_area_max tail_vds switch_source area_um2} {
        if {![dict exists $text $name]} {
            error "design file $path: $name is missing"
        }
        if {$name ne "sizing" && ![string is double -strict [dict get $text $name]]} {
            error "design file $path: $name must be a number, not '[dict get $text $name]'"
        }
    }
    if {[dict exists $text hold] && ![file readable [dict get $text hold]]} {
        error "design file $path: the held sizing [dict get $text hold] is missing"
    }
    return $text
}

# the passives of every corner from one short run each, and the rf pair's curves
proc nenmix::sizer::data {base folder jobs} {
    variable corners
    set work {}
    dict for {name corner} $corners {
        set run [file join $folder $name]
        file mkdir $run
        nenmix::gmid::write [file join $run passives.sp] [passive_deck $corner $base]
        lappend work $run passives.sp
    }
    set results [nenmix::spice::simulate_many $work $jobs "size, passive corners"]
    set data [dict create parasitics {}]
    set vds [expr {[dict get $base headroom switch_source] - [dict get $base headroom tail_vds]}]
    dict for {name corner} $corners {
        set result [dict get $results [file join $folder $name]]
        if {[dict exists $result error]} {
            error "passives at $name: [dict get $result error]"
        }
        dict set data passives $name [passives [nenmix::spice::parse [dict get $result output]]]
        dict set data curves $name [curve $corner [dict get $base rf_pair length] $vds [dict get $base headroom tail_vds]]
    }
    return $data
}

namespace eval nenmix::sizer {
    variable prediction_columns {corner gain_db nf_dsb_db nf_guarded_db nf_no_flicker_db flicker_share iip3_dbm idd_ma
        idd_3sigma_ma bw_mhz rf_coupling lo_coupling lo_amplitude margin_mv margin_device iref_ua tail_ma load_ohm gm_id_rf}
    variable headroom_columns {corner margin_mv margin_device rf_margin_mv quad_margin_mv quad_swing_margin_mv swing_mv}
    variable split_columns {corner gain_db gm_rf_ms load_ohm rout gate_db commutation_db small_signal_db resistive_db
        node_db gm_period_db rout_db pole_db}
}

# the predictions as rows of text, a header first
proc nenmix::sizer::prediction_rows {predictions {columns {}}} {
    variable prediction_columns
    variable split_columns
    variable headroom_columns
    if {![llength $columns]} {
        set columns [concat $prediction_columns [lrange $split_columns 2 end] [lrange $headroom_columns 3 end]]
    }
    set rows [list $columns]
    foreach prediction $predictions {
        lappend rows [lmap column $columns {
            set value [dict get $prediction $column]
            expr {[string is double -strict $value] ? [format %.4g $value] : $value}
        }]
    }
    return $rows
}

proc nenmix::sizer::prediction_table {predictions command wiring} {
    set lines [list "# prediction of every figure at every corner $wiring, written by $command" \
        "# nf_guarded_db is nf_dsb_db plus four estimator sigmas; idd_3sigma_ma adds the reference's three-sigma error" \
        "# gate_db to pole_db split the gain, each part in dB against its ideal, as doc/sizing.rst gives them"]
    foreach row [prediction_rows $predictions] {
        lappend lines [join $row \t]
    }
    return "[join $lines \n]\n"
}

# the same rows in columns padded to their widest entry, numbers to the right
proc nenmix::sizer::aligned {predictions columns} {
    set rows [prediction_rows $predictions $columns]
    set widths [lmap column [lindex $rows 0] {string length $column}]
    foreach row $rows {
        set widths [lmap width $widths value $row {expr {max($width, [string length $value])}}]
    }
    set lines {}
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths value $row {
            format [expr {[string is double -strict $value] ? "%*s" : "%-*s"}] $width $value
        }] "  "]]
    }
    return [join $lines \n]
}

proc nenmix::command::size {args} {
    set command [concat nenmix size $args]
    set design_path [option args -design design/mixer.tcl]
    set output [option args -o build/mixer.sizing.tcl]
    set prediction [option args -prediction build/mixer.prediction.tsv]
    set plain [option args -plain build/mixer.prediction.schematic.tsv]
    set parasitics_path [option args -parasitics design/mixer.parasitics.tsv]
    set tables [option args -tables $nenmix::gmid::folder]
    set runs [option args -runs build/sizer]
    done $args

    set start [clock milliseconds]
    set design [nenmix::sizer::design $design_path]
    set base [nenmix::sizing::read [dict get $design sizing]]
    nenmix::gmid::folder $tables
    nenmix::sizer::forget
    set data [nenmix::sizer::data $base $runs 1]
    dict set data parasitics [nenmix::annotate::read $parasitics_path]
    if {[dict exists $design hold]} {
        set sizing [nenmix::sizing::read [dict get $design hold]]
        set predictions [nenmix::sizer::predict_all $sizing $design $data]
        puts "the sizing [dict get $design hold] is held, so it is predicted and not searched"
    } else {
        lassign [nenmix::sizer::search $design $base $data] sizing predictions
    }
    nenmix::sizing::check $sizing $output
    file mkdir [file dirname $output]
    nenmix::gmid::write $output "[join [lmap {key value} $sizing {list $key $value}] \n]\n"
    nenmix::gmid::write $prediction [nenmix::sizer::prediction_table $predictions $command \
        "with the wiring of $parasitics_path"]
    dict set data parasitics {}
    nenmix::gmid::write $plain [nenmix::sizer::prediction_table [nenmix::sizer::predict_all $sizing $design $data] \
        $command "without wiring, for the schematic"]
    puts "prediction of every figure at every corner with the annotated wiring, also in $prediction"
    puts [nenmix::sizer::aligned $predictions $nenmix::sizer::prediction_columns]
    puts "\nthe gain's chain, each part in dB against its ideal (doc/sizing.rst)"
    puts [nenmix::sizer::aligned $predictions $nenmix::sizer::split_columns]
    puts "\nleast V_DS - V_DS,sat in mV, with the LO alone and with the IF swing of the IIP3 test"
    puts [nenmix::sizer::aligned $predictions $nenmix::sizer::headroom_columns]
    puts "the same without wiring, for the schematic, in $plain"
    foreach violation [nenmix::sizer::held_violations $design $predictions] {
        puts $violation
    }
    puts [format "sized in %.1f s wall on one core" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc nenmix::sizer::predict_all {sizing design data} {
    variable corners
    set predictions {}
    dict for {name corner} $corners {
        lappend predictions [predict $sizing $design $name $corner [dict get $data passives $name] \
            [dict get $data curves $name] [dict get $data parasitics]]
    }
    return $predictions
}

# a held sizing is predicted whatever it misses; each miss is printed
proc nenmix::sizer::held_violations {design predictions} {
    if {![dict exists $design hold]} {
        return {}
    }
    set lines {}
    foreach prediction $predictions {
        foreach violation [violations $prediction [limits $design]] {
            lassign $violation figure corner value bound
            lappend lines [format "held sizing misses %s at %s: %.4g against %.4g" $figure $corner $value $bound]
        }
    }
    return $lines
}
