namespace eval nenmix::reference_layout {
    variable nfet sky130_fd_pr__nfet_01v8
    variable lvt sky130_fd_pr__nfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8
    variable ports {VDD VSS IREF}

    # target row length; the r3 strips are split into rows from it
    variable row_target 36.0

    # sky130 geometry in um, the generators' own where they draw devices
    variable rule {
        well_edge 0.18
        nfet_floor 0.13
        pfet_floor 0.31
        nfet_roof 0.57
        pfet_roof 0.81
        nfet_pad 0.275
        pfet_pad 0.32
        column_offset 0.145
        element_gap 0.3
        model_gap 0.6
        kind_gap 1.0
        strip_gap 0.48
        strip_contact 2.16
        strip_delta 0.16
        pnp_gap 0.45
        stub 0.26
        stub_start 0.1
        landing 0.19
        slot 0.46
        zone_gap 0.6
        slot_edge 0.5
        channel_floor 1.0
        track_end 0.3
        track_gap 0.3
        spine_edge 1.0
        spine_keepout 0.5
        array_gap 1.5
        well_overlap 0.2
        mcon 0.17
        bridge_half 0.2
    }

    # fixed pnp layouts, emitter in the middle; the collector and base rings
    # are li only, so contacts are dropped on their left sides
    variable pnp {
        sky130_fd_pr__pnp_05v5_W0p68L0p68 3.98
        sky130_fd_pr__pnp_05v5_W3p40L3p40 6.7
    }
    variable pnp_contacts {0.385 1.125}
    variable pnp_bridge {0.24 1.27}
}

proc nenmix::reference_layout::rule {name} {
    variable rule
    if {[dict exists $rule $name]} {
        return [dict get $rule $name]
    }
    nenmix::layout::rule $name
}

proc nenmix::reference_layout::grid {value} {
    nenmix::layout::grid $value
}

# elements: one gencell each, with the nets on its terminals

# gates under the split length would be contacted on alternate sides
proc nenmix::reference_layout::mos {name model width length columns gates {dummy 0}} {
    if {$length < [rule split_length]} {
        error "$name: gate length $length um is under [rule split_length] um, which this layout cannot contact from the top"
    }
    if {[llength $columns] != [llength $gates] + 1} {
        error "$name: [llength $gates] gates need [expr {[llength $gates] + 1}] columns, not [llength $columns]"
    }
    dict create kind mos name $name model $model width $width length $length \
        fingers [llength $gates] columns $columns gates $gates dummy $dummy
}

proc nenmix::reference_layout::dummy {name model width length net} {
    mos $name $model $width $length [list $net $net] [list $net] 1
}

proc nenmix::reference_layout::strip {name model width length top bottom {dummy 0}} {
    dict create kind strip name $name model $model width $width length $length top $top bottom $bottom dummy $dummy
}

proc nenmix::reference_layout::bipolar {name model emitter} {
    variable pnp
    if {![dict exists $pnp $model]} {
        error "$name: no fixed layout is known for $model"
    }
    dict create kind pnp name $name model $model emitter $emitter dummy 0
}

# one device: its fingers in two-finger units around a drain, an odd one alone
proc nenmix::reference_layout::units {drain gate fingers} {
    set units [lrepeat [expr {$fingers / 2}] [list $drain $gate 2]]
    if {$fingers % 2} {
        lappend units [list $drain $gate 1]
    }
    return $units
}

# two-finger units in mirrored rounds (a b c c b a ...), single fingers at the ends
proc nenmix::reference_layout::interleave {groups} {
    set doubles {}
    set singles {}
    set rounds 0
    foreach group $groups {
        set pairs [lsearch -all -inline -index 2 $group 2]
        lappend doubles $pairs
        lappend singles {*}[lsearch -all -inline -index 2 $group 1]
        set rounds [expr {max($rounds, [llength $pairs])}]
    }
    set sequence {}
    for {set round 0} {$round < $rounds} {incr round} {
        foreach pairs [expr {$round % 2 ? [lreverse $doubles] : $doubles}] {
            if {$round < [llength $pairs]} {
                lappend sequence [lindex $pairs $round]
            }
        }
    }
    if {[llength $singles]} {
        set sequence [linsert $sequence 0 [lindex $singles 0]]
    }
    if {[llength $singles] > 1} {
        lappend sequence {*}[lrange $singles 2 end] [lindex $singles 1]
    }
    return $sequence
}

# positions of count items spread evenly over total places, symmetric about the middle
proc nenmix::reference_layout::spread {count total} {
    set positions {}
    for {set index 0} {$index < $count} {incr index} {
        lappend positions [expr {int(floor(($index + 0.5) * $total / double($count)))}]
    }
    return $positions
}

# the few spread through the many, order kept within each
proc nenmix::reference_layout::scatter {few many} {
    set total [expr {[llength $few] + [llength $many]}]
    set places [spread [llength $few] $total]
    set sequence {}
    for {set place 0} {$place < $total} {incr place} {
        if {$place in $places} {
            set few [lassign $few item]
        } else {
            set many [lassign $many item]
        }
        lappend sequence $item
    }
    return $sequence
}

# one gencell for units that share a source; a single finger inside the
# sequence cannot share a drain, so it is drawn as a gencell of its own
proc nenmix::reference_layout::bank {name model width length source units} {
    set last [expr {[llength $units] - 1}]
    set inner {}
    set alone {}
    set index 0
    foreach unit $units {
        if {[lindex $unit 2] == 1 && $index != 0 && $index != $last} {
            lappend alone $unit
        } else {
            lappend inner $unit
        }
        incr index
    }

    set columns {}
    set gates {}
    set index 0
    foreach unit $inner {
        lassign $unit drain gate fingers
        if {$fingers == 1 && $index == 0 && [llength $inner] > 1} {
            lappend columns $drain $source
            lappend gates $gate
        } elseif {$fingers == 1} {
            if {![llength $columns]} {
                lappend columns $source
            }
            lappend gates $gate
            lappend columns $drain
        } else {
            if {![llength $columns]} {
                lappend columns $source
            }
            lappend gates $gate $gate
            lappend columns $drain $source
        }
        incr index
    }

    set elements {}
    if {[llength $gates]} {
        lappend elements [mos $name $model $width $length $columns $gates]
    }
    set index 0
    foreach unit $alone {
        lassign $unit drain gate
        lappend elements [mos ${name}_[incr index] $model $width $length [list $source $drain] [list $gate]]
    }
    return $elements
}

# a bank between two dummies of its own model and size, tied to the bulk
proc nenmix::reference_layout::guarded {name model width length source units bulk} {
    concat [list [dummy ${name}_dummy_left $model $width $length $bulk]] \
        [bank $name $model $width $length $source $units] \
        [list [dummy ${name}_dummy_right $model $width $length $bulk]]
}

# series strips from first to last, each joined to the next at alternate ends;
# a strip is {top bottom}
proc nenmix::reference_layout::chain {prefix count first last} {
    set strips {}
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? $first : "${prefix}_[expr {$index - 1}]"}]
        set to [expr {$index == $count ? $last : "${prefix}_$index"}]
        lappend strips [expr {$index % 2 ? [list $from $to] : [list $to $from]}]
    }
    return $strips
}

proc nenmix::reference_layout::strip_row {prefix model width length strips} {
    set row [list [strip ${prefix}_dummy_left $model $width $length VSS VSS 1]]
    set index 0
    foreach pair $strips {
        lassign $pair top bottom
        lappend row [strip ${prefix}_[incr index] $model $width $length $top $bottom]
    }
    lappend row [strip ${prefix}_dummy_right $model $width $length VSS VSS 1]
}

# the arrays, bottom up, each a list of rows, each row a list of elements
proc nenmix::reference_layout::plan {sizing} {
    variable nfet
    variable lvt
    variable pfet
    variable row_target
    set reference [dict get $sizing reference]
    foreach entry {source cascode_bias pair pair_load sink converter_pair converter_load output
            compensation startup_pull startup_sense startup_switch} {
        set $entry [list [dict get $reference $entry width] [dict get $reference $entry length]]
    }
    set fingers [dict get $reference source fingers]

    # core resistors: r1 spread through r2, one array of unit strips
    set resistor [dict get $reference unit_resistor]
    set order [scatter [chain r1 [dict get $reference r1_units] eb er] [chain r2 [dict get $reference r2_units] ptat VSS]]
    set core_row [strip_row rx [dict get $resistor model] [dict get $resistor width] [dict get $resistor length] $order]
    lappend core_row [bipolar q_small [dict get $reference pnp small] ea] \
        [bipolar q_large [dict get $reference pnp large] er]

    # r3 in rows of equal length
    set load [dict get $sizing load]
    set count [dict get $reference r3_strips]
    set pitch [expr {[dict get $load width] + [rule strip_gap]}]
    set rows [expr {max(1, int(ceil($count * $pitch / $row_target)))}]
    set per [expr {int(ceil($count / double($rows)))}]
    set strips [chain r3 $count vr VSS]
    set substrate {}
    for {set row 0} {$row * $per < $count} {incr row} {
        lappend substrate [strip_row r3_[expr {$row + 1}] [dict get $load model] [dict get $load width] \
            [dict get $load length] [lrange $strips [expr {$row * $per}] [expr {($row + 1) * $per - 1}]]]
    }
    lappend substrate $core_row

    # n devices
    set converter_loads [interleave [list [units bm bm 1] [units po bm 1]]]
    lappend substrate [concat \
        [bank converter_load $nfet {*}$converter_load VSS $converter_loads] \
        [list [mos startup $nfet {*}$startup_switch {VSS pg} st]]]
    set pair_fingers [dict get $reference pair fingers]
    set sink_fingers [dict get $reference sink fingers]
    set pairs [interleave [list [units am eb $pair_fingers] [units pg ea $pair_fingers]]]
    set sinks [interleave [list [units at nb $sink_fingers] [units nb nb $sink_fingers] \
        [units vc nb [expr {max(1, $sink_fingers / 2)}]]]]
    lappend substrate [concat \
        [guarded pair $lvt {*}$pair at $pairs VSS] \
        [guarded sink $nfet {*}$sink VSS $sinks VSS] \
        [list [mos startup_sense $nfet {*}$startup_sense {VSS st} ea]]]

    # p devices in one well
    set mirrors [interleave [list [units ca pg $fingers] [units cb pg $fingers] [units cc pg $fingers]]]
    set mirrors [concat [units nb pg $fingers] $mirrors [units bt pg $fingers]]
    set row [guarded mirror $pfet {*}$source VDD $mirrors VDD]
    foreach branch {a b c} top {ea eb ptat} {
        lappend row {*}[bank cascode_$branch $pfet {*}$source c$branch [units $top vc $fingers]]
    }
    lappend row {*}[bank pair_load $pfet {*}$pair_load VDD [interleave [list [units am am 1] [units pg am 1]]]]
    lappend row {*}[bank cascode_bias $pfet {*}$cascode_bias VDD [units vc vc 1]]
    set well [list $row]

    set converters [dict get $reference converter_pair fingers]
    set converter [interleave [list [units bm vr $converters] [units po ptat $converters]]]
    lappend well [concat [guarded converter $pfet {*}$converter_pair bt $converter VDD] \
        [list [mos startup_pull $pfet {*}$startup_pull {VDD st} VSS]]]

    # the sense units spread through the output units, odd fingers at the ends
    set sense [units vr po [dict get $reference output fingers]]
    set drive [units IREF po [expr {[dict get $reference output fingers] * [dict get $reference output ratio]}]]
    set outputs [concat [lsearch -all -inline -index 2 $sense 1] \
        [scatter [lsearch -all -inline -index 2 $sense 2] [lsearch -all -inline -index 2 $drive 2]] \
        [lsearch -all -inline -index 2 $drive 1]]
    lappend well [guarded output $pfet {*}$output VDD $outputs VDD]

    set caps [dict get $reference compensation fingers]
    lappend well [bank compensation $pfet {*}$compensation VDD \
        [concat [units VDD pg $caps] [units VDD po $caps]]]

    list [dict create bulk VSS well 0 rows $substrate] [dict create bulk VDD well 1 rows $well]
}

# Magic rounds the half gate up to its 5 nm grid
proc nenmix::reference_layout::pitch {length} {
    set half [expr {ceil($length / 2.0 / 0.005 - 1e-6) * 0.005}]
    expr {2.0 * ($half + [rule column_offset])}
}

# drain and source area and perimeter of the drawn transistors, as Magic extracts them: a
# diffusion column between two fingers is split between them, an end column is its finger's own.
# A dict by model, width, length, gate and the sorted pair of column nets, each entry the finger
# count and, by net, the area and perimeter summed over the fingers.
proc nenmix::reference_layout::junctions {arrays} {
    set result {}
    foreach array $arrays {
        foreach row [dict get $array rows] {
            foreach element $row {
                if {[dict get $element kind] ne "mos" || [dict get $element dummy]} {
                    continue
                }
                set width [dict get $element width]
                set length [dict get $element length]
                set columns [dict get $element columns]
                set last [expr {[llength $columns] - 1}]
                set inner [expr {[pitch $length] - $length}]
                set end [expr {$inner / 2.0 + [rule column_offset]}]
                set index 0
                foreach gate [dict get $element gates] {
                    set sides [lrange $columns $index [expr {$index + 1}]]
                    set key [junction_key [dict get $element model] $width $length $gate {*}$sides]
                    if {![dict exists $result $key]} {
                        dict set result $key [dict create fingers 0 nets {}]
                    }
                    set entry [dict get $result $key]
                    dict incr entry fingers
                    foreach column [list $index [expr {$index + 1}]] net $sides {
                        set shared [expr {$column > 0 && $column < $last}]
                        set span [expr {$shared ? $inner : $end}]
                        set share [expr {$shared ? 2.0 : 1.0}]
                        set area [expr {$width * $span / $share}]
                        set perimeter [expr {2.0 * ($width + $span) / $share}]
                        if {[dict exists $entry nets $net]} {
                            lassign [dict get $entry nets $net] before around
                            set area [expr {$area + $before}]
                            set perimeter [expr {$perimeter + $around}]
                        }
                        dict set entry nets $net [list $area $perimeter]
                    }
                    dict set result $key $entry
                    incr index
                }
            }
        }
    }
    return $result
}

proc nenmix::reference_layout::junction_key {model width length gate drain source} {
    list $model [format %.6g $width] [format %.6g $length] $gate [lsort [list $drain $source]]
}

# the ad, pd, as and ps of one finger of a schematic device, the means over its drawn fingers;
# drain and source on one net share its total equally
proc nenmix::reference_layout::junction {junctions name model width length drain gate source fingers} {
    set key [junction_key $model $width $length $gate $drain $source]
    if {![dict exists $junctions $key]} {
        error "$name: the layout draws no $model of $width by $length um with gate $gate between $drain and $source"
    }
    set entry [dict get $junctions $key]
    if {[dict get $entry fingers] != $fingers} {
        error "$name: the schematic has $fingers fingers and the layout draws [dict get $entry fingers]"
    }
    set values {}
    foreach side {d s} net [list $drain $source] {
        lassign [dict get $entry nets $net] area perimeter
        if {$drain eq $source} {
            set area [expr {$area / 2.0}]
            set perimeter [expr {$perimeter / 2.0}]
        }
        lappend values a$side [format %.6g [expr {$area / $fingers}]] \
            p$side [format %.6g [expr {$perimeter / $fingers}]]
    }
    return $values
}

# size and terminals of an element relative to its lower left corner;
# a terminal is {x y side net}, side up or down, y where its stub starts
proc nenmix::reference_layout::footprint {element} {
    variable pnp
    variable pnp_contacts
    switch -- [dict get $element kind] {
        mos {
            set type [expr {[string match *pfet* [dict get $element model]] ? "pfet" : "nfet"}]
            set edge [expr {$type eq "pfet" ? [rule well_edge] : 0.0}]
            set floor [rule ${type}_floor]
            set width [dict get $element width]
            set length [dict get $element length]
            set fingers [dict get $element fingers]

            set pitch [pitch $length]
            set terminals {}
            set index 0
            foreach net [dict get $element columns] {
                set x [expr {$edge + [rule column_offset] + $index * $pitch}]
                lappend terminals [list $x [expr {$floor + min([rule stub_start], $width / 2.0)}] down $net]
                incr index
            }
            set index 0
            foreach net [dict get $element gates] {
                set x [expr {$edge + [rule column_offset] + ($index + 0.5) * $pitch}]
                lappend terminals [list $x [expr {$floor + $width + [rule ${type}_pad]}] up $net]
                incr index
            }
            dict create width [expr {$fingers * $pitch + 2.0 * ([rule column_offset] + $edge)}] \
                height [expr {$width + [rule ${type}_roof]}] terminals $terminals
        }
        strip {
            set width [dict get $element width]
            set height [expr {[dict get $element length] - [rule strip_delta] + 2.0 * [rule strip_contact]}]
            set pad [expr {[rule strip_contact] / 2.0}]
            dict create width $width height $height terminals [list \
                [list [expr {$width / 2.0}] [expr {$height - $pad}] up [dict get $element top]] \
                [list [expr {$width / 2.0}] $pad down [dict get $element bottom]]]
        }
        pnp {
            set size [dict get $pnp [dict get $element model]]
            set middle [expr {$size / 2.0}]
            dict create width $size height $size terminals [list \
                [list $middle $middle up [dict get $element emitter]] \
                [list [lindex $pnp_contacts 0] $middle down VSS]]
        }
    }
}

proc nenmix::reference_layout::gap {left right} {
    if {[dict get $left kind] ne [dict get $right kind]} {
        return [rule kind_gap]
    }
    switch -- [dict get $left kind] {
        strip {
            return [rule strip_gap]
        }
        pnp {
            return [rule pnp_gap]
        }
    }
    if {[dict get $left model] ne [dict get $right model]} {
        return [rule model_gap]
    }
    rule element_gap
}

proc nenmix::reference_layout::row_width {row} {
    set width 0.0
    set previous {}
    foreach element $row {
        if {$previous ne {}} {
            set width [expr {$width + [gap $previous $element]}]
        }
        set width [expr {$width + [dict get [footprint $element] width]}]
        set previous $element
    }
    return $width
}

proc nenmix::reference_layout::all_mos {row} {
    foreach element $row {
        if {[dict get $element kind] ne "mos"} {
            return 0
        }
    }
    return 1
}

# the ring of nenmix::layout::ring in n tap, inside an n well
proc nenmix::reference_layout::well_ring {x0 y0 x1 y1} {
    set overlap [rule well_overlap]
    nenmix::layout::paint nwell [expr {$x0 - $overlap}] [expr {$y0 - $overlap}] \
        [expr {$x1 + $overlap}] [expr {$y1 + $overlap}]
    set tap [rule tap]
    foreach {layer inset width} [list nsd 0 $tap nsc 0.165 0.17 li 0.05 0.4 mcon 0.165 0.17 m1 0.05 0.4] {
        set a0 [expr {$x0 + $inset}]
        set b0 [expr {$y0 + $inset}]
        set a1 [expr {$x1 - $inset}]
        set b1 [expr {$y1 - $inset}]
        nenmix::layout::paint $layer $a0 $b0 $a1 [expr {$b0 + $width}]
        nenmix::layout::paint $layer $a0 [expr {$b1 - $width}] $a1 $b1
        nenmix::layout::paint $layer $a0 $b0 [expr {$a0 + $width}] $b1
        nenmix::layout::paint $layer [expr {$a1 - $width}] $b0 $a1 $b1
    }
}

# pack the tracks of one zone into slots, left edge first
proc nenmix::reference_layout::pack {intervals} {
    set slots {}
    set assigned {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net left right
        set slot 0
        foreach end $slots {
            if {$end + [rule track_gap] <= $left} {
                break
            }
            incr slot
        }
        if {$slot < [llength $slots]} {
            lset slots $slot $right
        } else {
            lappend slots $right
        }
        dict set assigned $net $slot
    }
    list [llength $slots] $assigned
}

# one spine column for every net with two tracks or more and for every port,
# the busiest net first, each near the middle of its terminals and clear of
# their via1; with a side, the spines keep to the fewest columns at that edge
# of the block, which leaves the rest of its met3 to the capacitors above
proc nenmix::reference_layout::spines {terminals keys x0 x1 ports {side any}} {
    set columns {}
    for {set x [expr {$x0 + [rule spine_edge]}]} {$x <= $x1 - [rule spine_edge]} {set x [expr {$x + [rule spine_pitch]}]} {
        lappend columns [grid $x]
    }
    if {$side eq "right"} {
        set columns [lreverse $columns]
    } elseif {$side ni {any left}} {
        error "spine side must be any, left or right, not '$side'"
    }
    set order [lmap net [dict keys $keys] {list [llength [lsort -unique [dict get $keys $net]]] $net}]
    set nets {}
    foreach pair [lsort -index 0 -integer -decreasing [lsort -index 1 $order]] {
        lassign $pair tracks net
        if {$tracks >= 2 || $net in $ports} {
            lappend nets $net
        }
    }
    set count [expr {$side eq "any" ? [llength $columns] : [llength $nets]}]
    while {$count <= [llength $columns]} {
        set spines [place_spines $terminals $nets [lrange $columns 0 [expr {$count - 1}]]]
        if {[dict size $spines] == [llength $nets]} {
            return $spines
        }
        incr count
    }
    set missing [lindex [lmap net $nets {expr {[dict exists $spines $net] ? [continue] : $net}}] 0]
    error "no free spine column for $missing"
}

proc nenmix::reference_layout::place_spines {terminals nets columns} {
    set spines {}
    foreach net $nets {
        set spots [lmap terminal $terminals {
            expr {[dict get $terminal net] eq $net ? [dict get $terminal x] : [continue]}
        }]
        set target [lindex [lsort -real $spots] [expr {[llength $spots] / 2}]]
        set best {}
        foreach column $columns {
            if {$column in [dict values $spines]} {
                continue
            }
            set clear 1
            foreach spot $spots {
                if {abs($spot - $column) < [rule spine_keepout]} {
                    set clear 0
                    break
                }
            }
            if {$clear && ($best eq {} || abs($column - $target) < abs($best - $target))} {
                set best $column
            }
        }
        if {$best eq {}} {
            return $spines
        }
        dict set spines $net $best
    }
    return $spines
}

# the Magic script body for ptat_reference
proc nenmix::reference_layout::core {sizing} {
    variable ports
    nenmix::sizing::check $sizing
    draw [plan $sizing] $ports left {VSS IREF}
}

# the Magic script body for arrays of rows, ports on met3 at the edges: the
# low ones at the bottom, the others at the top
proc nenmix::reference_layout::draw {arrays ports {spine_side any} {low_ports VSS}} {
    variable pnp_contacts
    variable pnp_bridge
    set ::nenmix::layout::script {}
    set ::nenmix::layout::pins {}
    set margin [rule margin]
    set inner [expr {[rule tap] + [rule clearance]}]

    # block width from the longest row
    set longest 0.0
    foreach array $arrays {
        foreach row [dict get $array rows] {
            set longest [expr {max($longest, [row_width $row])}]
        }
    }
    set x0 $margin
    set x1 [expr {$x0 + ceil((2.0 * $inner + $longest) / 0.1) * 0.1}]
    set right [expr {$x1 + $margin}]

    # x of every element and terminal; channel c of an array lies under row c
    set placed {}
    set terminals {}
    set array_index 0
    foreach array $arrays {
        set row_index 0
        foreach row [dict get $array rows] {
            set x [grid [expr {($x0 + $x1 - [row_width $row]) / 2.0}]]
            set previous {}
            foreach element $row {
                if {$previous ne {}} {
                    set x [expr {$x + [gap $previous $element]}]
                }
                set shape [footprint $element]
                lappend placed [dict create element $element shape $shape array $array_index row $row_index x [grid $x]]
                foreach terminal [dict get $shape terminals] {
                    lassign $terminal dx dy side net
                    set channel [expr {$side eq "up" ? $row_index + 1 : $row_index}]
                    set zone [expr {$side eq "up" ? "lower" : "upper"}]
                    lappend terminals [dict create x [expr {$x + $dx}] dy $dy side $side net $net \
                        array $array_index row $row_index channel $channel zone $zone kind stub]
                }
                set x [expr {$x + [dict get $shape width]}]
                set previous $element
            }
            incr row_index
        }

        # the ring is tied to the bulk in the first and the last channel
        set bulk [dict get $array bulk]
        foreach line [list [expr {$x0 + [rule tap] / 2.0}] [expr {$x1 - [rule tap] / 2.0}]] {
            lappend terminals [dict create x $line net $bulk array $array_index channel 0 zone upper kind tie]
            lappend terminals [dict create x $line net $bulk array $array_index channel $row_index zone lower kind tie]
        }
        incr array_index
    }

    # tracks, one for each net in each zone
    set keys {}
    set xs {}
    foreach terminal $terminals {
        set key [list [dict get $terminal array] [dict get $terminal channel] [dict get $terminal zone]]
        dict lappend keys [dict get $terminal net] $key
        dict lappend xs [list {*}$key [dict get $terminal net]] [dict get $terminal x]
    }

    # a vertical met3 spine joins every track of a net, ports reach the edge
    set spines [spines $terminals $keys $x0 $x1 $ports $spine_side]
    dict for {net own} $keys {
        dict set keys $net [lsort -unique $own]
    }

    # slots in every zone
    set intervals {}
    dict for {key spots} $xs {
        set net [lindex $key end]
        if {[dict exists $spines $net]} {
            lappend spots [dict get $spines $net]
        }
        dict lappend intervals [lrange $key 0 2] [list $net \
            [expr {[tcl::mathfunc::min {*}$spots] - [rule track_end]}] \
            [expr {[tcl::mathfunc::max {*}$spots] + [rule track_end]}]]
    }
    set zones {}
    set extent {}
    dict for {zone list} $intervals {
        dict set zones $zone [pack $list]
        foreach interval $list {
            dict set extent [list {*}$zone [lindex $interval 0]] [lrange $interval 1 2]
        }
    }

    # heights, bottom up
    set y $margin
    set boxes {}
    set bases {}
    set track_y {}
    set taps {}
    set array_index 0
    foreach array $arrays {
        set rows [dict get $array rows]
        set bottom $y
        set y [expr {$y + $inner}]
        for {set channel 0} {$channel <= [llength $rows]} {incr channel} {
            set lower {0 {}}
            set upper {0 {}}
            if {[dict exists $zones [list $array_index $channel lower]]} {
                set lower [dict get $zones [list $array_index $channel lower]]
            }
            if {[dict exists $zones [list $array_index $channel upper]]} {
                set upper [dict get $zones [list $array_index $channel upper]]
            }
            # via1 landings on met1 from below and from above may meet between the zones
            set count [expr {[lindex $lower 0] + [lindex $upper 0]}]
            set height [expr {$count ? 2.0 * [rule slot_edge] + ($count - 1) * [rule slot] : [rule channel_floor]}]
            if {[lindex $lower 0] && [lindex $upper 0]} {
                set height [expr {$height + [rule zone_gap] - [rule slot]}]
            }
            dict for {net slot} [lindex $lower 1] {
                dict set track_y [list $array_index $channel lower $net] \
                    [expr {$y + [rule slot_edge] + $slot * [rule slot]}]
            }
            dict for {net slot} [lindex $upper 1] {
                dict set track_y [list $array_index $channel upper $net] \
                    [expr {$y + $height - [rule slot_edge] - $slot * [rule slot]}]
            }
            if {$channel > 0 && $channel < [llength $rows] && [all_mos [lindex $rows [expr {$channel - 1}]]]
                    && [all_mos [lindex $rows $channel]]} {
                lappend taps [list [dict get $array well] [expr {$y + $height / 2.0}]]
            }
            set y [expr {$y + $height}]
            if {$channel < [llength $rows]} {
                dict set bases [list $array_index $channel] $y
                set tallest 0.0
                foreach element [lindex $rows $channel] {
                    set tallest [expr {max($tallest, [dict get [footprint $element] height])}]
                }
                set y [expr {$y + $tallest}]
            }
        }
        set y [expr {$y + $inner}]
        lappend boxes [list $x0 $bottom $x1 $y]
        set y [expr {$y + [rule array_gap]}]
        incr array_index
    }
    set top [expr {$y - [rule array_gap] + $margin}]

    nenmix::layout::emit "# rings"
    foreach array $arrays box $boxes {
        if {[dict get $array well]} {
            well_ring {*}$box
        } else {
            nenmix::layout::ring {*}$box
        }
    }

    # Rows far from the ring would break the latch-up distance, so every
    # channel between two transistor rows holds a tap strip. It is joined to
    # the ring on li alone, which the met1 stubs cross freely.
    foreach tap $taps {
        lassign $tap well y
        lassign [expr {$well ? {nsd nsc} : {psd psc}}] diffusion contact
        set half [expr {[rule tap] / 2.0}]
        nenmix::layout::paint $diffusion $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        nenmix::layout::paint $contact [expr {$x0 + 0.165}] [expr {$y - 0.085}] [expr {$x1 - 0.165}] [expr {$y + 0.085}]
        nenmix::layout::paint li [expr {$x0 + 0.05}] [expr {$y - $half + 0.05}] [expr {$x1 - 0.05}] [expr {$y + $half - 0.05}]
    }

    nenmix::layout::emit "# devices"
    foreach item $placed {
        set element [dict get $item element]
        set shape [dict get $item shape]
        set x [dict get $item x]
        set y [dict get $bases [list [dict get $item array] [dict get $item row]]]
        set name [dict get $element name]
        set model [dict get $element model]
        switch -- [dict get $element kind] {
            mos {
                set parameters [format {w %s l %s nf %d guard 0 botc 0} \
                    [dict get $element width] [dict get $element length] [dict get $element fingers]]
            }
            strip {
                set parameters [format {w %s l %s guard 0} [dict get $element width] [dict get $element length]]
            }
            pnp {
                set parameters {}
            }
        }
        nenmix::layout::emit [format {place %s sky130::%s {%s} %s %s %s %s} $name $model $parameters \
            [grid $x] [grid $y] [grid [dict get $shape width]] [grid [dict get $shape height]]]
        if {[dict get $element kind] eq "pnp"} {
            # collector and base rings joined on met1
            set middle [expr {$y + [dict get $shape height] / 2.0}]
            foreach contact $pnp_contacts {
                nenmix::layout::via li [expr {$x + $contact}] $middle [rule mcon]
                nenmix::layout::via mcon [expr {$x + $contact}] $middle [rule mcon]
            }
            lassign $pnp_bridge from to
            nenmix::layout::paint m1 [expr {$x + $from}] [expr {$middle - [rule bridge_half]}] \
                [expr {$x + $to}] [expr {$middle + [rule bridge_half]}]
        }
    }

    nenmix::layout::emit "# stubs"
    set half [expr {[rule stub] / 2.0}]
    foreach terminal $terminals {
        set key [list [dict get $terminal array] [dict get $terminal channel] [dict get $terminal zone] [dict get $terminal net]]
        set track [dict get $track_y $key]
        set x [dict get $terminal x]
        if {[dict get $terminal kind] eq "stub"} {
            set start [expr {[dict get $bases [list [dict get $terminal array] [dict get $terminal row]]] + [dict get $terminal dy]}]
            set end [expr {[dict get $terminal side] eq "up" ? $track + [rule landing] : $track - [rule landing]}]
            nenmix::layout::paint m1 [expr {$x - $half}] $start [expr {$x + $half}] $end
        }
        nenmix::layout::via1 $x $track
    }

    # inner nets are labelled once, so that the extracted netlist keeps the
    # names of the series nodes, which lvs merges away
    nenmix::layout::emit "# tracks"
    set named $ports
    dict for {key span} $extent {
        set y [dict get $track_y $key]
        lassign $span start end
        nenmix::layout::paint m2 $start [expr {$y - [rule track] / 2.0}] $end [expr {$y + [rule track] / 2.0}]
        set net [lindex $key end]
        if {$net ni $named} {
            nenmix::layout::emit "label $net FreeSans 0.2um 0 0 0 c m2"
            lappend named $net
        }
    }

    nenmix::layout::emit "# spines"
    set half [expr {[rule spine] / 2.0}]
    set end [expr {[rule via2] / 2.0 + 0.05}]
    dict for {net x} $spines {
        set landings [lsort -real [lmap key [dict get $keys $net] {dict get $track_y [list {*}$key $net]}]]
        set low [expr {[lindex $landings 0] - $end}]
        set high [expr {[lindex $landings end] + $end}]
        if {$net in $low_ports} {
            set low 0.0
        } elseif {$net in $ports} {
            set high $top
        }
        nenmix::layout::paint m3 [expr {$x - $half}] $low [expr {$x + $half}] $high
        foreach y $landings {
            nenmix::layout::via via2 $x $y
        }
        if {$net in $low_ports} {
            nenmix::layout::pin $net m3 [expr {$x - $half}] 0.0 [expr {$x + $half}] [rule pin]
        } elseif {$net in $ports} {
            nenmix::layout::pin $net m3 [expr {$x - $half}] [expr {$top - [rule pin]}] [expr {$x + $half}] $top
        }
    }

    set xs [dict values $spines]
    set lane [list [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}]]
    dict create script $nenmix::layout::script width $right height $top placed $placed \
        spines $spines lane $lane pins $::nenmix::layout::pins
}

proc nenmix::reference_layout::build {sizing gds} {
    set gds [file normalize $gds]
    nenmix::layout::run ptat_reference \
        [nenmix::layout::wrap ptat_reference [dict get [core $sizing] script] $gds] $gds
}
