# pull "-name value" out of an argument list
proc nenmix::command::option {argumentsName name default} {
    upvar 1 $argumentsName arguments
    set index [lsearch -exact $arguments $name]
    if {$index < 0} {
        return $default
    }
    if {$index + 1 >= [llength $arguments]} {
        error "$name needs a value"
    }
    set value [lindex $arguments $index+1]
    set arguments [lreplace $arguments $index $index+1]
    return $value
}

proc nenmix::command::done {arguments} {
    if {[llength $arguments]} {
        error "unknown arguments: $arguments"
    }
}

proc nenmix::command::netlist {args} {
    set input [option args -sizing build/mixer.sizing.tcl]
    set output [option args -o build/netlist/mixer_core.spice]
    set reference [option args -reference build/netlist/ptat_reference.spice]
    set top [option args -top build/netlist/mixer.spice]
    done $args
    set sizing [nenmix::sizing::read $input]
    nenmix::netlist::write $sizing $output $input
    nenmix::reference::write $sizing $reference $input
    nenmix::top::write $sizing $top $input
}

proc nenmix::command::gmid {args} {
    set source [option args -sizing build/mixer.sizing.tcl]
    set output [option args -o $nenmix::gmid::folder]
    set runs [option args -runs build/gmid]
    set jobs [option args -jobs [nenmix::spice::cores]]
    set processes [option args -process {}]
    set temperatures [option args -temp {}]
    done $args

    set width [dict get [nenmix::sizing::read $source] unit_width]
    set start [clock milliseconds]
    lassign [nenmix::gmid::build $output $runs $width $jobs $processes $temperatures] written seconds
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    nenmix::gmid::write [file join $output tables.txt] "[join [lmap path $written {file tail $path}] \n]\n"
    puts [format "%d tables in %s from %d ngspice runs, %d at once: %.1f s wall, %.1f s cpu" \
        [llength $written] $output [expr {[llength $written] / 5}] $jobs $wall $seconds]
}

proc nenmix::command::cut {args} {
    set command [concat nenmix cut $args]
    set input [option args -table ""]
    set output [option args -o ""]
    set vsb [split [option args -vsb 0.0] ,]
    set vgs [split [option args -vgs 0,1.8] ,]
    set ie [split [option args -ie 1e-7,1e-4] ,]
    done $args
    if {$input eq "" || $output eq ""} {
        error "cut needs -table and -o"
    }
    nenmix::gmid::cut $input $output [dict create vsb $vsb vgs $vgs ie $ie] $command
}

# the tables' figures for the rf pair finger at the first cut's bias and for the pnp pair
proc nenmix::command::tablefigures {args} {
    set source [option args -sizing build/mixer.sizing.tcl]
    set folder [option args -tables $nenmix::gmid::folder]
    done $args
    set sizing [nenmix::sizing::read $source]
    nenmix::gmid::folder $folder

    set length [dict get $sizing rf_pair length]
    set density [expr {1000.0 * [dict get $sizing bias tail_ma] / 2 / [nenmix::sizing::width $sizing rf_pair]}]
    set vds [expr {[dict get $sizing headroom switch_source] - [dict get $sizing headroom tail_vds]}]
    set vsb [dict get $sizing headroom tail_vds]
    puts [format "rf pair finger, nfet_01v8 l %s, at %.2f A/m (uA/um), V_DS %.2f V, V_SB %.2f V" $length $density $vds $vsb]
    puts [format "%-7s %8s %7s %9s %7s   %s" corner "V_GS" "gm/I_D" "f_T GHz" gamma "delta V_BE at 1, 3, 10 uA (mV)"]
    foreach corner {tt_27 ss_m40 ff_125} {
        set point [nenmix::gmid::point nfet_01v8 $length $corner -vds $vds -vsb $vsb -id_w $density]
        set gamma [nenmix::gmid::gamma nfet_01v8 $length $corner -vds $vds -vsb $vsb -id_w $density]
        set deltas [lmap current {1e-6 3e-6 10e-6} {format %.1f [expr {1e3 * [nenmix::gmid::delta_vbe $corner $current]}]}]
        puts [format "%-7s %8.3f %7.2f %9.1f %7.2f   %s" $corner [dict get $point vgs] [dict get $point gm_id] \
            [expr {[dict get $point ft] / 1e9}] $gamma [join $deltas {, }]]
    }
}
