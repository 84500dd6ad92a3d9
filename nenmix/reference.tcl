namespace eval nenmix::reference {
    variable ports {VDD VSS IREF}
    variable nfet sky130_fd_pr__nfet_01v8
    variable lvt sky130_fd_pr__nfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8
}

# one transistor with the junctions of its drawn fingers, from nenmix::reference_layout::junctions
proc nenmix::reference::mos {junctions name model drain gate source bulk size {fingers 1}} {
    set width [dict get $size width]
    set length [dict get $size length]
    set geometry [nenmix::reference_layout::junction $junctions $name $model $width $length $drain $gate $source \
        $fingers]
    format "x%s %s %s %s %s %s w=%s l=%s nf=1 %s m=%d mult=%d" $name $drain $gate $source $bulk $model \
        $width $length [join [lmap {key value} $geometry {string cat $key = $value}]] $fingers $fingers
}

# resistors in series from first to last, one instance a unit
proc nenmix::reference::chain {name model length count first last} {
    set lines {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        set top [expr {$unit == 1 ? $first : "${name}_[expr {$unit - 1}]"}]
        set bottom [expr {$unit == $count ? $last : "${name}_$unit"}]
        lappend lines "x${name}_$unit $top $bottom VSS $model l=$length"
    }
    return $lines
}

proc nenmix::reference::netlist {sizing {source {}}} {
    variable ports
    variable nfet
    variable lvt
    variable pfet
    nenmix::sizing::check $sizing
    set r [dict get $sizing reference]
    set unit [dict get $r source]
    set fingers [dict get $unit fingers]
    set sink [dict get $r sink]
    set output [dict get $r output]
    set compensation [dict get $r compensation]
    set resistor [dict get $r unit_resistor]
    set junctions [nenmix::reference_layout::junctions [nenmix::reference_layout::plan $sizing]]

    set lines [list "* ptat_reference, written by nenmix netlist[expr {$source eq {} ? {} : " from $source"}]"]
    lappend lines ".subckt ptat_reference [join $ports { }]"

    # core: three cascoded copies, the pnp pair and r1
    foreach branch {a b c} top {ea eb ptat} {
        lappend lines [mos $junctions source_$branch $pfet c$branch pg VDD VDD $unit $fingers]
        lappend lines [mos $junctions cascode_$branch $pfet $top vc c$branch VDD $unit $fingers]
    }
    lappend lines [mos $junctions cascode_bias $pfet vc vc VDD VDD [dict get $r cascode_bias]]
    lappend lines [mos $junctions cascode_sink $nfet vc nb VSS VSS $sink \
        [expr {max(1, [dict get $sink fingers] / 2)}]]
    lappend lines "xq_small VSS VSS ea [dict get $r pnp small]"
    lappend lines "xq_large VSS VSS er [dict get $r pnp large]"
    set model [dict get $resistor model]
    set length [dict get $resistor length]
    lappend lines {*}[chain r1 $model $length [dict get $r r1_units] eb er]
    lappend lines {*}[chain r2 $model $length [dict get $r r2_units] ptat VSS]

    # core amplifier, its output on the source gates
    set pair [dict get $r pair]
    lappend lines [mos $junctions pair_a $lvt am eb at VSS $pair [dict get $pair fingers]]
    lappend lines [mos $junctions pair_b $lvt pg ea at VSS $pair [dict get $pair fingers]]
    lappend lines [mos $junctions pair_load_a $pfet am am VDD VDD [dict get $r pair_load]]
    lappend lines [mos $junctions pair_load_b $pfet pg am VDD VDD [dict get $r pair_load]]
    lappend lines [mos $junctions tail $nfet at nb VSS VSS $sink [dict get $sink fingers]]
    lappend lines [mos $junctions sink_bias $nfet nb nb VSS VSS $sink [dict get $sink fingers]]
    lappend lines [mos $junctions amplifier_bias $pfet nb pg VDD VDD $unit $fingers]
    lappend lines [mos $junctions compensation_core $pfet VDD pg VDD VDD $compensation \
        [dict get $compensation fingers]]

    # voltage-to-current stage: ptat across r3, copied to the output
    set converter [dict get $r converter_pair]
    lappend lines [mos $junctions converter_bias $pfet bt pg VDD VDD $unit $fingers]
    lappend lines [mos $junctions converter_a $pfet bm vr bt VDD $converter [dict get $converter fingers]]
    lappend lines [mos $junctions converter_b $pfet po ptat bt VDD $converter [dict get $converter fingers]]
    lappend lines [mos $junctions converter_load_a $nfet bm bm VSS VSS [dict get $r converter_load]]
    lappend lines [mos $junctions converter_load_b $nfet po bm VSS VSS [dict get $r converter_load]]
    set sense [dict get $output fingers]
    lappend lines [mos $junctions output_sense $pfet vr po VDD VDD $output $sense]
    lappend lines [mos $junctions output $pfet IREF po VDD VDD $output [expr {$sense * [dict get $output ratio]}]]
    lappend lines [mos $junctions compensation_converter $pfet VDD po VDD VDD $compensation \
        [dict get $compensation fingers]]
    set load [dict get $sizing load]
    lappend lines {*}[chain r3 [dict get $load model] [dict get $load length] [dict get $r r3_strips] vr VSS]

    # start-up, off once the small emitter has risen
    lappend lines [mos $junctions startup_pull $pfet st VSS VDD VDD [dict get $r startup_pull]]
    lappend lines [mos $junctions startup_sense $nfet st ea VSS VSS [dict get $r startup_sense]]
    lappend lines [mos $junctions startup $nfet pg st VSS VSS [dict get $r startup_switch]]
    lappend lines ".ends ptat_reference"
    return "[join $lines \n]\n"
}

proc nenmix::reference::write {sizing path {source {}}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [netlist $sizing $source]
    close $channel
}

# the core current where delta V_BE of the pnp pair, from the tables, equals I R1; then the
# ptat voltage across R2 and the output current through R3 times the output ratio
proc nenmix::reference::solve {corner r1 r2 r3 ratio} {
    foreach {name value} [list r1 $r1 r2 $r2 r3 $r3 ratio $ratio] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "solve: $name must be a positive number, not '$value'"
        }
    }
    set low 0.0
    set high Inf
    foreach size {w0p68 w3p40} {
        set currents [lindex [nenmix::gmid::pnp_table $size $corner] 0]
        set low [expr {max($low, [lindex $currents 0])}]
        set high [expr {min($high, [lindex $currents end])}]
    }
    set residual {{current r1 corner} {expr {$current * $r1 - [nenmix::gmid::delta_vbe $corner $current]}}}
    if {[apply $residual $low $r1 $corner] >= 0 || [apply $residual $high $r1 $corner] <= 0} {
        error "solve: no core current between $low and $high A balances R1 = $r1 ohm at $corner"
    }

    # bisection in the logarithm of the current
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[apply $residual $middle $r1 $corner] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set core [expr {sqrt($low * $high)}]
    set ptat [expr {$core * $r2}]
    dict create core $core delta_vbe [nenmix::gmid::delta_vbe $corner $core] ptat $ptat \
        output [expr {$ratio * $ptat / $r3}]
}
