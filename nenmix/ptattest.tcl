namespace eval nenmix::ptattest {
    # sign-off corners and the fast-hot crossing at the lowest supply
    variable corners {
        tt          {process tt temp 27  vdd 1.80 passives nominal table tt_27}
        ss_cold     {process ss temp -40 vdd 1.62 passives high    table ss_m40}
        ss_hot      {process ss temp 125 vdd 1.62 passives high    table ss_125}
        ff_cold     {process ff temp -40 vdd 1.98 passives low     table ff_m40}
        ff_hot      {process ff temp 125 vdd 1.98 passives low     table ff_125}
        ff_hot_1v62 {process ff temp 125 vdd 1.62 passives low     table ff_125}
    }

    # the two resistor types at opposite corners, each against its unsplit corner
    variable splits {
        ss_hot_split  {corner ss_hot  split {sw_sky130_fd_pr__res_xhigh_po_rs low}}
        ss_cold_split {corner ss_cold split {sw_sky130_fd_pr__res_high_po_rs low}}
    }

    variable sweeps {ss_cold ss_hot ff_hot}

    # points of the supply sweep; the points from judged up are held to the line through
    # their neighbours, so the point one step under it is read as well
    variable sweep {start 1.40 stop 1.98 step 0.02 judged 1.62}
    variable ramps {tt ss_cold ss_hot ff_cold ff_hot}
    variable ramp_times {1us 1e-6 100us 1e-4}

    # nodes that a ramp must leave between the rails; a run that ends outside them
    # did not settle to a circuit state
    variable rail_nodes {pg ea eb at nb ptat vr po}
    variable rail_slack 0.1
    variable loops {tt ss_cold ss_hot ff_hot}

    # the margin at 1.62 V is read from the operating point there
    variable low_supply {ss_cold ss_cold ss_hot ss_hot ff_hot ff_hot_1v62}

    variable limits {
        current 0.03
        split 0.03
        supply 0.02
        margin 0.05
        settle 0.01
        startup 0.01
        phase 45.0
        balance 0.002
        converter 0.01
        line 0.05
    }

    variable mos_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8}

    # The kit's poly resistor models can leave the operating point on a false solution, with the
    # emitters apart or R3 away from the PTAT voltage, so it is solved again with other settings.
    variable operating_point {
        op
        let bad = (abs(v(xref.ea) - v(xref.eb)) gt 2m) + (abs(v(xref.vr) - v(xref.ptat)) gt 10m)
        if bad > 0
          option gminsteps=0
          op
          let bad = (abs(v(xref.ea) - v(xref.eb)) gt 2m) + (abs(v(xref.vr) - v(xref.ptat)) gt 10m)
        end
        if bad > 0
          option noopiter
          op
        end
    }
}

# netlist lines with the continuation lines joined
proc nenmix::ptattest::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# every transistor of the cell as {name model drain gate source bulk}
proc nenmix::ptattest::transistors {text} {
    variable mos_models
    set found {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6} {
            continue
        }
        set model [lindex $words 5]
        if {$model in $mos_models} {
            lappend found [list [string tolower [lindex $words 0]] $model {*}[lrange $words 1 4]]
        }
    }
    return $found
}

# transistors held to the margin: all but the start-up branch and the gate capacitors
proc nenmix::ptattest::held {transistors} {
    lmap device $transistors {
        lassign $device name model drain gate source
        if {$gate eq "st" || $drain eq "st" || $source eq "st" || $drain eq $source
            || ($gate eq "VSS" && [string match *pfet* $model])} {
            continue
        }
        set device
    }
}

# renames a pin of the devices that a rule picks; a rule is
# {model pattern, gate net or *, pins to look at, net, new net}
proc nenmix::ptattest::rewire {text rules additions} {
    set out {}
    set hits [lrepeat [llength $rules] 0]
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .ends* $line]} {
            lappend out {*}$additions
        }
        if {[string match -nocase x* [lindex $words 0]]} {
            set index 0
            foreach rule $rules {
                lassign $rule pattern gate pins net new
                set model [lindex [lsearch -all -inline -regexp [lrange $words 1 end] {^[A-Za-z]\w*__\w+}] 0]
                if {[string match $pattern $model] && ($gate eq "*" || [lindex $words 2] eq $gate)} {
                    foreach pin $pins {
                        if {[lindex $words $pin+1] eq $net} {
                            lset words $pin+1 $new
                            lset hits $index [expr {[lindex $hits $index] + 1}]
                        }
                    }
                }
                incr index
            }
            set line [join $words " "]
        }
        lappend out $line
    }
    foreach rule $rules count $hits {
        if {$count == 0} {
            error "no device of the netlist matches the rule {$rule}"
        }
    }
    return "[join $out \n]\n"
}

# sense sources on the start-up switch and the large pnp, and both loops opened at the amplifier outputs
proc nenmix::ptattest::bench_netlist {text} {
    set rules {
        {*nfet_01v8 st {0 2} pg pg_start}
        {*pnp_05v5_W3p40L3p40 * {2} er er_sense}
        {*nfet_01v8_lvt ea {0 2} pg pg_amp}
        {*pfet_01v8 am {0 2} pg pg_amp}
        {*pfet_01v8 ptat {0 2} po po_amp}
        {*nfet_01v8 bm {0 2} po po_amp}
    }
    set additions {
        "vsense_start pg pg_start dc 0"
        "vsense_core er er_sense dc 0"
        "vbreak_core pg_amp pg dc 0 ac 0"
        "ibreak_core 0 pg_amp dc 0 ac 0"
        "vbreak_converter po_amp po dc 0 ac 0"
        "ibreak_converter 0 po_amp dc 0 ac 0"
    }
    rewire $text $rules $additions
}

proc nenmix::ptattest::header {title corner sizing netlist {split {}}} {
    set lines [list "* $title"]
    lappend lines {*}[nenmix::spice::models [dict get $corner process] [dict get $corner passives] $split]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include \"$netlist\""
    lappend lines "vvdd VDD 0 dc [dict get $corner vdd]"
    lappend lines "xref VDD 0 IREF ptat_reference"
    lappend lines "vload IREF 0 dc [dict get $sizing headroom tail_vds]"
    return $lines
}

proc nenmix::ptattest::operating_point {} {
    variable operating_point
    lmap line [split [string trim $operating_point] \n] {string trim $line}
}

# the schematic's name of each extracted transistor, matched by model, gate and the pair of
# drain and source nets
proc nenmix::ptattest::names {extracted schematic} {
    set known {}
    foreach device $schematic {
        lassign $device name model drain gate source
        dict set known [list $model $gate [lsort [list $drain $source]]] [string range $name 1 end]
    }
    set names {}
    foreach device $extracted {
        lassign $device name model drain gate source
        set key [list $model $gate [lsort [list $drain $source]]]
        if {[dict exists $known $key]} {
            dict set names $name [dict get $known $key]
        }
    }
    return $names
}

# an extracted device may name its drain and source the other way round, so magnitudes are used
proc nenmix::ptattest::margins {transistors} {
    set lines {}
    foreach device [held $transistors] {
        lassign $device name model
        set probe "@m.xref.$name.m$model"
        lappend lines "let margin_$name = abs($probe\[vds\]) - abs($probe\[vdsat\])" "print margin_$name"
    }
    return $lines
}

# operating point: the output, the core and start-up currents, the resistors alone and every margin
proc nenmix::ptattest::op_deck {name corner sizing netlist transistors {split {}}} {
    set unit [dict get $sizing reference unit_resistor]
    set load [dict get $sizing load]
    set lines [header "ptattest op at $name" $corner $sizing $netlist $split]
    lappend lines "vunit unit 0 dc 0.03" "xunit unit 0 0 [dict get $unit model] l=[dict get $unit length]"
    lappend lines "vstrip strip 0 dc 0.02" "xstrip strip 0 0 [dict get $load model] l=[dict get $load length]"
    lappend lines .control "set num_threads=1" {*}[operating_point]
    lappend lines "let iout = i(vload)" "let icore = i(v.xref.vsense_core)" "let istart = i(v.xref.vsense_start)"
    lappend lines "let idd = -i(vvdd)" "let ea = v(xref.ea)" "let eb = v(xref.eb)" "let ptat = v(xref.ptat)" "let vr = v(xref.vr)"
    lappend lines "let r_unit = -0.03 / i(vunit)" "let r_strip = -0.02 / i(vstrip)"
    lappend lines "print iout icore istart idd ea eb ptat vr r_unit r_strip"
    lappend lines {*}[margins $transistors]
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# the read points of the sweep as {label index voltage}, from one step under the judged range
proc nenmix::ptattest::sweep_points {} {
    variable sweep
    dict with sweep {}
    set points {}
    set first [expr {round(($judged - $start) / $step) - 1}]
    set last [expr {round(($stop - $start) / $step)}]
    for {set index $first} {$index <= $last} {incr index} {
        set voltage [format %.2f [expr {$start + $index * $step}]]
        lappend points [list [string map {. v} $voltage] $index $voltage]
    }
    return $points
}

# gmin stepping on the kit's resistor models overflows at some corners, so the sweep's first
# point is found by source stepping alone
proc nenmix::ptattest::sweep_deck {name corner sizing netlist} {
    variable sweep
    set lines [header "ptattest supply sweep at $name" $corner $sizing $netlist]
    lappend lines ".option gminsteps=0" .control "set num_threads=1"
    lappend lines "dc vvdd [dict get $sweep start] [dict get $sweep stop] [dict get $sweep step]"
    lappend lines "let current = i(vload)" "let apart = v(xref.ea) - v(xref.eb)" "let off = v(xref.vr) - v(xref.ptat)"
    foreach point [sweep_points] {
        lassign $point label index
        set names {}
        foreach {key vector} {supply v(VDD) i current apart apart off off} {
            lappend lines "let ${key}_$label = $vector\[$index\]"
            lappend names ${key}_$label
        }
        lappend lines "print $names"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# The step is held to a two-hundredth of the rise. At ngspice's default
# maximum step, the stop time over 2000, the 1 us ramp of the extracted
# reference at ss_hot ended with nodes about 1e5 V outside the rails.
proc nenmix::ptattest::ramp_deck {name corner sizing netlist rise} {
    variable rail_nodes
    set vdd [dict get $corner vdd]
    set stop [expr {$rise + 20e-6}]
    set lines [header "ptattest supply ramp of $rise s at $name" $corner $sizing $netlist]
    lset lines [lsearch $lines "vvdd *"] "vvdd VDD 0 pwl(0 0 $rise $vdd)"
    lappend lines .control "set num_threads=1" "tran [expr {$stop / 2000.0}] $stop 0 [expr {$rise / 200.0}] uic"
    lappend lines "let current = i(vload)" "let core = i(v.xref.vsense_core)" "let start = i(v.xref.vsense_start)"
    lappend lines "let last = length(current) - 1" "let iout = current\[last\]" "let icore = core\[last\]" "let istart = start\[last\]"
    lappend lines "let t_end = time\[last\]" "print iout icore istart t_end"
    foreach node $rail_nodes {
        lappend lines "let rail_$node = v(xref.$node)\[last\]" "print rail_$node"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# every watched node of a ramp between the rails, with the slack
proc nenmix::ptattest::rails {run values vdd} {
    variable rail_nodes
    variable rail_slack
    foreach node $rail_nodes {
        set value [nenmix::spice::value $values rail_$node]
        if {$value < -$rail_slack || $value > $vdd + $rail_slack} {
            error "$run ends with $node at $value V, outside 0 to $vdd V by more than $rail_slack V, so the run reached no circuit state"
        }
    }
}

# loop gain by voltage and current injection at the same break (Tian's method)
proc nenmix::ptattest::loop_deck {name corner sizing netlist} {
    set lines [header "ptattest loop gain at $name" $corner $sizing $netlist]
    lappend lines .control "set num_threads=1" {*}[operating_point]
    lappend lines "let loop_ea = v(xref.ea)" "let loop_eb = v(xref.eb)" "let loop_vr = v(xref.vr)" "let loop_ptat = v(xref.ptat)"
    lappend lines "print loop_ea loop_eb loop_vr loop_ptat"
    foreach loop {core converter} node {pg_amp po_amp} {
        set v "v.xref.vbreak_$loop"
        set i "i.xref.ibreak_$loop"

        # the plots are named from the run, since a repeated operating point moves their numbers
        lappend lines "alter @$v\[acmag\]=1" "ac dec 40 1 10g" "set voltage_$loop = \$curplot" "alter @$v\[acmag\]=0"
        lappend lines "alter @$i\[acmag\]=1" "ac dec 40 1 10g" "set current_$loop = \$curplot" "alter @$i\[acmag\]=0"
        set first "{\$voltage_$loop}"
        set second "{\$current_$loop}"
        set x "v(xref.$node)"
        lappend lines "let t_$loop = -1/(1-1/(2*($first.i($v)*$second.$x - $first.$x*$second.i($v)) + $first.$x + $second.i($v)))"
        lappend lines "let gain_$loop = db(t_$loop)" "let phase_$loop = 180/pi*cph(t_$loop)"
        lappend lines "let dc_gain_$loop = gain_$loop\[0\]" "let dc_phase_$loop = phase_$loop\[0\]"
        lappend lines "print dc_gain_$loop dc_phase_$loop"
        lappend lines "meas ac crossing_$loop when gain_$loop=0 fall=1" "meas ac phase_at_$loop find phase_$loop when gain_$loop=0 fall=1"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# every deck of one view, as a dict of run name to deck text
proc nenmix::ptattest::decks {sizing netlist} {
    variable corners
    variable splits
    variable sweeps
    variable ramps
    variable ramp_times
    variable loops
    set text [nenmix::spice::slurp $netlist]
    if {$text eq ""} {
        error "netlist $netlist is missing or empty"
    }
    if {![regexp -line -nocase {^\.subckt\s+ptat_reference\s+VDD\s+VSS\s+IREF\s*$} $text]} {
        error "$netlist holds no subcircuit ptat_reference VDD VSS IREF"
    }
    set transistors [transistors $text]
    set bench [bench_netlist $text]
    set decks [dict create netlist $bench]
    dict for {name corner} $corners {
        dict set decks op_$name [op_deck $name $corner $sizing bench.spice $transistors]
    }
    dict for {name split} $splits {
        set corner [dict get $corners [dict get $split corner]]
        dict set decks op_$name [op_deck $name $corner $sizing bench.spice $transistors [dict get $split split]]
    }
    foreach name $sweeps {
        dict set decks sweep_$name [sweep_deck $name [dict get $corners $name] $sizing bench.spice]
    }
    foreach name $ramps {
        foreach {label rise} $ramp_times {
            dict set decks ramp_${name}_$label [ramp_deck $name [dict get $corners $name] $sizing bench.spice $rise]
        }
    }
    foreach name $loops {
        dict set decks loop_$name [loop_deck $name [dict get $corners $name] $sizing bench.spice]
    }
    return $decks
}

# the reference current from the pnp tables and the resistors alone
proc nenmix::ptattest::calculated {sizing table r_unit r_strip} {
    set reference [dict get $sizing reference]
    set r1 [expr {[dict get $reference r1_units] * $r_unit}]
    set r2 [expr {[dict get $reference r2_units] * $r_unit}]
    set r3 [expr {[dict get $reference r3_strips] * $r_strip}]
    nenmix::reference::solve $table $r1 $r2 $r3 [dict get $reference output ratio]
}

# figures of one view from the outputs; every missing or garbled value is an error
proc nenmix::ptattest::figures {sizing outputs} {
    variable corners
    variable splits
    variable sweeps
    variable ramps
    variable ramp_times
    variable loops
    variable low_supply
    variable limits
    set figures {}
    set names [concat [dict keys $corners] [dict keys $splits]]
    foreach name $names {
        set values [nenmix::spice::parse [output $outputs op_$name]]
        set op {}
        foreach key {iout icore istart idd ea eb ptat vr r_unit r_strip} {
            dict set op $key [nenmix::spice::value $values $key]
        }
        set balance [expr {abs([dict get $op ea] - [dict get $op eb])}]
        set converter [expr {abs([dict get $op vr] - [dict get $op ptat])}]
        if {$balance > [dict get $limits balance] || $converter > [dict get $limits converter]
                || [dict get $op iout] <= 0 || [dict get $op icore] <= 0} {
            error "op_$name found no valid operating point (emitters [dict get $op ea] and [dict get $op eb] V, R3 at [dict get $op vr] against [dict get $op ptat] V, output [dict get $op iout] A)"
        }
        if {[catch {least $values} worst]} {
            error "op_$name: $worst"
        }
        dict set op worst $worst
        dict set figures op $name $op
    }

    # current against the calculation
    dict for {name corner} $corners {
        set op [dict get $figures op $name]
        set solved [calculated $sizing [dict get $corner table] [dict get $op r_unit] [dict get $op r_strip]]
        dict set figures current $name [list [dict get $op iout] [dict get $solved output] \
            [expr {[dict get $op iout] / [dict get $solved output] - 1}]]
    }

    # i r_l of one load strip, split against unsplit
    dict for {name split} $splits {
        set op [dict get $figures op $name]
        set plain [dict get $figures op [dict get $split corner]]
        set split_product [expr {[dict get $op iout] * [dict get $op r_strip]}]
        set plain_product [expr {[dict get $plain iout] * [dict get $plain r_strip]}]
        dict set figures split $name [list $split_product $plain_product [expr {$split_product / $plain_product - 1}]]
    }

    foreach name $sweeps {
        set points [sweep_values sweep_$name [nenmix::spice::parse [output $outputs sweep_$name]]]
        set low [lindex $points 1 1]
        set high [lindex $points end 1]
        set op [dict get $figures op [dict get $low_supply $name]]
        dict set figures supply $name [list $low $high [expr {$low / $high - 1}] {*}[dict get $op worst]]
        dict set figures line $name [list {*}[line_deviation $points] {*}[sweep_balance $points]]
    }

    foreach name $ramps {
        set dc [dict get $figures op $name iout]
        set row {}
        foreach {label rise} $ramp_times {
            set values [nenmix::spice::parse [output $outputs ramp_${name}_$label]]
            set end [nenmix::spice::value $values iout]
            set core [nenmix::spice::value $values icore]
            set start [nenmix::spice::value $values istart]
            if {$core <= 0} {
                error "ramp_${name}_$label ends with no core current"
            }
            rails ramp_${name}_$label $values [dict get $corners $name vdd]
            lappend row $label [expr {$end / $dc - 1}] [expr {abs($start) / $core}]
        }
        dict set figures ramp $name $row
    }

    foreach name $loops {
        dict set figures loop $name [loop_figures loop_$name [nenmix::spice::parse [output $outputs loop_$name]]]
    }
    return $figures
}

# the read points of one sweep as {voltage current apart off}; every judged point must have
# the emitters and R3 balanced, as an operating point must
proc nenmix::ptattest::sweep_values {run values} {
    variable limits
    variable sweep
    set points {}
    foreach point [sweep_points] {
        lassign $point label index voltage
        set supply [nenmix::spice::value $values supply_$label]
        if {abs($supply - $voltage) > 1e-6} {
            error "$run: point $index of the sweep is at $supply V, not $voltage V"
        }
        set current [nenmix::spice::value $values i_$label]
        set apart [nenmix::spice::value $values apart_$label]
        set off [nenmix::spice::value $values off_$label]
        if {$voltage >= [dict get $sweep judged] - 1e-9 && (abs($apart) > [dict get $limits balance]
                || abs($off) > [dict get $limits converter] || $current <= 0)} {
            error "$run found no valid operating point at $voltage V (emitters [format %.4f $apart] V and R3 [format %.4f $off] V apart, output $current A)"
        }
        lappend points [list $voltage $current $apart $off]
    }
    return $points
}

# the judged point farthest from the line through its two neighbours, as {voltage deviation};
# the last point has none above, so the line through the two under it is taken there
proc nenmix::ptattest::line_deviation {points} {
    if {[llength $points] < 3} {
        error "the sweep has [llength $points] points, too few for a line"
    }
    set worst {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        set pair [expr {$index == [llength $points] - 1 ? [list [expr {$index - 2}] [expr {$index - 1}]]
            : [list [expr {$index - 1}] [expr {$index + 1}]]}]
        lassign [lindex $points [lindex $pair 0]] v1 i1
        lassign [lindex $points [lindex $pair 1]] v2 i2
        lassign [lindex $points $index] voltage current
        set line [expr {$i1 + ($i2 - $i1) * ($voltage - $v1) / ($v2 - $v1)}]
        if {$line <= 0} {
            error "the line through the neighbours of $voltage V has no positive current ($line A)"
        }
        set deviation [expr {$current / $line - 1}]
        if {$worst eq "" || abs($deviation) > abs([lindex $worst 1])} {
            set worst [list $voltage $deviation]
        }
    }
    return $worst
}

# the greatest emitter and R3 gaps of the judged points, as {volts at}
proc nenmix::ptattest::sweep_balance {points} {
    set apart {0.0 {}}
    set off {0.0 {}}
    foreach point [lrange $points 1 end] {
        lassign $point voltage - gap converter
        if {abs($gap) >= abs([lindex $apart 0])} {
            set apart [list $gap $voltage]
        }
        if {abs($converter) >= abs([lindex $off 0])} {
            set off [list $converter $voltage]
        }
    }
    concat $apart $off
}

# every check's item, for both views
proc nenmix::ptattest::items {} {
    variable corners
    variable splits
    variable sweeps
    variable ramps
    variable ramp_times
    variable loops
    set keys {}
    foreach name [dict keys $corners] {
        lappend keys current_$name
    }
    foreach name [dict keys $splits] {
        lappend keys split_$name
    }
    foreach name $sweeps {
        lappend keys supply_$name line_$name margin_$name
    }
    foreach name $ramps {
        foreach label [dict keys $ramp_times] {
            lappend keys ramp_${name}_$label startup_${name}_$label
        }
    }
    foreach name $loops {
        lappend keys phase_core_$name phase_converter_$name
    }
    set items {}
    foreach view {schematic extracted} {
        foreach key $keys {
            lappend items ${view}_$key
        }
    }
    return $items
}

# DC gain, crossing and phase margin of both loops of one run
proc nenmix::ptattest::loop_figures {run values} {
    variable limits
    set balance [expr {abs([nenmix::spice::value $values loop_ea] - [nenmix::spice::value $values loop_eb])}]
    set converter [expr {abs([nenmix::spice::value $values loop_vr] - [nenmix::spice::value $values loop_ptat])}]
    if {$balance > [dict get $limits balance] || $converter > [dict get $limits converter]} {
        error "$run found no valid operating point (emitters [format %.4f $balance] V and R3 [format %.4f $converter] V apart)"
    }
    set row {}
    foreach loop {core converter} {
        set gain [nenmix::spice::value $values dc_gain_$loop]
        set start [nenmix::spice::value $values dc_phase_$loop]
        set crossing [nenmix::spice::value $values crossing_$loop]
        set phase [nenmix::spice::value $values phase_at_$loop]
        if {$gain <= 0} {
            error "$run: the $loop loop has no gain at low frequency ($gain dB)"
        }
        if {abs($start) > 30.0} {
            error "$run: the $loop loop starts at $start degrees, so its feedback is not negative"
        }
        if {$crossing < 1e3} {
            error "$run: the $loop loop crosses unity at $crossing Hz, so its operating point is not the circuit's"
        }
        lappend row $loop [list $gain $crossing [expr {180.0 + $phase}]]
    }
    return $row
}

# the device with the least margin, as {device margin}
proc nenmix::ptattest::least {values} {
    set worst {}
    dict for {key value} $values {
        if {[string match margin_* $key]} {
            set margin [nenmix::spice::value $values $key]
            if {$worst eq "" || $margin < [lindex $worst 1]} {
                set worst [list [string range $key 7 end] $margin]
            }
        }
    }
    if {$worst eq ""} {
        error "no margin printed"
    }
    return $worst
}

proc nenmix::ptattest::output {outputs name} {
    if {![dict exists $outputs $name]} {
        error "no output of run $name"
    }
    set result [dict get $outputs $name]
    if {[dict exists $result error]} {
        error "run $name: [dict get $result error]"
    }
    dict get $result output
}

# checks of the figures as {key value limit pass}; the key names the pending row's item
proc nenmix::ptattest::checks {figures} {
    variable limits
    set checks {}
    dict for {name row} [dict get $figures current] {
        lassign $row simulated solved error
        lappend checks [list current_$name $error [dict get $limits current] [expr {abs($error) <= [dict get $limits current]}]]
    }
    dict for {name row} [dict get $figures split] {
        set error [lindex $row 2]
        lappend checks [list split_$name $error [dict get $limits split] [expr {abs($error) <= [dict get $limits split]}]]
    }
    dict for {name row} [dict get $figures supply] {
        lassign $row low high change device margin
        lappend checks [list supply_$name $change [dict get $limits supply] [expr {abs($change) <= [dict get $limits supply]}]]
        lappend checks [list margin_$name $margin [dict get $limits margin] [expr {$margin >= [dict get $limits margin]}]]
    }
    dict for {name row} [dict get $figures line] {
        set deviation [lindex $row 1]
        lappend checks [list line_$name $deviation [dict get $limits line] [expr {abs($deviation) <= [dict get $limits line]}]]
    }
    dict for {name row} [dict get $figures ramp] {
        foreach {label settle startup} $row {
            lappend checks [list ramp_${name}_$label $settle [dict get $limits settle] [expr {abs($settle) <= [dict get $limits settle]}]]
            lappend checks [list startup_${name}_$label $startup [dict get $limits startup] [expr {$startup <= [dict get $limits startup]}]]
        }
    }
    dict for {name row} [dict get $figures loop] {
        foreach {loop values} $row {
            set margin [lindex $values 2]
            lappend checks [list phase_${loop}_$name $margin [dict get $limits phase] [expr {$margin >= [dict get $limits phase]}]]
        }
    }
    return $checks
}

proc nenmix::ptattest::report {view figures} {
    set lines [list "ptattest on the $view netlist" ""]
    lappend lines [format "%-13s %9s %9s %8s %8s %9s" case "I_out uA" "calc uA" error "I_DD uA" "own uA"]
    dict for {name row} [dict get $figures current] {
        lassign $row simulated solved error
        set op [dict get $figures op $name]
        lappend lines [format "%-13s %9.2f %9.2f %+7.2f%% %8.2f %9.2f" $name [expr {1e6 * $simulated}] \
            [expr {1e6 * $solved}] [expr {100 * $error}] [expr {1e6 * [dict get $op idd]}] \
            [expr {1e6 * ([dict get $op idd] - $simulated)}]]
    }
    lappend lines "" [format "%-13s %11s %11s %8s" split "I*R_L mV" "unsplit mV" change]
    dict for {name row} [dict get $figures split] {
        lassign $row split plain change
        lappend lines [format "%-13s %11.2f %11.2f %+7.2f%%" $name [expr {1e3 * $split}] [expr {1e3 * $plain}] [expr {100 * $change}]]
    }
    lappend lines "" [format "%-13s %9s %9s %8s   %s" supply "1.62 V uA" "1.98 V uA" change "least margin at 1.62 V"]
    dict for {name row} [dict get $figures supply] {
        lassign $row low high change device margin
        lappend lines [format "%-13s %9.2f %9.2f %+7.2f%%   %s %.1f mV" $name [expr {1e6 * $low}] [expr {1e6 * $high}] \
            [expr {100 * $change}] $device [expr {1e3 * $margin}]]
    }
    lappend lines "" [format "%-13s %9s %9s %20s %20s" "supply line" "worst at" "off line" "emitters apart" "R3 off"]
    dict for {name row} [dict get $figures line] {
        lassign $row voltage deviation apart apart_at off off_at
        lappend lines [format "%-13s %7.2f V %+8.3f%% %+8.3f mV at %.2f V %+8.3f mV at %.2f V" $name $voltage [expr {100 * $deviation}] \
            [expr {1e3 * $apart}] $apart_at [expr {1e3 * $off}] $off_at]
    }
    lappend lines "" [format "%-13s %11s %11s %13s %13s" ramp "1 us end" "100 us end" "start-up 1 us" "start-up 100 us"]
    dict for {name row} [dict get $figures ramp] {
        lassign $row - fast fast_start - slow slow_start
        lappend lines [format "%-13s %+10.3f%% %+10.3f%% %12.4f%% %12.4f%%" $name [expr {100 * $fast}] [expr {100 * $slow}] \
            [expr {100 * $fast_start}] [expr {100 * $slow_start}]]
    }
    lappend lines "" [format "%-13s %9s %10s %8s %9s %10s %8s" loop "core dB" "core MHz" "core PM" "conv dB" "conv MHz" "conv PM"]
    dict for {name row} [dict get $figures loop] {
        lassign [dict get $row core] core_gain core_crossing core_margin
        lassign [dict get $row converter] conv_gain conv_crossing conv_margin
        lappend lines [format "%-13s %9.1f %10.2f %8.1f %9.1f %10.2f %8.1f" $name $core_gain [expr {$core_crossing / 1e6}] \
            $core_margin $conv_gain [expr {$conv_crossing / 1e6}] $conv_margin]
    }
    join $lines \n
}

# problems that fail the command, with listed misses kept as misses
proc nenmix::ptattest::settle {view checks misses} {
    set problems {}
    set verdicts {}
    foreach check $checks {
        lassign $check key value limit pass
        set item ${view}_$key
        set listed [dict exists $misses $item]
        if {$pass && $listed} {
            lappend problems "$item passes, so the row miss:ptattest:$item must be removed from the pending list"
        } elseif {!$pass && !$listed} {
            lappend problems "$item: [format %.4g $value] against the limit [format %.4g $limit]"
        }
        lappend verdicts [list $item [expr {$pass ? "pass" : ($listed ? "miss" : "FAIL")}]]
    }
    list $verdicts $problems
}

proc nenmix::command::ptattest {args} {
    set source [option args -sizing build/mixer.sizing.tcl]
    set view [option args -view schematic]
    set netlist [option args -netlist ""]
    set output [option args -o build/ptattest]
    set pending [option args -pending signoff/pending]
    set jobs [option args -jobs [nenmix::spice::cores]]
    set schematic [option args -schematic build/netlist/ptat_reference.spice]
    done $args
    if {$view ni {schematic extracted}} {
        error "the view is schematic or extracted, not $view"
    }
    if {$netlist eq ""} {
        set netlist [expr {$view eq "schematic" ? "build/netlist/ptat_reference.spice" : "build/extracted/ptat_reference.spice"}]
    }
    set sizing [nenmix::sizing::read $source]
    set folder [file join $output $view]
    file delete -force $folder
    file mkdir $folder

    set decks [nenmix::ptattest::decks $sizing $netlist]
    set work {}
    dict for {name text} $decks {
        if {$name eq "netlist"} {
            continue
        }
        set run [file join $folder $name]
        file mkdir $run
        nenmix::gmid::write [file join $run bench.spice] [dict get $decks netlist]
        nenmix::gmid::write [file join $run $name.sp] $text
        lappend work $run $name.sp
    }
    set start [clock milliseconds]
    set results [nenmix::spice::simulate_many $work $jobs "ptattest $view"]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set outputs {}
    set cpu 0.0
    dict for {run result} $results {
        dict set outputs [file tail $run] $result
        if {[dict exists $result cpu]} {
            set cpu [expr {$cpu + [dict get $result cpu]}]
        }
    }

    set misses [nenmix::pending::misses $pending ptattest [nenmix::ptattest::items]]
    set figures [nenmix::ptattest::figures $sizing $outputs]
    if {$view eq "extracted" && [file readable $schematic]} {
        set names [nenmix::ptattest::names [nenmix::ptattest::transistors [nenmix::spice::slurp $netlist]] \
            [nenmix::ptattest::transistors [nenmix::spice::slurp $schematic]]]
        dict for {name row} [dict get $figures supply] {
            set device [lindex $row 3]
            if {[dict exists $names $device]} {
                lset row 3 "$device ([dict get $names $device])"
                dict set figures supply $name $row
            }
        }
    }
    lassign [nenmix::ptattest::settle $view [nenmix::ptattest::checks $figures] $misses] verdicts problems
    set report [nenmix::ptattest::report $view $figures]
    append report "\n\n" [join [lmap verdict $verdicts {join $verdict " "}] \n]
    append report "\n\n" [format "%d runs, %d at once: %.1f s wall, %.1f s cpu" [llength [dict keys $results]] $jobs $wall $cpu]
    if {[llength $problems]} {
        append report \n\n [join $problems \n]
    }
    puts $report
    nenmix::gmid::write [file join $folder report.txt] "$report\n"
    if {[llength $problems]} {
        error "[llength $problems] problem[expr {[llength $problems] > 1 ? {s} : {}}] in [file join $folder report.txt]"
    }
}
