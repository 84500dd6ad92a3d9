namespace eval nenmix::netlist {
    variable ports {VDD VSS RFP RFN LOP LON IFP IFN BIAS}
    variable nfet sky130_fd_pr__nfet_01v8
}

# drain and source area and perimeter of one finger as Magic extracts the layout's two-finger
# units: the drain column between the pair is split between its two fingers, and each end
# column, at the source, is one finger's own
proc nenmix::netlist::junctions {width length} {
    set pitch [dict get [nenmix::layout::unit $width $length 2] pitch]
    set inner [expr {$pitch - $length}]
    set end [expr {($pitch - $length) / 2.0 + [nenmix::layout::rule contact_offset]}]
    format "ad=%.6g pd=%.6g as=%.6g ps=%.6g" [expr {$width * $inner / 2.0}] [expr {$inner + $width}] \
        [expr {$width * $end}] [expr {2.0 * ($end + $width)}]
}

proc nenmix::netlist::mos {name drain gate source sizing group} {
    variable nfet
    set width [dict get $sizing unit_width]
    set length [dict get $sizing $group length]
    set fingers [dict get $sizing $group fingers]
    format "x%s %s %s %s VSS %s w=%s l=%s nf=1 %s m=%d mult=%d" $name $drain $gate $source $nfet \
        $width $length [junctions $width $length] $fingers $fingers
}

proc nenmix::netlist::core {sizing {source {}}} {
    variable ports
    nenmix::sizing::check $sizing
    set lines [list "* mixer_core, written by nenmix netlist[expr {$source eq {} ? {} : " from $source"}]"]
    lappend lines ".subckt mixer_core [join $ports { }]"

    # rf pair
    lappend lines [mos rf_p switch_p RFP tail $sizing rf_pair]
    lappend lines [mos rf_n switch_n RFN tail $sizing rf_pair]

    # switching quad
    lappend lines [mos sw_1 IFP LOP switch_p $sizing quad]
    lappend lines [mos sw_2 IFN LON switch_p $sizing quad]
    lappend lines [mos sw_3 IFN LOP switch_n $sizing quad]
    lappend lines [mos sw_4 IFP LON switch_n $sizing quad]

    # loads, parallel strips
    set model [dict get $sizing load model]
    set length [dict get $sizing load length]
    for {set strip 1} {$strip <= [dict get $sizing load strips]} {incr strip} {
        lappend lines "xload_p$strip VDD IFP VSS $model l=$length"
        lappend lines "xload_n$strip VDD IFN VSS $model l=$length"
    }

    # tail
    lappend lines [mos tail tail BIAS VSS $sizing tail]
    lappend lines ".ends mixer_core"
    return "[join $lines \n]\n"
}

proc nenmix::netlist::write {sizing path {source {}}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [core $sizing $source]
    close $channel
}
