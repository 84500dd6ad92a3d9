namespace eval nenmix::layout {
    variable nfet sky130_fd_pr__nfet_01v8

    # target row length; row counts follow from it and the finger counts
    variable row_target 30.0

    # sky130 geometry in um, the generator's own where it draws devices
    variable rule {
        diffusion_space 0.28
        contact_offset 0.145
        pad_offset 0.275
        pad_half 0.165
        split_length 0.26
        finger_floor 0.185
        tap 0.5
        contact_metal 0.115
        landing 0.06
        idle_pad 0.2
        clearance 0.5
        strip_clearance 0.6
        strip_space 1.3
        strip_pad 1.0
        strip_end 2.08
        track 0.3
        track_pitch 0.6
        if_bus 0.6
        vdd_bus 1.6
        spine 0.4
        spine_pitch 0.8
        via1 0.26
        via2 0.3
        stub_overhang 0.05
        gap 1.0
        margin 1.0
        pin 0.6
    }

    variable script {}
    variable tracks {}
    variable requests {}

    # every gencell is checked against the footprint the layout assumed
    variable prologue {units internal
snap internal
drc off
cellname create @cell@
load @cell@
box values 0 0 0 0
box position 1um 1um
set perum [lindex [box values] 0]

proc place {cell device params x y width height} {
    box position ${x}um ${y}um
    magic::gencell $device $cell {*}[dict merge [${device}_defaults] $params]
    select cell $cell
    set drawn [lmap value [box values] {expr {$value / double($::perum)}}]
    select clear
    set expected [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
    foreach a $drawn b $expected {
        if {abs($a - $b) > 0.0025} {
            error "$cell: $device drew $drawn um, the layout expects $expected um"
        }
    }
}
}
}

proc nenmix::layout::rule {name} {
    variable rule
    dict get $rule $name
}

proc nenmix::layout::grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc nenmix::layout::um {value} {
    format %.3fum [grid $value]
}

proc nenmix::layout::emit {line} {
    variable script
    lappend script $line
}

proc nenmix::layout::paint {layer x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set top [expr {max($y0, $y1)}]
    emit "box values [um $left] [um $bottom] [um $right] [um $top]"
    emit "paint $layer"
}

proc nenmix::layout::via {layer x y {width {}} {height {}}} {
    if {$width eq {}} {
        set width [rule $layer]
    }
    if {$height eq {}} {
        set height $width
    }
    paint $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via1 with met1 landing along a vertical wire and met2 along a horizontal one
proc nenmix::layout::via1 {x y} {
    set half [expr {[rule via1] / 2.0}]
    set long [expr {$half + [rule landing]}]
    paint m1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    paint m2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    via via1 $x $y
}

# a horizontal met2 strap, remembered so that spines can land on it
proc nenmix::layout::strap {group net y x0 x1 {height {}}} {
    variable tracks
    if {$height eq {}} {
        set height [rule track]
    }
    paint m2 $x0 [expr {$y - $height / 2.0}] $x1 [expr {$y + $height / 2.0}]
    lappend tracks [dict create group $group net $net y $y x0 $x0 x1 $x1]
}

proc nenmix::layout::pin {name layer x0 y0 x1 y1} {
    variable pins
    lappend pins [list $name $layer $x0 $y0 $x1 $y1]
    paint $layer $x0 $y0 $x1 $y1
    emit "label $name FreeSans 0.2um 0 0 0 c $layer"
    emit "port make"
}

# p tap ring with contacts and a met1 strap; the box is its outer edge
proc nenmix::layout::ring {x0 y0 x1 y1} {
    set tap [rule tap]
    foreach {layer inset width} [list psd 0 $tap psc 0.165 0.17 li 0.05 0.4 mcon 0.165 0.17 m1 0.05 0.4] {
        set a0 [expr {$x0 + $inset}]
        set b0 [expr {$y0 + $inset}]
        set a1 [expr {$x1 - $inset}]
        set b1 [expr {$y1 - $inset}]
        paint $layer $a0 $b0 $a1 [expr {$b0 + $width}]
        paint $layer $a0 [expr {$b1 - $width}] $a1 $b1
        paint $layer $a0 $b0 [expr {$a0 + $width}] $b1
        paint $layer [expr {$a1 - $width}] $b0 $a1 $b1
    }
}

# centre line of a ring's met1 strap on the given side
proc nenmix::layout::strap_line {box side} {
    lassign $box x0 y0 x1 y1
    switch -- $side {
        left {expr {$x0 + [rule tap] / 2.0}}
        right {expr {$x1 - [rule tap] / 2.0}}
        bottom {expr {$y0 + [rule tap] / 2.0}}
        top {expr {$y1 - [rule tap] / 2.0}}
    }
}

# footprint of a gencell nfet as Magic draws it, relative to its centre
proc nenmix::layout::unit {width length fingers} {
    set effective $length
    if {$fingers > 1 && $length < [rule finger_floor]} {
        set effective [rule finger_floor]
    }
    # Magic rounds the half gate up to its 5 nm grid
    set half [expr {ceil($effective / 2.0 / 0.005 - 1e-6) * 0.005}]
    set pitch [expr {2.0 * ($half + [rule contact_offset])}]
    set split [expr {$fingers > 1 && $length < [rule split_length]}]
    set columns {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend columns [expr {($column - $fingers / 2.0) * $pitch}]
    }
    set pads {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {($finger + 0.5 - $fingers / 2.0) * $pitch}]
        if {!$split || $finger % 2 == 0} {
            lappend pads [list $x bottom]
        }
        if {!$split || $finger % 2 == 1} {
            lappend pads [list $x top]
        }
    }
    set reach [expr {$width / 2.0 + [rule pad_offset]}]
    dict create fingers $fingers length $length width $width pitch $pitch \
        span [expr {$fingers * $pitch + 2.0 * [rule contact_offset]}] \
        height [expr {2.0 * ($reach + [rule pad_half])}] \
        columns $columns pads $pads pad_reach $reach split $split
}

# ABBA rows, mirrored row to row, a dummy finger at each end
proc nenmix::layout::pattern {name fingers unit rows} {
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$name fingers must be a whole number, not '$fingers'"
    }
    set quantum [expr {2 * $unit}]
    if {$fingers % $quantum} {
        error "$name fingers $fingers do not fill ABBA groups of two $unit-finger units per device"
    }
    set groups [expr {$fingers / $quantum}]
    if {$rows < 1 || $groups % $rows} {
        error "$name: $groups ABBA groups do not divide into $rows rows"
    }
    set sequences {}
    for {set row 0} {$row < $rows} {incr row} {
        set group [expr {$row % 2 ? {b a a b} : {a b b a}}]
        set sequence d
        for {set index 0} {$index < $groups / $rows} {incr index} {
            lappend sequence {*}$group
        }
        lappend sequence d
        lappend sequences $sequence
    }
    return $sequences
}

# one device in every position, a dummy finger at each end
proc nenmix::layout::column {name fingers unit rows} {
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$name fingers must be a whole number, not '$fingers'"
    }
    if {$fingers % ($unit * $rows)} {
        error "$name fingers $fingers do not fill $rows rows of $unit-finger units"
    }
    set sequence [concat d [lrepeat [expr {$fingers / $unit / $rows}] a] d]
    lrepeat $rows $sequence
}

proc nenmix::layout::row_length {sequence unit dummy} {
    set length 0.0
    foreach token $sequence {
        set model [expr {$token eq "d" ? $dummy : $unit}]
        set length [expr {$length + [dict get $model span]}]
    }
    expr {$length + ([llength $sequence] - 1) * [rule diffusion_space]}
}

# the row count whose row length comes closest to the target
proc nenmix::layout::rows {name fingers unit pitch target {kind pattern}} {
    $kind $name $fingers $unit 1
    set quantum [expr {$kind eq "pattern" ? 2 * $unit : $unit}]
    set blocks [expr {$fingers / $quantum}]
    set best {}
    for {set rows 1} {$rows <= $blocks} {incr rows} {
        if {$blocks % $rows} {
            continue
        }
        set units [expr {$blocks / $rows * ($kind eq "pattern" ? 4 : 1)}]
        set length [expr {$units * $pitch}]
        set miss [expr {abs($length - $target)}]
        if {$best eq {} || $miss < [lindex $best 1] - 1e-9} {
            set best [list $rows $miss]
        }
    }
    lindex $best 0
}

proc nenmix::layout::mos_array_size {spec} {
    set sequences [dict get $spec rows]
    set length [row_length [lindex $sequences 0] [dict get $spec unit] [dict get $spec dummy]]
    set border [expr {2.0 * ([rule tap] + [rule clearance])}]
    set count [llength $sequences]
    set channel [expr {[llength [dict get $spec gates]] * [rule track_pitch]}]
    set height [expr {$border + ($count + 1) * $channel + $count * [dict get $spec unit height]}]
    list [expr {$length + $border}] $height
}

# a transistor array inside its own guard ring
proc nenmix::layout::mos_array {group spec box} {
    variable nfet
    lassign $box x0 y0 x1 y1
    set unit [dict get $spec unit]
    set dummy [dict get $spec dummy]
    set sequences [dict get $spec rows]
    set gates [dict get $spec gates]
    set straps [dict get $spec straps]
    set roles [dict get $spec roles]
    set source [dict get $spec source]
    set width [dict get $unit width]
    set length [dict get $unit length]
    set height [dict get $unit height]
    set pitch [rule track_pitch]
    set channel [expr {[llength $gates] * $pitch}]
    set inner [expr {[rule tap] + [rule clearance]}]
    set row_length [row_length [lindex $sequences 0] $unit $dummy]
    set left [expr {($x0 + $x1 - $row_length) / 2.0}]
    set base [expr {$y0 + $inner}]
    set left_strap [strap_line $box left]
    set right_strap [strap_line $box right]

    ring $x0 $y0 $x1 $y1

    # A gate contacted at both ends would meet the next row's other gate in
    # the channel, so such fingers are wired at the top only. The bottom pads
    # are then widened to the met1 minimum area.
    set pads [dict get $unit pads]
    set idle {}
    if {[llength $gates] > 1 && ![dict get $unit split]} {
        set idle [lsearch -all -inline -index 1 $pads bottom]
        set pads [lsearch -all -inline -index 1 $pads top]
    }

    # element positions, shared by every row
    set positions {}
    set x $left
    foreach token [lindex $sequences 0] {
        set model [expr {$token eq "d" ? $dummy : $unit}]
        lappend positions [expr {$x + [dict get $model span] / 2.0}]
        set x [expr {$x + [dict get $model span] + [rule diffusion_space]}]
    }
    set span_left [expr {[lindex $positions 1] - [dict get $unit span] / 2.0 - 0.1}]
    set span_right [expr {[lindex $positions end-1] + [dict get $unit span] / 2.0 + 0.1}]

    # gate straps in every channel
    set channel_tracks {}
    for {set index 0} {$index <= [llength $sequences]} {incr index} {
        set bottom [expr {$base + $index * ($channel + $height)}]
        set lines {}
        foreach net $gates {
            set y [expr {$bottom + $pitch / 2.0 + [llength $lines] * $pitch}]
            strap $group $net $y $span_left $span_right
            lappend lines $y
        }
        lappend channel_tracks $lines
    }

    set row 0
    foreach sequence $sequences {
        set bottom [expr {$base + ($row + 1) * $channel + $row * $height}]
        set centre [expr {$bottom + $height / 2.0}]

        # source and drain straps over the fingers
        set strap_y {}
        set count [llength $straps]
        set index 0
        foreach net $straps {
            set y [expr {$centre + ($index - ($count - 1) / 2.0) * $pitch}]
            dict lappend strap_y $net $y
            if {$net eq "VSS"} {
                strap $group $net $y [expr {$left_strap - 0.2}] [expr {$right_strap + 0.2}]
                via1 $left_strap $y
                via1 $right_strap $y
            } else {
                strap $group $net $y $span_left $span_right
            }
            incr index
        }

        set element 0
        foreach token $sequence x $positions {
            set name ${group}_${row}_$element
            incr element
            if {$token eq "d"} {
                set model $dummy
                set fingers 1
            } else {
                set model $unit
                set fingers [dict get $unit fingers]
            }
            set span [dict get $model span]
            emit [format {place %s sky130::%s {w %s l %s nf %d guard 0} %s %s %s %s} \
                $name $nfet $width $length $fingers \
                [grid [expr {$x - $span / 2.0}]] [grid $bottom] [grid $span] [grid $height]]

            if {$token eq "d"} {
                # gate, source and drain tied to the ring
                set half [expr {[dict get $dummy pitch] / 2.0 + [rule contact_metal]}]
                set reach [expr {[dict get $dummy pad_reach] + [rule contact_metal]}]
                paint m1 [expr {$x - $half}] [expr {$centre - $reach}] [expr {$x + $half}] [expr {$centre + $reach}]
                set side [expr {$x < ($x0 + $x1) / 2.0 ? $left_strap : $right_strap}]
                paint m1 $x [expr {$centre - 0.3}] $side [expr {$centre + 0.3}]
                continue
            }

            set role [dict get $roles $token]
            set column 0
            foreach offset [dict get $unit columns] {
                set net [expr {$column % 2 ? [dict get $role drain] : $source}]
                foreach y [dict get $strap_y $net] {
                    via1 [expr {$x + $offset}] $y
                }
                incr column
            }
            foreach pad $idle {
                set offset [lindex $pad 0]
                set y [expr {$centre - [dict get $unit pad_reach]}]
                paint m1 [expr {$x + $offset - [rule idle_pad]}] [expr {$y - [rule contact_metal]}] \
                    [expr {$x + $offset + [rule idle_pad]}] [expr {$y + [rule contact_metal]}]
            }
            set track [lsearch -exact $gates [dict get $role gate]]
            foreach pad $pads {
                lassign $pad offset side
                if {$side eq "top"} {
                    set from [expr {$centre + [dict get $unit pad_reach]}]
                    set to [lindex $channel_tracks [expr {$row + 1}] $track]
                    set end [expr {$to + [rule via1] / 2.0 + [rule stub_overhang]}]
                } else {
                    set from [expr {$centre - [dict get $unit pad_reach]}]
                    set to [lindex $channel_tracks $row $track]
                    set end [expr {$to - [rule via1] / 2.0 - [rule stub_overhang]}]
                }
                set stub_x [expr {$x + $offset}]
                paint m1 [expr {$stub_x - [rule via1] / 2.0}] $from [expr {$stub_x + [rule via1] / 2.0}] $end
                via1 $stub_x $to
            }
        }
        incr row
    }
    list $span_left $span_right
}

# res_high_po strips, interleaved, with a dummy strip at each side
proc nenmix::layout::strips {count} {
    set sequence d
    for {set index 0} {$index < $count} {incr index} {
        lappend sequence {*}[expr {$index % 2 ? {b a} : {a b}}]
    }
    lappend sequence d
}

proc nenmix::layout::load_size {sizing} {
    set count [expr {2 * [dict get $sizing load strips] + 2}]
    set width [dict get $sizing load width]
    set border [expr {2.0 * ([rule tap] + [rule strip_clearance])}]
    list [expr {$count * $width + ($count - 1) * [rule strip_space] + $border}] \
        [expr {[dict get $sizing load length] + 2.0 * [rule strip_end] + $border}]
}

proc nenmix::layout::load_array {sizing box right} {
    lassign $box x0 y0 x1 y1
    set model [dict get $sizing load model]
    set width [dict get $sizing load width]
    set length [dict get $sizing load length]
    set height [expr {$length + 2.0 * [rule strip_end]}]
    set sequence [strips [dict get $sizing load strips]]
    set row_length [expr {[llength $sequence] * $width + ([llength $sequence] - 1) * [rule strip_space]}]
    set left [expr {($x0 + $x1 - $row_length) / 2.0}]
    set bottom [expr {$y0 + [rule tap] + [rule strip_clearance]}]
    set centre [expr {$bottom + $height / 2.0}]
    set pad [expr {$length / 2.0 + [rule strip_pad]}]
    set low [expr {$centre - $pad}]
    set high [expr {$centre + $pad}]

    ring $x0 $y0 $x1 $y1

    # IF buses over the lower terminals, VDD over the upper ones
    set buses [dict create a [expr {$low - 0.45}] b [expr {$low + 0.45}]]
    strap load IFP [dict get $buses a] [expr {$x0 + [rule tap]}] $right [rule if_bus]
    strap load IFN [dict get $buses b] [expr {$x0 + [rule tap]}] $right [rule if_bus]
    strap load VDD $high 0 $right [rule vdd_bus]
    pin IFP m2 [expr {$right - [rule pin]}] [expr {[dict get $buses a] - [rule if_bus] / 2.0}] \
        $right [expr {[dict get $buses a] + [rule if_bus] / 2.0}]
    pin IFN m2 [expr {$right - [rule pin]}] [expr {[dict get $buses b] - [rule if_bus] / 2.0}] \
        $right [expr {[dict get $buses b] + [rule if_bus] / 2.0}]
    pin VDD m2 0 [expr {$high - [rule vdd_bus] / 2.0}] [rule pin] [expr {$high + [rule vdd_bus] / 2.0}]

    set element 0
    foreach token $sequence {
        set x [expr {$left + $element * ($width + [rule strip_space]) + $width / 2.0}]
        emit [format {place load_%d sky130::%s {w %s l %s guard 0} %s %s %s %s} \
            $element $model $width $length \
            [grid [expr {$x - $width / 2.0}]] [grid $bottom] [grid $width] [grid $height]]
        incr element
        if {$token eq "d"} {
            set side [expr {$x < ($x0 + $x1) / 2.0 ? [strap_line $box left] : [strap_line $box right]}]
            foreach y [list $low $high] {
                paint m1 $x [expr {$y - 0.5}] $side [expr {$y + 0.5}]
            }
            continue
        }
        via via1 $x [dict get $buses $token] 2.0 0.4
        via via1 $x $high 2.0 1.0
    }
}

proc nenmix::layout::request {net count groups {pin {}}} {
    variable requests
    lappend requests [dict create net $net count $count groups $groups pin $pin]
}

# vertical met3 spines on columns of their own, with via2 onto every strap of the net
proc nenmix::layout::spines {width} {
    variable tracks
    variable requests
    set pitch [rule spine_pitch]
    set margin [expr {[rule via2] / 2.0 + 0.1}]
    set taken {}

    # the narrowest window chooses first
    set windows {}
    foreach request $requests {
        set low -1e9
        set high 1e9
        foreach group [dict get $request groups] {
            set found 0
            foreach track $tracks {
                if {[dict get $track group] eq $group && [dict get $track net] eq [dict get $request net]} {
                    set low [expr {max($low, [dict get $track x0])}]
                    set high [expr {min($high, [dict get $track x1])}]
                    set found 1
                }
            }
            if {!$found} {
                error "no [dict get $request net] strap in $group"
            }
        }
        lappend windows [list [expr {$low + $margin}] [expr {$high - $margin}] $request]
    }
    set windows [lsort -real -command {apply {{a b} {
        expr {[lindex $a 1] - [lindex $a 0] < [lindex $b 1] - [lindex $b 0] ? -1 : 1}
    }}} $windows]

    foreach window $windows {
        lassign $window low high request
        set net [dict get $request net]
        set count [dict get $request count]
        for {set index 0} {$index < $count} {incr index} {
            set target [expr {$low + ($index + 0.5) * ($high - $low) / $count}]
            set best {}
            for {set column 0} {$column * $pitch + $pitch / 2.0 < $width} {incr column} {
                set x [expr {$column * $pitch + $pitch / 2.0}]
                if {$x < $low || $x > $high || $column in $taken} {
                    continue
                }
                if {$best eq {} || abs($x - $target) < abs([lindex $best 1] - $target)} {
                    set best [list $column $x]
                }
            }
            if {$best eq {}} {
                error "no free spine column for $net between [grid $low] and [grid $high] um"
            }
            lappend taken [lindex $best 0]
            spine $request [lindex $best 1] [expr {$index == 0}]
        }
    }
}

proc nenmix::layout::spine {request x first} {
    variable tracks
    set net [dict get $request net]
    set margin [expr {[rule via2] / 2.0 + 0.1}]
    set landings {}
    set reached {}
    foreach track $tracks {
        if {[dict get $track net] ne $net} {
            continue
        }
        if {$x < [dict get $track x0] + $margin || $x > [dict get $track x1] - $margin} {
            continue
        }
        lappend landings [dict get $track y]
        lappend reached [dict get $track group]
    }
    foreach group [dict get $request groups] {
        if {$group ni $reached} {
            error "spine for $net at [grid $x] um misses $group"
        }
    }
    set landings [lsort -real $landings]
    set half [expr {[rule spine] / 2.0}]
    set bottom [expr {[lindex $landings 0] - [rule via2] / 2.0 - 0.05}]
    set top [expr {[lindex $landings end] + [rule via2] / 2.0 + 0.05}]
    if {[dict get $request pin] ne {}} {
        set bottom 0.0
    }
    paint m3 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    foreach y $landings {
        via via2 $x $y
    }
    if {[dict get $request pin] ne {} && $first} {
        pin $net m3 [expr {$x - $half}] 0.0 [expr {$x + $half}] [rule pin]
    }
}

proc nenmix::layout::specs {sizing} {
    variable row_target
    set width [dict get $sizing unit_width]
    if {$width < 2.0 * ([rule track_pitch] + [rule via1] / 2.0 + [rule landing])} {
        error "unit_width $width is too narrow for three straps over a finger"
    }
    set specs {}
    foreach group {rf_pair quad tail} {
        set length [dict get $sizing $group length]
        set fingers [dict get $sizing $group fingers]
        set unit [unit $width $length 2]
        set dummy [unit $width $length 1]
        set pitch [expr {[dict get $unit span] + [rule diffusion_space]}]
        if {$group eq "tail"} {
            set count [rows $group $fingers 2 $pitch $row_target column]
            set sequences [column $group $fingers 2 $count]
        } else {
            set target [expr {$group eq "quad" ? ($row_target - [rule gap]) / 2.0 : $row_target}]
            set count [rows $group $fingers 2 $pitch $target]
            set sequences [pattern $group $fingers 2 $count]
        }
        dict set specs $group [dict create unit $unit dummy $dummy rows $sequences]
    }

    set rf [dict get $specs rf_pair]
    dict set rf gates {RFP RFN}
    dict set rf straps {switch_p tail switch_n}
    dict set rf source tail
    dict set rf roles {a {gate RFP drain switch_p} b {gate RFN drain switch_n}}

    set quad [dict get $specs quad]
    dict set quad gates {LOP LON}
    set quad_p $quad
    dict set quad_p straps {IFP switch_p IFN}
    dict set quad_p source switch_p
    dict set quad_p roles {a {gate LOP drain IFP} b {gate LON drain IFN}}
    set quad_n $quad
    dict set quad_n straps {IFN switch_n IFP}
    dict set quad_n source switch_n
    dict set quad_n roles {a {gate LOP drain IFN} b {gate LON drain IFP}}

    set tail [dict get $specs tail]
    dict set tail gates {BIAS}
    dict set tail straps {VSS tail VSS}
    dict set tail source VSS
    dict set tail roles {a {gate BIAS drain tail}}

    dict create rf $rf quad_p $quad_p quad_n $quad_n tail $tail
}

# LOP leaves the quad on the bottom channel's LOP strap and LON on the top
# channel's LON strap, each carried west to the cell edge and across the gap
# between the two halves. The nearest strap of the other net is replaced by a
# VSS line wherever the bus leaves a half, the VSS line on the far side runs
# over the ring, and a met1 plane lies under the bus outside the halves.
proc nenmix::layout::lo_buses {box_p span_p span_n} {
    lassign $box_p x0 y0 - y1
    lassign $span_p left_p right_p
    lassign $span_n left_n right_n
    set pitch [rule track_pitch]
    set width [rule track]
    set inner [expr {[rule tap] + [rule clearance]}]
    set bottom_bus [expr {$y0 + $inner + $pitch / 2.0}]
    set top_bus [expr {$y1 - $inner - $pitch / 2.0}]
    set keep 0.45

    foreach {net bus side} [list LOP $bottom_bus 1 LON $top_bus -1] {
        set near [expr {$bus + $side * $pitch}]
        set far [expr {$bus - $side * 0.7}]
        paint m2 0 [expr {$bus - $width / 2.0}] $left_p [expr {$bus + $width / 2.0}]
        paint m2 $right_p [expr {$bus - $width / 2.0}] $left_n [expr {$bus + $width / 2.0}]
        pin $net m2 0 [expr {$bus - $width / 2.0}] [rule pin] [expr {$bus + $width / 2.0}]

        # the far line over the ring, the near line only where the bus is outside a half
        paint m2 0 [expr {$far - $width / 2.0}] $right_n [expr {$far + $width / 2.0}]
        set near_pieces [list [list 0 [expr {$left_p - $keep}]] \
            [list [expr {$right_p + $keep}] [expr {$left_n - $keep}]]]
        foreach piece $near_pieces {
            lassign $piece a b
            paint m2 $a [expr {$near - $width / 2.0}] $b [expr {$near + $width / 2.0}]
        }

        # plane from the ring to past the near line, west of the halves and between them
        set low [expr {min($far, $near) - 0.2}]
        set high [expr {max($far, $near) + 0.15}]
        foreach piece [list [list 0 [expr {$left_p - 0.5}]] [list [expr {$right_p + 0.5}] [expr {$left_n - 0.5}]]] {
            lassign $piece a b
            paint m1 $a $low $b $high
            foreach line [list $far $near] {
                for {set x [expr {$a + 0.4}]} {$x < $b - 0.3} {set x [expr {$x + 2.0}]} {
                    via1 $x $line
                }
            }
        }
    }
}

# the Magic script body for mixer_core
proc nenmix::layout::core {sizing} {
    variable script {}
    variable tracks {}
    variable requests {}
    variable pins {}
    nenmix::sizing::check $sizing
    set specs [specs $sizing]
    set gap [rule gap]
    set margin [rule margin]

    # floorplan, tail at the bottom and loads at the top
    lassign [mos_array_size [dict get $specs tail]] tail_width tail_height
    lassign [mos_array_size [dict get $specs rf]] rf_width rf_height
    lassign [mos_array_size [dict get $specs quad_p]] quad_width quad_height
    lassign [load_size $sizing] load_width load_height
    set block [expr {max($tail_width, $rf_width, 2.0 * $quad_width + $gap, $load_width)}]
    set block [expr {ceil($block / 0.1) * 0.1}]
    set half [expr {($block - $gap) / 2.0}]
    set x0 $margin
    set x1 [expr {$margin + $block}]
    set right [expr {$x1 + $margin}]

    set y $margin
    set tail_box [list $x0 $y $x1 [expr {$y + $tail_height}]]
    set y [expr {$y + $tail_height + $gap}]
    set rf_box [list $x0 $y $x1 [expr {$y + $rf_height}]]
    set y [expr {$y + $rf_height + $gap}]
    set quad_p_box [list $x0 $y [expr {$x0 + $half}] [expr {$y + $quad_height}]]
    set quad_n_box [list [expr {$x1 - $half}] $y $x1 [expr {$y + $quad_height}]]
    set y [expr {$y + $quad_height + $gap}]
    set load_box [list $x0 $y $x1 [expr {$y + $load_height}]]
    set top [expr {$y + $load_height + $margin}]

    emit "# tail"
    mos_array tail [dict get $specs tail] $tail_box
    emit "# rf pair"
    mos_array rf [dict get $specs rf] $rf_box
    emit "# switching quad"
    set quad_p_span [mos_array quad_p [dict get $specs quad_p] $quad_p_box]
    set quad_n_span [mos_array quad_n [dict get $specs quad_n] $quad_n_box]
    emit "# loads"
    load_array $sizing $load_box $right

    emit "# lo buses"
    lo_buses $quad_p_box $quad_p_span $quad_n_span

    emit "# vss frame"
    set frame_bottom [lindex $tail_box 1]
    foreach side {left right} {
        set line [strap_line $tail_box $side]
        paint m1 [expr {$line - 0.2}] $frame_bottom [expr {$line + 0.2}] [lindex $load_box 3]
    }
    set line [strap_line $tail_box left]
    pin VSS m1 [expr {$line - 0.2}] $frame_bottom [expr {$line + 0.2}] [expr {$frame_bottom + [rule pin]}]

    emit "# spines"
    request RFP 2 rf bottom
    request RFN 2 rf bottom
    request BIAS 2 tail bottom
    request tail 3 {rf tail}
    request switch_p 2 {rf quad_p}
    request switch_n 2 {rf quad_n}
    foreach group {quad_p quad_n} {
        request LOP 1 [list $group]
        request LON 1 [list $group]
        request IFP 2 [list $group load]
        request IFN 2 [list $group load]
    }
    spines $right

    dict create script $script width $right height $top pins $pins
}

proc nenmix::layout::magic_script {sizing gds} {
    wrap mixer_core [dict get [core $sizing] script] $gds
}

# the prologue, the body and the gds write, stopping at the first error
proc nenmix::layout::wrap {cell body gds} {
    variable prologue
    set lines [list [string map [list @cell@ $cell] $prologue] "if \{\[catch \{"]
    foreach line $body {
        lappend lines "    $line"
    }
    lappend lines \
        "    select top cell" \
        "    gds write [list $gds]" \
        "\} message\]\} \{" \
        "    puts stderr \"$cell: \$message\"" \
        {    exit 1} \
        "\}" \
        "exit 0"
    return "[join $lines \n]\n"
}

proc nenmix::layout::build {sizing gds} {
    run mixer_core [magic_script $sizing [file normalize $gds]] $gds
}

# run a Magic script for one cell in build/layout, where its log is kept
proc nenmix::layout::run {cell text gds} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set folder [file normalize build/layout]
    set gds [file normalize $gds]
    file mkdir $folder [file dirname $gds]
    file delete -force $gds
    set path [file join $folder $cell.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    set log [file join $folder $cell.log]
    set errors [file join $folder $cell.err]
    set here [pwd]
    set start [clock milliseconds]
    nenmix::progress::say "layout: drawing $cell"
    cd $folder
    set status [catch {
        nenmix::progress::run "layout: $cell" [list magic -dnull -noconsole -rcfile $rc $path < /dev/null 2> $errors]
    } message]
    cd $here
    nenmix::gmid::write $log $message
    set channel [open $errors]
    set complaint [string trim [read $channel]]
    close $channel
    if {$status || $complaint ne {}} {
        error "magic failed, see $log\n[expr {$complaint ne {} ? $complaint : $message}]"
    }
    if {![file exists $gds]} {
        error "magic wrote no $gds, see $log"
    }
    nenmix::progress::say "layout: $cell drawn in [nenmix::progress::seconds $start] s"
}

proc nenmix::command::layout {args} {
    set input [option args -sizing build/mixer.sizing.tcl]
    set output [option args -o build/gds/mixer_core.gds]
    set reference [option args -reference build/gds/ptat_reference.gds]
    set top [option args -top build/gds/mixer.gds]
    done $args
    set sizing [nenmix::sizing::read $input]
    nenmix::layout::build $sizing $output
    nenmix::reference_layout::build $sizing $reference
    nenmix::top_layout::build $sizing $top
    foreach path [list $output $reference $top] {
        puts "wrote $path"
    }
}
