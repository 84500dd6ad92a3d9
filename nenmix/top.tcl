namespace eval nenmix::top {
    variable ports {VDD VSS RFP RFN LOP LON IFP IFN}
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
    variable mim sky130_fd_pr__cap_mim_m3_1

    # Magic's generator draws a cap_mim_m3_1 of at most 30 um a side
    variable mim_side 30.0

    variable deck benches/top_op.sp
    variable devices {rf_p rf_n sw_1 sw_2 sw_3 sw_4 tail}
    variable bias_devices {mirror mirror_cascode copy rf_replica lo_replica feed_input feed_rf feed_lo}
    variable states {cross lop_high lon_high}
}

# numerator over denominator, refused unless whole
proc nenmix::top::whole {what rule numerator denominator} {
    if {$numerator % $denominator != 0} {
        error "top: $what needs $rule = [format %.4g [expr {double($numerator) / $denominator}]] fingers, which is not a whole number"
    }
    expr {$numerator / $denominator}
}

# the bias devices run at the current density of the core device they stand for: the mirror
# cascode and the rf replica at the rf pair's, the lo replica at one quad device's at the crossing
proc nenmix::top::counts {sizing} {
    nenmix::sizing::check $sizing
    set tail [dict get $sizing tail fingers]
    set mirror [dict get $sizing bias mirror_fingers]
    set rf [dict get $sizing rf_pair fingers]
    set quad [dict get $sizing quad fingers]
    set copy [dict get $sizing top copy_fingers]
    set replica [dict get $sizing top replica_feed]
    set input [dict get $replica input]
    set rf_out [dict get $replica rf]
    set lo_out [dict get $replica lo]
    if {![string is integer -strict $mirror] || $mirror < 1} {
        error "top: bias mirror_fingers must be a whole number of at least 1, not '$mirror'"
    }

    dict create \
        mirror_cascode [whole "the mirror cascode" \
            "rf_pair fingers x 2 x mirror_fingers / tail fingers = $rf x 2 x $mirror / $tail" \
            [expr {2 * $rf * $mirror}] $tail] \
        rf_replica [whole "the rf replica" \
            "copy_fingers x replica_feed rf / input x 2 x rf_pair fingers / tail fingers = $copy x $rf_out / $input x 2 x $rf / $tail" \
            [expr {2 * $copy * $rf_out * $rf}] [expr {$input * $tail}]] \
        lo_replica [whole "the lo replica" \
            "copy_fingers x replica_feed lo / input x 4 x quad fingers / tail fingers = $copy x $lo_out / $input x 4 x $quad / $tail" \
            [expr {4 * $copy * $lo_out * $quad}] [expr {$input * $tail}]]
}

proc nenmix::top::mim {name plate other size} {
    variable mim
    variable mim_side
    foreach key {width length} {
        if {[dict get $size $key] > $mim_side} {
            error "top: $name has a side of [dict get $size $key] um, more than the $mim_side um of one cap_mim_m3_1; split it into units"
        }
    }
    set units [expr {[dict exists $size units] ? [dict get $size units] : 1}]
    set line "x$name $plate $other $mim w=[dict get $size width] l=[dict get $size length]"
    if {$units > 1} {
        append line " m=$units"
    }
    return $line
}

proc nenmix::top::netlist {sizing {source {}}} {
    variable ports
    variable nfet
    variable pfet
    set counts [counts $sizing]
    set top [dict get $sizing top]
    set width [dict get $sizing unit_width]
    set rf [dict create width $width length [dict get $sizing rf_pair length]]
    set quad [dict create width $width length [dict get $sizing quad length]]
    set tail [dict create width $width length [dict get $sizing tail length]]
    set replica [dict get $top replica_feed]
    set strip [dict get $sizing load model]
    set strip_length [dict get $sizing load length]
    set resistor [dict get $top bias_resistor]
    set junctions [nenmix::reference_layout::junctions [nenmix::top_layout::plan $sizing]]

    set lines [list "* mixer, written by nenmix netlist[expr {$source eq {} ? {} : " from $source"}]"]
    lappend lines ".subckt mixer [join $ports { }]"
    lappend lines "xreference VDD VSS bias ptat_reference"
    lappend lines "xcore VDD VSS rf_gate_p rf_gate_n lo_gate_p lo_gate_n IFP IFN bias mixer_core"

    # tail mirror input; the cascode's gate on the rf common mode puts the mirror's drain where the
    # rf pair puts the tail's
    lappend lines [nenmix::reference::mos $junctions mirror_cascode $nfet bias rf_common mirror_drain VSS $rf \
        [dict get $counts mirror_cascode]]
    lappend lines [nenmix::reference::mos $junctions mirror $nfet mirror_drain bias VSS VSS $tail \
        [dict get $sizing bias mirror_fingers]]

    # copy of the reference current for the replicas. The copy has no cascode, because one on the rf
    # common mode would let the replicas rest with no current.
    lappend lines [nenmix::reference::mos $junctions copy $nfet feed_gate bias VSS VSS $tail \
        [dict get $top copy_fingers]]
    lappend lines [nenmix::reference::mos $junctions feed_input $pfet feed_gate feed_gate VDD VDD $replica \
        [dict get $replica input]]
    lappend lines [nenmix::reference::mos $junctions feed_rf $pfet rf_common feed_gate VDD VDD $replica \
        [dict get $replica rf]]
    lappend lines [nenmix::reference::mos $junctions feed_lo $pfet lo_common feed_gate VDD VDD $replica \
        [dict get $replica lo]]

    # rf common mode: the rf pair's V_GS over the tail's V_DS. The strips are the load's, so the tail's
    # V_DS and the switch source follow the reference like I R_L.
    lappend lines [nenmix::reference::mos $junctions rf_replica $nfet rf_common rf_common rf_replica_source VSS \
        $rf [dict get $counts rf_replica]]
    lappend lines {*}[nenmix::reference::chain tail_strip $strip $strip_length [dict get $top tail_strips] \
        rf_replica_source VSS]

    # lo common mode: one quad device's V_GS over the switch source
    lappend lines [nenmix::reference::mos $junctions lo_replica $nfet lo_common lo_common lo_replica_source VSS \
        $quad [dict get $counts lo_replica]]
    lappend lines {*}[nenmix::reference::chain switch_strip $strip $strip_length [dict get $top switch_strips] \
        lo_replica_source VSS]

    # gate bias
    foreach side {p n} {
        foreach port {rf lo} {
            lappend lines "xbias_${port}_$side ${port}_common ${port}_gate_$side VSS [dict get $resistor model] l=[dict get $resistor length]"
        }
    }

    # coupling; the top plate sits on the gate, which keeps the bottom plate's stray capacitance
    # on the driven pin
    foreach side {p n} pin {P N} {
        lappend lines [mim coupling_rf_$side rf_gate_$side RF$pin [dict get $top rf_coupling]]
        lappend lines [mim coupling_lo_$side lo_gate_$side LO$pin [dict get $top lo_coupling]]
    }

    # if filter across the outputs, where the differential signal sees twice its capacitance
    lappend lines [mim filter IFP IFN [dict get $top if_filter]]
    lappend lines ".ends mixer"
    return "[join $lines \n]\n"
}

proc nenmix::top::write {sizing path {source {}}} {
    nenmix::gmid::write $path [netlist $sizing $source]
}

# the three netlists; mixer.spice holds the top cell alone, its subcircuits come from the other two
proc nenmix::top::write_all {sizing folder {source {}}} {
    nenmix::netlist::write $sizing [file join $folder mixer_core.spice] $source
    nenmix::reference::write $sizing [file join $folder ptat_reference.spice] $source
    write $sizing [file join $folder mixer.spice] $source
}

# the lo source of the design: peak differential EMF of lo_dbm available from source_ohm, and
# the resistance of each side
proc nenmix::top::lo_source {design} {
    set ohm [dict get $design source_ohm]
    set emf [expr {sqrt(8.0 * $ohm * 1e-3 * pow(10.0, [dict get $design lo_dbm] / 10.0))}]
    list $emf [expr {$ohm / 2.0}]
}

# a deck at one operating-point case: models, corner, parameters and the three netlists
proc nenmix::top::header {title name sizing netlists} {
    set corner [dict get $nenmix::optest::cases $name]
    set split [expr {[dict exists $corner split] ? [dict get $corner split] : {}}]
    set lines [list "* $title at $name"]
    lappend lines {*}[nenmix::spice::models [dict get $corner process] [dict get $corner passives] $split]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    lappend lines {*}[nenmix::spice::parameters $sizing]
    foreach path $netlists {
        lappend lines ".include \"[file normalize $path]\""
    }
    return $lines
}

proc nenmix::top::op_deck {name sizing netlists lo_gate} {
    variable deck
    set lines [header top_op $name $sizing $netlists]
    lappend lines ".param lo_gate_amplitude=$lo_gate"
    lappend lines ".include \"[file normalize [file join $nenmix::home $deck]]\"" .end
    return "[join $lines \n]\n"
}

# ac run of the coupling network with the gate load of the core at the lo crossing: each side
# driven in turn from the design's differential source through an ideal balun, the other silent
proc nenmix::top::coupling_deck {sizing design name netlists {rf_hz 2.4e9} {lo_hz 2.39e9}} {
    lassign [lo_source $design] - side
    set lines [header coupling $name $sizing $netlists]
    lappend lines "vvdd VDD 0 dc {vdd}" "xdut VDD 0 RFP RFN LOP LON IFP IFN mixer"
    lappend lines "cifp IFP 0 0.5p" "cifn IFN 0 0.5p"
    foreach port {rf lo} pins {{RFP RFN} {LOP LON}} {
        lassign $pins positive negative
        lappend lines "v${port}_emf ${port}_emf 0 dc 0 ac 0"
        lappend lines "e${port}_p ${port}_emf_p 0 ${port}_emf 0 0.5" "e${port}_n ${port}_emf_n 0 ${port}_emf 0 -0.5"
        lappend lines "r${port}_p ${port}_emf_p $positive $side" "r${port}_n ${port}_emf_n $negative $side"
    }
    lappend lines .control "set num_threads=1" op
    foreach port {rf lo} frequency [list $rf_hz $lo_hz] pins {{RFP RFN} {LOP LON}} {
        lassign $pins positive negative
        lappend lines "alter v${port}_emf acmag = 1" "ac lin 1 $frequency $frequency"
        lappend lines "let ${port}_coupling = mag(v(xdut.${port}_gate_p) - v(xdut.${port}_gate_n))"
        lappend lines "let ${port}_pin = mag(v($positive) - v($negative))"
        lappend lines "print ${port}_coupling ${port}_pin" "alter v${port}_emf acmag = 0"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# ac run of the if outputs with the lo held high, so that one switch of each pair carries its
# side's current: a differential current into IFP and IFN, and the frequency where the
# differential impedance has fallen 3 dB from its value at 1 MHz
proc nenmix::top::bandwidth_deck {sizing name netlists lo_gate side} {
    set lines [header bandwidth $name $sizing $netlists]
    lappend lines "vvdd VDD 0 dc {vdd}" "xdut VDD 0 RFP RFN LOP LON IFP IFN mixer"
    foreach pin {RFP RFN LOP LON} {
        lappend lines "r[string tolower $pin] $pin 0 $side"
    }
    lappend lines "cifp IFP 0 0.5p" "cifn IFN 0 0.5p"
    lappend lines "vlop xdut.lo_gate_p xdut.lo_common dc [expr {$lo_gate / 2.0}]" \
        "vlon xdut.lo_gate_n xdut.lo_common dc [expr {-$lo_gate / 2.0}]"
    lappend lines "iif IFN IFP dc 0 ac 1"
    lappend lines .control "set num_threads=1" op "ac dec 100 1meg 1g"
    lappend lines "let if_impedance = mag(v(IFP) - v(IFN))" "let if_ohm = if_impedance\[0\]" \
        "let if_ratio = if_impedance / if_ohm" "meas ac if_bandwidth when if_ratio = 0.70710678 fall = 1" \
        "print if_ohm"
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# the worst core margin over every state, the worst of the bias devices, the tail against the
# reference through the mirror ratio, and the stack at the crossing
proc nenmix::top::judge {text limit tolerance} {
    variable devices
    variable bias_devices
    variable states
    set values [nenmix::spice::parse $text]
    if {[dict size $values] == 0} {
        error "the output holds no results"
    }
    set result {}
    foreach {key group} [list worst $devices bias $bias_devices] {
        foreach state $states {
            foreach device $group {
                set margin [nenmix::spice::value $values margin_${device}_$state]
                if {![dict exists $result $key] || $margin < [dict get $result $key margin]} {
                    dict set result $key [dict create device $device state $state margin $margin]
                }
            }
        }
    }
    foreach name {iref_ua itail_ma copied_ma irf_replica_ua ilo_replica_ua idd_ma v_rf v_lo v_switch_p v_switch_n
            v_tail v_mirror_drain v_bias v_ifp} {
        dict set result $name [nenmix::spice::value $values ${name}_cross]
    }
    set error [expr {[dict get $result itail_ma] / [dict get $result copied_ma] - 1}]
    dict set result ratio_error $error
    dict set result pass [expr {[dict get $result worst margin] >= $limit && abs($error) <= $tolerance}]
    return $result
}

# design review DR-6: at least 0.92 of the source EMF at the RF and LO gates
proc nenmix::top::couples {result {limit 0.92}} {
    expr {[dict get $result rf_coupling] >= $limit && [dict get $result lo_coupling] >= $limit}
}

proc nenmix::top::coupling {text} {
    set values [nenmix::spice::parse $text]
    set result {}
    foreach name {rf_coupling rf_pin lo_coupling lo_pin} {
        dict set result $name [nenmix::spice::value $values $name]
    }
    return $result
}

# the if pole in MHz and the differential resistance of the outputs at 1 MHz
proc nenmix::top::bandwidth {text} {
    set values [nenmix::spice::parse $text]
    dict create bw_mhz [expr {1e-6 * [nenmix::spice::value $values if_bandwidth]}] \
        if_ohm [nenmix::spice::value $values if_ohm]
}

# the lo amplitude at the gates of the built top cell at each case, the design's source times the
# coupling of an ac run at the crossing (differential peak); a dict by case of the coupling
# results with lo_gate and cpu, or of the error
proc nenmix::top::gate_amplitudes {sizing design netlists folder names jobs} {
    lassign [lo_source $design] emf
    set work {}
    foreach name $names {
        if {![dict exists $nenmix::optest::cases $name]} {
            error "no case $name; the cases are [join [dict keys $nenmix::optest::cases] {, }]"
        }
        set place [file join $folder $name coupling]
        file mkdir $place
        nenmix::gmid::write [file join $place coupling.sp] [coupling_deck $sizing $design $name $netlists]
        lappend work $place coupling.sp
    }
    set outputs [nenmix::spice::simulate_many $work $jobs "lo drive"]
    set results {}
    foreach name $names {
        set output [dict get $outputs [file join $folder $name coupling]]
        if {[dict exists $output error]} {
            dict set results $name [dict create error [dict get $output error]]
        } elseif {[catch {coupling [dict get $output output]} result]} {
            dict set results $name [dict create error $result]
        } else {
            dict set result lo_gate [expr {$emf * [dict get $result lo_coupling]}]
            dict set result cpu [dict get $output cpu]
            dict set results $name $result
        }
    }
    return $results
}

# the coupling runs first, then the op and bandwidth decks with the lo held at the gate amplitude
# that the coupling gives; every run on one thread and as many at once as jobs; a dict by case
# of the op, coupling and bandwidth results, or of the error
proc nenmix::top::run {sizing design netlists folder names jobs {limit 0.05} {tolerance 0.03}} {
    lassign [lo_source $design] - side
    set drives [gate_amplitudes $sizing $design $netlists $folder $names $jobs]
    set work {}
    dict for {name drive} $drives {
        if {[dict exists $drive error]} {
            continue
        }
        set place [file join $folder $name]
        set lo_gate [dict get $drive lo_gate]
        foreach kind {op bandwidth} {
            switch $kind {
                op {set deck [op_deck $name $sizing $netlists $lo_gate]}
                bandwidth {set deck [bandwidth_deck $sizing $name $netlists $lo_gate $side]}
            }
            file mkdir [file join $place $kind]
            nenmix::gmid::write [file join $place $kind $kind.sp] $deck
            lappend work [file join $place $kind] $kind.sp
        }
    }
    set outputs [expr {[llength $work] ? [nenmix::spice::simulate_many $work $jobs toptest] : {}}]
    set results {}
    foreach name $names {
        set drive [dict get $drives $name]
        if {[catch {
            if {[dict exists $drive error]} {
                error [dict get $drive error]
            }
            set op [dict get $outputs [file join $folder $name op]]
            set response [dict get $outputs [file join $folder $name bandwidth]]
            foreach output [list $op $response] {
                if {[dict exists $output error]} {
                    error [dict get $output error]
                }
            }
            set result [judge [dict get $op output] $limit $tolerance]
            set result [dict merge $result $drive [bandwidth [dict get $response output]]]
            dict set result pass [expr {[dict get $result pass] && [couples $result]}]
            dict set result cpu [expr {[dict get $op cpu] + [dict get $drive cpu] + [dict get $response cpu]}]
        } message]} {
            set result [dict create error $message]
        }
        dict set results $name $result
    }
    return $results
}

proc nenmix::top::table {results} {
    set format "%-13s %7s %7s %7s %6s %6s %6s %6s %6s %-20s %-23s %6s %6s %6s %6s %s"
    set lines [list [format $format case iref_ua tail_ma error_% idd_ma rf_cm lo_cm switch tail "worst core, mV" \
        "worst bias, mV" rf_c lo_c lo_v bw_mhz verdict]]
    dict for {name result} $results {
        if {[dict exists $result error]} {
            lappend lines [format "%-13s ERROR %s" $name [dict get $result error]]
            continue
        }
        set worst [dict get $result worst]
        set bias [dict get $result bias]
        lappend lines [format $format $name [format %.2f [dict get $result iref_ua]] \
            [format %.3f [dict get $result itail_ma]] [format %+.2f [expr {100 * [dict get $result ratio_error]}]] \
            [format %.3f [dict get $result idd_ma]] [format %.3f [dict get $result v_rf]] \
            [format %.3f [dict get $result v_lo]] [format %.3f [dict get $result v_switch_p]] \
            [format %.3f [dict get $result v_tail]] \
            [format "%s %s %.1f" [dict get $worst device] [dict get $worst state] [expr {1000 * [dict get $worst margin]}]] \
            [format "%s %s %.1f" [dict get $bias device] [dict get $bias state] [expr {1000 * [dict get $bias margin]}]] \
            [format %.3f [dict get $result rf_coupling]] [format %.3f [dict get $result lo_coupling]] \
            [format %.3f [dict get $result lo_gate]] [format %.1f [dict get $result bw_mhz]] [expr {[dict get $result pass] ? "pass" : "FAIL"}]]
    }
    join $lines \n
}

proc nenmix::command::toptest {args} {
    set source [option args -sizing build/mixer.sizing.tcl]
    set design_path [option args -design design/mixer.tcl]
    set folder [option args -netlists build/netlist]
    set output [option args -o build/toptest]
    set only [option args -only ""]
    set jobs [option args -jobs [nenmix::spice::cores]]
    done $args

    set sizing [nenmix::sizing::read $source]
    set design [nenmix::sizer::design $design_path]
    set netlists [lmap cell {mixer_core ptat_reference mixer} {file join $folder $cell.spice}]
    foreach path $netlists {
        if {![file readable $path]} {
            error "netlist $path is missing"
        }
    }
    set names [expr {$only eq "" ? [dict keys $nenmix::optest::cases] : [list $only]}]
    set limit [dict get $sizing headroom margin]
    set results [nenmix::top::run $sizing $design $netlists $output $names $jobs $limit]

    set problems {}
    dict for {name result} $results {
        if {[dict exists $result error]} {
            lappend problems "$name: [dict get $result error]"
        } elseif {![dict get $result pass]} {
            set worst [dict get $result worst]
            lappend problems [format "%s: %s at %s has %.1f mV of V_DS - V_DS,sat, the tail is %+.2f %% off the mirror ratio, and the coupling is %.3f (RF) and %.3f (LO)" \
                $name [dict get $worst device] [dict get $worst state] [expr {1000 * [dict get $worst margin]}] \
                [expr {100 * [dict get $result ratio_error]}] [dict get $result rf_coupling] [dict get $result lo_coupling]]
        }
    }
    set report [nenmix::top::table $results]
    if {[llength $problems]} {
        append report \n\n [join $problems \n]
    }
    puts $report
    nenmix::gmid::write [file join $output report.txt] $report\n
    if {[llength $problems]} {
        error "[llength $problems] problem[expr {[llength $problems] > 1 ? {s} : {}}] in [file join $output report.txt]"
    }
}
