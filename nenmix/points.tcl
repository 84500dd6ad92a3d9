namespace eval nenmix::points {
    variable groups {rf quad tail}
    variable quantities {current_ua_per_um gm_id vgs vdsat ft_ghz}
}

# one unit finger of each group at its first-cut bias, at the corner of an operating-point case
proc nenmix::points::measure {sizing name folder} {
    variable groups
    variable quantities
    if {![dict exists $nenmix::optest::cases $name]} {
        error "no case $name"
    }
    set corner [dict get $nenmix::optest::cases $name]
    set lines [list "* unit_points at $name"]
    lappend lines {*}[nenmix::spice::models [dict get $corner process] [dict get $corner passives]]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines {*}[nenmix::spice::parameters $sizing]
    lappend lines "xstrip strip 0 0 [dict get $sizing load model] l=[dict get $sizing load length]"
    lappend lines ".include \"[file normalize [file join $nenmix::home design unit_points.sp]]\"" .end

    file mkdir $folder
    set channel [open [file join $folder unit_points.sp] w]
    puts $channel [join $lines \n]
    close $channel
    lassign [nenmix::spice::simulate $folder unit_points.sp points] text
    set found [nenmix::spice::parse $text]
    set values {}
    foreach group $groups {
        foreach quantity $quantities {
            dict set values $group $quantity [nenmix::spice::value $found ${quantity}_$group]
        }
    }
    dict set values load_strip_ohm [nenmix::spice::value $found load_strip_ohm]
    return $values
}

proc nenmix::command::points {args} {
    set source [option args -sizing build/mixer.sizing.tcl]
    set output [option args -o build/points]
    set name [option args -case tt]
    done $args

    set values [nenmix::points::measure [nenmix::sizing::read $source] $name [file join $output $name]]
    puts [format "%-5s %9s %7s %7s %7s %7s" group "uA/um" gm/ID V_GS V_DSsat fT_GHz]
    foreach group $nenmix::points::groups {
        puts [format "%-5s %9.2f %7.2f %7.3f %7.3f %7.1f" $group {*}[dict values [dict get $values $group]]]
    }
    puts [format "load strip %.1f ohm" [dict get $values load_strip_ohm]]
}
