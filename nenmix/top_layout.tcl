namespace eval nenmix::top_layout {
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable ports {VDD VSS RFP RFN LOP LON IFP IFN}
    variable bias_ports {VDD VSS bias rf_gate_p rf_gate_n lo_common}

    # target row length of the bias block
    variable row_target 40.0

    # sky130 geometry in um for the top cell's wiring and the capacitor generator's columns
    variable rule {
        line 0.4
        line_pitch 1.0
        shield_pitch 0.8
        drop 0.34
        block_gap 1.6
        corridor 5.0
        channel_gap 1.2
        band_gap 2.0
        column_gap 1.3
        cap_clear 1.4
        filter_side 2.6
        lo_raise 1.6
        mim_plate 0.4
        mim_rim 0.6
        mim_spacing 1.2
        mim_side 1.86
        stitch 8.0
        pad 0.5
        plate_reach 3.0
        riser 8.0
        lane_keep 1.3
        overhead 13.0
        core_left 4.5
        core_right 2.6
        core_clear 1.4
    }

    # a capacitor column is checked against its footprint like every gencell
    variable check {
proc drawn {cell x y width height} {
    select cell $cell
    set box [lmap value [box values] {expr {$value / double($::perum)}}]
    select clear
    foreach a $box b [list $x $y [expr {$x + $width}] [expr {$y + $height}]] {
        if {abs($a - $b) > 0.0025} {
            error "$cell: the capacitor drew $box um, the layout expects $x $y [expr {$x + $width}] [expr {$y + $height}] um"
        }
    }
}
}
}

proc nenmix::top_layout::single {name model width length drain gate source} {
    dict create kind mos name $name model $model width $width length $length \
        fingers 1 columns [list $source $drain] gates [list $gate] dummy 0
}

# short gates are drawn a finger to a gencell, which keeps their contacts on top
proc nenmix::top_layout::fingers {name model width length drain gate source count} {
    if {$length >= [nenmix::reference_layout::rule split_length]} {
        return [nenmix::reference_layout::bank $name $model $width $length $source \
            [nenmix::reference_layout::units $drain $gate $count]]
    }
    set elements {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend elements [single ${name}_$index $model $width $length $drain $gate $source]
    }
    return $elements
}

# series strips in rows of about the target length
proc nenmix::top_layout::strip_rows {prefix model width length strips} {
    variable row_target
    set pitch [expr {$width + [nenmix::reference_layout::rule strip_gap]}]
    set per [expr {max(1, int($row_target / $pitch) - 2)}]
    set rows [expr {int(ceil([llength $strips] / double($per)))}]
    set per [expr {int(ceil([llength $strips] / double($rows)))}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [nenmix::reference_layout::strip_row ${prefix}_row_[expr {$row + 1}] $model $width $length \
            [lrange $strips [expr {$row * $per}] [expr {($row + 1) * $per - 1}]]]
    }
    return $result
}

# the bias devices of the top cell as arrays of rows, bottom up
proc nenmix::top_layout::plan {sizing} {
    variable nfet
    variable pfet
    set counts [nenmix::top::counts $sizing]
    set top [dict get $sizing top]
    set width [dict get $sizing unit_width]
    set rf [dict get $sizing rf_pair length]
    set quad [dict get $sizing quad length]
    set tail [dict get $sizing tail length]
    set replica [dict get $top replica_feed]
    set load [dict get $sizing load]
    set resistor [dict get $top bias_resistor]

    # mirror input and copy share gate and source
    set mirror [nenmix::reference_layout::interleave [list \
        [nenmix::reference_layout::units mirror_drain bias [dict get $sizing bias mirror_fingers]] \
        [nenmix::reference_layout::units feed_gate bias [dict get $top copy_fingers]]]]
    set row [nenmix::reference_layout::guarded mirror $nfet $width $tail VSS $mirror VSS]
    lappend row {*}[fingers mirror_cascode $nfet $width $rf bias rf_common mirror_drain [dict get $counts mirror_cascode]]
    lappend row {*}[fingers rf_replica $nfet $width $rf rf_common rf_common rf_replica_source [dict get $counts rf_replica]]
    lappend row {*}[fingers lo_replica $nfet $width $quad lo_common lo_common lo_replica_source [dict get $counts lo_replica]]
    set substrate [list $row]

    # rf gate bias resistors; the lo ones sit at the lo lines in the top cell
    set strips {}
    foreach side {p n} {
        lappend strips [nenmix::reference_layout::strip bias_rf_$side [dict get $resistor model] \
            [dict get $resistor width] [dict get $resistor length] rf_common rf_gate_$side]
    }
    set dummy [list [dict get $resistor model] [dict get $resistor width] [dict get $resistor length] VSS VSS 1]
    lappend substrate [concat [list [nenmix::reference_layout::strip bias_dummy_left {*}$dummy]] $strips \
        [list [nenmix::reference_layout::strip bias_dummy_right {*}$dummy]]]

    # replica strips
    foreach prefix {tail_strip switch_strip} first {rf_replica_source lo_replica_source} count {tail_strips switch_strips} {
        lappend substrate {*}[strip_rows $prefix [dict get $load model] [dict get $load width] [dict get $load length] \
            [nenmix::reference_layout::chain $prefix [dict get $top $count] $first VSS]]
    }

    # replica feeds in one well
    set feeds [nenmix::reference_layout::interleave [list \
        [nenmix::reference_layout::units feed_gate feed_gate [dict get $replica input]] \
        [nenmix::reference_layout::units rf_common feed_gate [dict get $replica rf]] \
        [nenmix::reference_layout::units lo_common feed_gate [dict get $replica lo]]]]
    set feed_size [list [dict get $replica width] [dict get $replica length]]
    set well [list [nenmix::reference_layout::guarded feed $pfet {*}$feed_size VDD $feeds VDD]]

    list [dict create bulk VSS well 0 rows $substrate] [dict create bulk VDD well 1 rows $well]
}

proc nenmix::top_layout::bias_block {sizing} {
    variable bias_ports
    nenmix::reference_layout::draw [plan $sizing] $bias_ports right {VSS bias rf_gate_p rf_gate_n lo_common}
}

proc nenmix::top_layout::rule {name} {
    variable rule
    if {[dict exists $rule $name]} {
        return [dict get $rule $name]
    }
    nenmix::layout::rule $name
}

proc nenmix::top_layout::paint {layer x0 y0 x1 y1} {
    nenmix::layout::paint $layer $x0 $y0 $x1 $y1
}

# a square via with its landings on both metals
proc nenmix::top_layout::cut {via x y} {
    set lower [dict get {via1 m1 via2 m2 via3 m3} $via]
    set upper [dict get {via1 m2 via2 m3 via3 m4} $via]
    set half [expr {[rule pad] / 2.0}]
    foreach layer [list $lower $upper] {
        paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    nenmix::layout::via $via $x $y [dict get {via1 0.26 via2 0.3 via3 0.32} $via]
}

proc nenmix::top_layout::stack {x y from to} {
    set vias {via1 via2 via3}
    set first [lsearch {m1 m2 m3} $from]
    set last [expr {[lsearch {m2 m3 m4} $to]}]
    foreach via [lrange $vias $first $last] {
        cut $via $x $y
    }
}

proc nenmix::top_layout::hline {layer y x0 x1 {width {}}} {
    if {$width eq {}} {
        set width [rule line]
    }
    set half [expr {$width / 2.0}]
    paint $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc nenmix::top_layout::vline {layer x y0 y1 {width {}}} {
    if {$width eq {}} {
        set width [rule line]
    }
    set half [expr {$width / 2.0}]
    paint $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# an m4 drop from a point on met3 to a met3 line
proc nenmix::top_layout::drop {x from to} {
    cut via3 $x $from
    cut via3 $x $to
    vline m4 $x $from $to [rule drop]
}

proc nenmix::top_layout::label {net layer x0 y0 x1 y1} {
    nenmix::layout::pin $net $layer $x0 $y0 $x1 $y1
}

# the footprint of a column of mim units; the generator anchors a column at its top unit
proc nenmix::top_layout::mim_size {size} {
    foreach key {width length} {
        if {[dict get $size $key] > $nenmix::top::mim_side} {
            error "top: a capacitor side of [dict get $size $key] um is more than the $nenmix::top::mim_side um of one cap_mim_m3_1"
        }
    }
    set width [dict get $size width]
    set length [dict get $size length]
    set units [expr {[dict exists $size units] ? [dict get $size units] : 1}]
    set unit [expr {$length + [rule mim_plate]}]
    if {$units > 1} {
        set height [expr {$units * $unit + ($units - 1) * [rule mim_spacing] + 2.0 * [rule mim_rim]}]
        set anchor [expr {($units - 1) * ($unit + [rule mim_spacing]) + [rule mim_rim]}]
    } else {
        set height $unit
        set anchor 0.0
    }
    dict create width [expr {$width + [rule mim_side]}] height $height anchor $anchor units $units \
        rim [expr {$units > 1 ? [rule mim_rim] : 0.0}]
}

# the core's gate and lo pins carry top-level names inside the top cell, so
# that no label of the core names a different net than the same label above
proc nenmix::top_layout::renamed {script} {
    lmap line $script {
        string map {"label LOP " "label lo_gate_p " "label LON " "label lo_gate_n "
            "label RFP " "label rf_gate_p " "label RFN " "label rf_gate_n "} $line
    }
}

# capacitor columns: an rf capacitor at the foot of a column reaches the gate
# lines below, an lo capacitor or the filter at its head reaches the lines above
proc nenmix::top_layout::arrangements {} {
    set heads {coupling_lo_p coupling_lo_n filter}
    set result {}
    foreach p [concat {{}} $heads] {
        foreach n [concat {{}} $heads] {
            if {$p ne {} && $p eq $n} {
                continue
            }
            set columns [list [list coupling_rf_p $p] [list coupling_rf_n $n]]
            foreach head $heads {
                if {$head ni [list $p $n]} {
                    lappend columns [list {} $head]
                }
            }
            lappend result $columns
        }
    }
    return $result
}

# columns placed first fit in the free met3: between the blocks' spine lanes,
# past the last block, and above the core where the core is lower than the
# rest; a span is {left right floor}, and a column with an rf capacitor at its
# foot needs a span that reaches down to the blocks
proc nenmix::top_layout::pack {shapes columns spans bottom high} {
    set gap [rule column_gap]
    set cursors [lmap span $spans {lindex $span 0}]
    set placed {}
    set reach 0.0
    foreach column $columns {
        lassign $column foot head
        set width 0.0
        set height [expr {$head eq "coupling_lo_p" ? [rule lo_raise] - $gap : -$gap}]
        foreach name [list $foot $head] {
            if {$name ne {}} {
                set width [expr {max($width, [dict get $shapes $name width])}]
                set height [expr {$height + $gap + [dict get $shapes $name height]}]
            }
        }
        if {$head eq "filter"} {
            set width [expr {$width + [rule filter_side]}]
        }
        set low [expr {$foot ne {} ? $bottom : $bottom + $high - $height}]
        set index 0
        foreach span $spans cursor $cursors {
            lassign $span left right floor
            if {$cursor + $width <= $right && $floor <= $low + 1e-9} {
                break
            }
            incr index
        }
        if {$index == [llength $spans]} {
            return {}
        }
        set x [lindex $cursors $index]
        lappend placed [list $x $foot $head]
        lset cursors $index [expr {$x + $width + $gap}]
        set reach [expr {max($reach, $x + $width)}]
    }
    list $placed $reach
}

# the tallest column of an arrangement
proc nenmix::top_layout::tallest {shapes columns} {
    set gap [rule column_gap]
    set tallest 0.0
    foreach column $columns {
        set height [expr {"coupling_lo_p" in $column ? [rule lo_raise] - $gap : -$gap}]
        foreach name $column {
            if {$name ne {}} {
                set height [expr {$height + $gap + [dict get $shapes $name height]}]
            }
        }
        set tallest [expr {max($tallest, $height)}]
    }
    return $tallest
}

# the Magic script body for the top cell, after its three subcells
proc nenmix::top_layout::core {sizing} {
    variable mim
    set top [dict get $sizing top]
    set core [nenmix::layout::core $sizing]
    set reference [nenmix::reference_layout::core $sizing]
    set bias [bias_block $sizing]
    set ::nenmix::layout::script {}
    set ::nenmix::layout::pins {}
    set pitch [rule line_pitch]

    # the blocks, each at its own origin; the reference and the bias block
    # start 0.8 um in, at the edge of their wells
    set y0 [expr {4 * $pitch + [rule cap_clear] + 0.5}]
    set core_x [rule corridor]
    set reference_x [expr {$core_x + [dict get $core width] + [rule block_gap] - 0.8}]
    set bias_x [expr {$reference_x + [dict get $reference width] + [rule block_gap] - 0.8}]
    set blocks_right [expr {$bias_x + [dict get $bias width] - 0.8}]
    set blocks_high [expr {max([dict get $core height], [dict get $reference height], [dict get $bias height])}]

    # capacitors over the blocks' met3, clear of their spine lanes
    set keep [rule lane_keep]
    set core_span [list [expr {$core_x + [rule core_left]}] [expr {$core_x + [dict get $core width] - [rule core_right]}] \
        [expr {$y0 + [dict get $core height] + [rule core_clear]}]]
    set spans [list $core_span \
        [list [expr {$reference_x + [lindex [dict get $reference lane] 1] + $keep}] \
            [expr {$bias_x + [lindex [dict get $bias lane] 0] - $keep}] $y0] \
        [list [expr {$bias_x + [lindex [dict get $bias lane] 1] + $keep}] Inf $y0]]
    set shapes {}
    foreach {name size} {coupling_lo_p lo_coupling coupling_lo_n lo_coupling filter if_filter \
            coupling_rf_p rf_coupling coupling_rf_n rf_coupling} {
        dict set shapes $name [dict merge [mim_size [dict get $top $size]] [dict create size [dict get $top $size]]]
    }
    set best {}
    foreach columns [arrangements] {
        set high [expr {max($blocks_high + 1.0, [tallest $shapes $columns])}]
        set packed [pack $shapes $columns $spans $y0 $high]
        if {$packed eq {}} {
            continue
        }
        lassign $packed placed reach
        set wide [expr {max($blocks_right, $reach)}]
        set cost [expr {$wide * ($high + [rule overhead])}]
        if {$best eq {} || $cost < [lindex $best 0] - 1e-6} {
            set best [list $cost $placed $high $wide]
        }
    }
    lassign $best - placed high wide
    set blocks_top [expr {$y0 + $high}]
    set columns {}
    foreach column $placed {
        lassign $column x foot head
        if {$foot ne {}} {
            dict set columns $foot [dict merge [dict get $shapes $foot] [dict create x $x y $y0 end foot]]
        }
        if {$head ne {}} {
            set shape [dict get $shapes $head]
            set raise [expr {$head eq "coupling_lo_p" ? [rule lo_raise] : 0.0}]
            dict set columns $head [dict merge $shape \
                [dict create x $x y [expr {$blocks_top + $raise - [dict get $shape height]}] end head]]
        }
    }

    nenmix::layout::emit "# blocks"
    foreach {cell x} [list mixer_core $core_x ptat_reference $reference_x mixer_bias $bias_x] {
        nenmix::layout::emit "getcell $cell child 0 0 parent [nenmix::layout::um $x] [nenmix::layout::um $y0]"
    }

    # bottom channel, VSS next to the blocks
    set bottom {}
    foreach net {VSS bias rf_gate_p rf_gate_n} index {1 2 3 4} {
        dict set bottom $net [expr {$y0 - [rule cap_clear] - ($index - 1) * $pitch - [rule line] / 2.0}]
    }

    # lo strip on met2 and met1 just over the lo capacitors, each lo line
    # between VSS lines; the lo_p capacitor sits one line pitch higher, so
    # that each top plate reaches its line with a via stack that clears the
    # bottom plate by the capm spacing
    set shield [rule shield_pitch]
    set units [dict get $shapes coupling_lo_n units]
    set over [expr {($units > 1 ? [rule mim_rim] : 0.0) - [rule cap_clear] - [rule pad] / 2.0 - 0.05}]
    set strip {}
    foreach key {low middle high upper roof} index {-1 0 1 2 3} {
        dict set strip $key [expr {$blocks_top - $over + $index * $shield}]
    }

    # top channel over the strip, clear of the raised capacitor
    set first [expr {max($blocks_top + [rule lo_raise] + [rule cap_clear] + [rule line] / 2.0,
        [dict get $strip upper] + [rule pad] / 2.0 + 0.35 + [rule line] / 2.0)}]
    set upper {}
    set index 0
    foreach net {VDD IFP IFN VSS} {
        dict set upper $net [expr {$first + $index * $pitch}]
        incr index
    }
    set channel_top [expr {[dict get $upper VSS] + [rule line] / 2.0}]

    nenmix::layout::emit "# capacitors"
    dict for {name column} $columns {
        set size [dict get $column size]
        set parameters [list w [dict get $size width] l [dict get $size length] ny [dict get $column units]]
        set x [dict get $column x]
        set y [dict get $column y]
        nenmix::layout::emit "box position [nenmix::layout::um $x] [nenmix::layout::um [expr {$y + [dict get $column anchor]}]]"
        nenmix::layout::emit "magic::gencell sky130::$mim $name {*}\[dict merge \[sky130::${mim}_defaults\] [list $parameters]\]"
        nenmix::layout::emit [format {drawn %s %s %s %s %s} $name [nenmix::layout::grid $x] [nenmix::layout::grid $y] \
            [nenmix::layout::grid [dict get $column width]] [nenmix::layout::grid [dict get $column height]]]
    }

    # points of the blocks in the top cell
    set at [dict create]
    foreach {block pins x} [list core [dict get $core pins] $core_x \
            reference [dict get $reference pins] $reference_x bias [dict get $bias pins] $bias_x] {
        foreach pin $pins {
            lassign $pin net layer left low right high
            dict set at $block $net [list [expr {$x + ($left + $right) / 2.0}] [expr {$y0 + ($low + $high) / 2.0}]]
        }
    }
    set inset [expr {[rule pad] / 2.0 + 0.05}]

    # Magic's extraction leaves the generator's m4 rim apart from the top
    # plate, so every plate connection reaches well over the capacitor
    set reach [rule plate_reach]
    set riser [rule riser]
    dict for {name column} $columns {
        set x [expr {[dict get $column x] + $riser}]
        if {[dict get $column end] eq "foot"} {
            dict set columns $name plate [list $x [expr {[dict get $column y] + $reach}]]
        } else {
            dict set columns $name plate [list $x [expr {[dict get $column y] + [dict get $column height] - $reach}]]
        }
    }

    nenmix::layout::emit "# bottom channel"
    set ends [dict create]
    lassign [dict get $at core VSS] core_vss
    stack $core_vss [expr {$y0 + 1.3}] m1 m3
    vline m3 $core_vss [expr {$y0 + 1.3}] [dict get $bottom VSS]
    dict lappend ends VSS $core_vss
    foreach block {reference bias} {
        lassign [dict get $at $block VSS] x y
        vline m3 $x [expr {$y0 + $inset}] [dict get $bottom VSS]
        dict lappend ends VSS $x
    }
    foreach {block net line} {core RFP rf_gate_p core RFN rf_gate_n core BIAS bias reference IREF bias
            bias bias bias bias rf_gate_p rf_gate_p bias rf_gate_n rf_gate_n} {
        lassign [dict get $at $block $net] x y
        drop $x [expr {$y0 + $inset}] [dict get $bottom $line]
        dict lappend ends $line $x
    }

    # rf coupling: top plates down to the gate lines
    foreach name {coupling_rf_p coupling_rf_n} net {rf_gate_p rf_gate_n} {
        lassign [dict get $columns $name plate] x y
        cut via3 $x [dict get $bottom $net]
        vline m4 $x [dict get $bottom $net] $y [rule drop]
        dict lappend ends $net $x
    }

    nenmix::layout::emit "# top channel"
    set core_top [expr {$y0 + [dict get $core height]}]
    lassign [dict get $at core VDD] - y
    set x [expr {$core_x + 3.0}]
    cut via2 $x $y
    vline m3 $x $y [dict get $upper VDD]
    dict lappend ends VDD $x
    foreach block {reference bias} {
        lassign [dict get $at $block VDD] x y
        vline m3 $x [expr {$y + 0.3 - $inset}] [dict get $upper VDD]
        dict lappend ends VDD $x
    }

    # core frame to the VSS line
    set y [expr {$core_top - 0.5}]
    stack $core_vss $y m1 m4
    vline m4 $core_vss $y [dict get $upper VSS] [rule drop]
    cut via3 $core_vss [dict get $upper VSS]
    dict lappend ends VSS $core_vss

    # if lines from the core's straps down to the pins and up to the filter
    foreach net {IFP IFN} offset {2.0 0.8} {
        lassign [dict get $at core $net] - y
        set x [expr {$core_x + [dict get $core width] - $offset}]
        cut via2 $x $y
        cut via3 $x $y
        vline m4 $x [expr {[rule drop] / 2.0}] [dict get $upper $net] [rule drop]
        cut via3 $x [dict get $upper $net]
        label $net m4 [expr {$x - [rule drop] / 2.0}] 0.0 [expr {$x + [rule drop] / 2.0}] [rule pin]
        dict lappend ends $net $x
    }

    # the filter's top plate on IFP, its bottom plate on IFN from the met3 at its right side
    set filter [dict get $columns filter]
    lassign [dict get $filter plate] x y
    cut via3 $x [dict get $upper IFP]
    vline m4 $x $y [dict get $upper IFP] [rule drop]
    dict lappend ends IFP $x
    set x [expr {[dict get $filter x] + [dict get $filter width] + 0.9}]
    set y [expr {[dict get $filter y] + [dict get $filter height] - [dict get $filter rim] - 1.0}]
    hline m3 $y [expr {$x - 1.2}] $x [rule pad]
    cut via3 $x $y
    vline m4 $x $y [dict get $upper IFN] [rule drop]
    cut via3 $x [dict get $upper IFN]
    dict lappend ends IFN $x

    nenmix::layout::emit "# lo lines"
    lassign [lmap index {0 1 2 3 4} {expr {1.0 + $index * $shield}}] c0 c1 c2 c3 c4
    lassign [dict get $at core LOP] - lop_y
    lassign [dict get $at core LON] - lon_y
    set edge [expr {$core_x + 0.3}]

    # the capacitors' top plates rise to their lines in the strip
    set far 0.0
    foreach name {coupling_lo_p coupling_lo_n} line {upper middle} {
        set line_y [dict get $strip $line]
        lassign [dict get $columns $name plate] x y
        vline m4 $x $y $line_y [rule drop]
        cut via3 $x $line_y
        cut via2 $x $line_y
        set far [expr {max($far, $x + 1.2)}]
        dict set strip_end $line $x
    }
    hline m2 [dict get $strip upper] $c1 [dict get $strip_end upper]
    vline m2 $c1 [dict get $strip upper] $lop_y
    hline m2 $lop_y $c1 $edge
    hline m2 [dict get $strip middle] $c3 [dict get $strip_end middle]
    vline m2 $c3 [dict get $strip middle] $lon_y
    hline m2 $lon_y $c3 $edge

    # shields on both sides, turning into the core with each line, and the plane below;
    # the core's buses have VSS lines 0.7 um outside and 0.6 um inside
    set below [expr {$lop_y - 0.7}]
    set above [expr {$lon_y + 0.7}]
    set shields [list \
        [list $c0 $below [dict get $strip roof]] \
        [list $c2 [expr {$lop_y + 0.6}] [dict get $strip high]] \
        [list $c4 $above [dict get $strip low]]]
    foreach shield_line $shields {
        lassign $shield_line x low high
        vline m2 $x $low $high
        for {set y [expr {$low + 1.0}]} {$y < $high} {set y [expr {$y + [rule stitch]}]} {
            cut via1 $x $y
        }
    }
    foreach {corner y} [list $c0 $below $c2 [expr {$lop_y + 0.6}] $c2 [expr {$lon_y - 0.6}] $c4 $above] {
        hline m2 $y $corner $edge
    }
    foreach key {roof high low} corner [list $c0 $c2 $c4] {
        set y [dict get $strip $key]
        hline m2 $y $corner $far
        for {set x [expr {$corner + [rule stitch]}]} {$x < $far} {set x [expr {$x + [rule stitch]}]} {
            cut via1 $x $y
        }
        cut via1 $far $y
    }
    paint m1 [expr {$c0 - 0.4}] [expr {$below - 0.4}] [expr {$core_x + 1.45}] [dict get $strip low]
    paint m1 [expr {$c0 - 0.4}] [expr {[dict get $strip low] - 0.6}] [expr {$far + 0.4}] [expr {[dict get $strip roof] + 0.6}]
    set ceiling [expr {max([dict get $strip roof] + 0.6, $channel_top)}]

    # lo gate bias resistors hang from the corners where the lines turn into
    # the core; each lo head is a contact under its line, the other heads on
    # lo_common meet below and run to the bias block under the bottom channel
    set resistor [dict get $top bias_resistor]
    set span [expr {[dict get $resistor length] - [nenmix::reference_layout::rule strip_delta] +
        2.0 * [nenmix::reference_layout::rule strip_contact]}]
    set head [expr {[nenmix::reference_layout::rule strip_contact] / 2.0}]
    set half [expr {[dict get $resistor width] / 2.0}]
    set commons {}
    foreach name {bias_lo_p bias_lo_n} x [list $c1 [expr {$edge - 1.1}]] y [list $lop_y $lon_y] {
        set foot [expr {$y + $head - $span}]
        nenmix::layout::emit [format {place %s sky130::%s {w %s l %s guard 0 vias 0} %s %s %s %s} $name \
            [dict get $resistor model] [dict get $resistor width] [dict get $resistor length] \
            [nenmix::layout::grid [expr {$x - $half}]] [nenmix::layout::grid $foot] \
            [nenmix::layout::grid [dict get $resistor width]] [nenmix::layout::grid $span]]
        # the plane keeps the wide-metal spacing from the contact
        nenmix::layout::emit "box values [nenmix::layout::um [expr {$x - 0.47}]] [nenmix::layout::um [expr {$y - 0.47}]] [nenmix::layout::um [expr {$x + 0.47}]] [nenmix::layout::um [expr {$y + 0.47}]]"
        nenmix::layout::emit "erase m1"
        nenmix::layout::via mcon $x $y 0.17 0.17
        nenmix::layout::via via1 $x $y 0.26 0.26
        paint m1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        set common [expr {$foot + $head}]
        nenmix::layout::via mcon $x $common 0.17 0.17
        paint m1 [expr {$x - 0.17}] [expr {$common - 0.17}] [expr {$x + 0.17}] [expr {$common + 0.17}]
        lappend commons [list $x $common]
    }
    lassign $commons low_head high_head
    set join_y [lindex $low_head 1]
    vline m1 [lindex $high_head 0] [lindex $high_head 1] $join_y 0.34
    hline m1 $join_y [lindex $low_head 0] [lindex $high_head 0] 0.34
    set run_x [expr {([lindex $low_head 0] + [lindex $high_head 0]) / 2.0}]
    cut via1 $run_x $join_y
    set run_y [expr {$y0 - 0.7}]
    vline m2 $run_x $join_y $run_y
    lassign [dict get $at bias lo_common] bias_x
    hline m2 $run_y $run_x $bias_x
    cut via2 $bias_x $run_y
    vline m3 $bias_x $run_y [expr {$y0 + $inset}]

    nenmix::layout::emit "# channel lines"
    dict for {net line_y} $bottom {
        hline m3 $line_y [tcl::mathfunc::min {*}[dict get $ends $net]] [tcl::mathfunc::max {*}[dict get $ends $net]]
    }
    dict for {net line_y} $upper {
        hline m3 $line_y [tcl::mathfunc::min {*}[dict get $ends $net]] [tcl::mathfunc::max {*}[dict get $ends $net]]
    }

    nenmix::layout::emit "# ports"
    set x [expr {$core_x + 3.0}]
    label VDD m3 [expr {$x - 0.2}] [expr {[dict get $upper VDD] - 0.2}] [expr {$x + 0.2}] [expr {[dict get $upper VDD] + 0.2}]
    label VSS m3 [expr {$core_vss - 0.2}] [expr {[dict get $bottom VSS] - 0.2}] [expr {$core_vss + 0.2}] [expr {[dict get $bottom VSS] + 0.2}]
    foreach name {coupling_lo_p coupling_lo_n coupling_rf_p coupling_rf_n} net {LOP LON RFP RFN} {
        set column [dict get $columns $name]
        set x [expr {[dict get $column x] + 1.0}]
        set y [expr {[dict get $column y] + [dict get $column height] - [dict get $column rim] - 1.0}]
        label $net m3 $x $y [expr {$x + 0.6}] [expr {$y + 0.6}]
    }

    set right [expr {max($wide, $far + 0.4)}]
    dict create script $nenmix::layout::script width $right height $ceiling \
        core $core reference $reference bias $bias columns $columns
}

# the whole Magic script: the three blocks as cells of their own, then the top cell
proc nenmix::top_layout::magic_script {sizing gds} {
    variable check
    set drawn [core $sizing]
    set body {}
    foreach {cell part} {mixer_core core ptat_reference reference mixer_bias bias} {
        lappend body "cellname create $cell" "load $cell" "box values 0 0 0 0"
        set script [dict get $drawn $part script]
        if {$cell eq "mixer_core"} {
            set script [renamed $script]
        }
        lappend body {*}$script
    }
    lappend body "load mixer" "box values 0 0 0 0" {*}[split [string trim $check] \n] {*}[dict get $drawn script]
    nenmix::layout::wrap mixer $body $gds
}

proc nenmix::top_layout::build {sizing gds} {
    set gds [file normalize $gds]
    nenmix::layout::run mixer [magic_script $sizing $gds] $gds
}
