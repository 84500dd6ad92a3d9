namespace eval nenmix::command {
    # what each command does and what each of its options sets
    variable about {
        gmid {
            summary "gm/ID tables of every transistor and V_BE tables of the PNPs at the fifteen process and temperature corners"
            -sizing "sizing dict whose unit_width sets the finger that is swept"
            -o "folder of the tables"
            -runs "folder of the ngspice runs"
            -jobs "ngspice runs at once"
            -process "processes to run, all when empty"
            -temp "temperatures to run, all when empty"
        }
        cut {
            summary "a small cut of one table, for the tests"
            -table "table to cut"
            -o "cut table, with the same file name"
            -vsb "V_SB values kept, comma separated"
            -vgs "V_GS range kept, first,last"
            -ie "emitter current range kept for a PNP table, first,last"
        }
        tablefigures {
            summary "the tables' figures of one RF pair finger and of the PNP pair at three corners"
            -sizing "sizing dict that sets the finger's bias"
            -tables "folder of the tables"
        }
        headroom {
            summary "the headroom bench at every corner of the sizer on the schematic, at the slow-hot crossing on the joined netlist, and there with an rf tone at the sizer's IIP3-test swing"
            -prediction "prediction without wiring, which gives the swing"
            -netlist "joined netlist of mixer"
            -o "folder of the runs"
            -jobs "runs at once"
        }
        size {
            summary "the sizer: the sized dict and its prediction at every corner, or the held sizing's prediction"
            -design "targets and choices of the design"
            -o "sized dict"
            -prediction "prediction table with the annotated wiring"
            -plain "prediction table without wiring, for the schematic"
            -parasitics "annotated wiring capacitance"
            -tables "folder of the tables"
            -runs "folder of the passive-corner runs"
        }
        netlist {
            summary "the schematics of mixer_core, ptat_reference and mixer"
            -sizing "sized dict"
            -o "schematic of mixer_core"
            -reference "schematic of ptat_reference"
            -top "schematic of mixer"
        }
        layout {
            summary "the layouts of mixer_core, ptat_reference and mixer, drawn by Magic"
            -sizing "sized dict"
            -o "GDS of mixer_core"
            -reference "GDS of ptat_reference"
            -top "GDS of mixer"
        }
        joinfingers {
            summary "joins the fingers of Magic's extraction into one instance a device, the netlists that sign-off simulates"
            -cell "cells to join"
            -i "extracted netlist of the one cell named, in place of build/extracted"
            -o "joined netlist of the one cell named, in place of build/joined"
            -dummies "dropped leaves out every kit device whose terminals are all one net, transistors, resistors and capacitors alike; apart keeps them and each finger of a dummy; joined keeps them and joins the dummies' fingers"
        }
        annotate {
            summary "wiring capacitance of the named nets from the joined extraction, for the sizer"
            -top "joined netlist of mixer"
            -core "joined netlist of mixer_core"
            -sizing "sized dict whose rf_pair and quad finger counts are written"
            -o "parasitics file; with -rounds, the make target that is rebuilt"
            -rounds "when over 0, make the parasitics file until it equals -committed, at most this many rounds"
            -committed "committed parasitics file that -rounds compares and overwrites"
        }
        points {
            summary "one unit finger of the RF pair, quad and tail at the bias of an operating-point case"
            -sizing "sized dict"
            -o "folder of the run"
            -case "operating-point case whose corner is taken"
        }
        optest {
            summary "operating point of mixer_core with the reference at every case"
            -sizing "sized dict"
            -design "design file whose lo_dbm and source_ohm drive the LO"
            -netlist "schematic of mixer_core"
            -reference "schematic of ptat_reference"
            -top "schematic of mixer, whose coupling sets the LO at the gates"
            -o "folder of the runs and the report"
            -pending "pending list whose miss rows are read"
            -only "one case alone"
            -jobs "ngspice runs at once"
        }
        toptest {
            summary "operating point, coupling and IF pole of mixer at every corner"
            -sizing "sized dict"
            -design "design file whose lo_dbm and source_ohm drive the LO"
            -netlists "folder of the three schematics"
            -o "folder of the runs and the report"
            -only "one corner alone"
            -jobs "ngspice runs at once"
        }
        ptattest {
            summary "the PTAT reference's corners, split, supply sweep, ramps and loop margins"
            -sizing "sized dict"
            -view "schematic or extracted"
            -netlist "netlist of ptat_reference, by default that of the view"
            -o "folder of the runs and the reports"
            -pending "pending list whose miss rows are read"
            -jobs "ngspice runs at once"
            -schematic "schematic whose device names label the extracted report"
        }
        sim {
            summary "one bench deck alone on a netlist at one corner or more, with each corner's models and supply"
            -bench "deck of benches/ without its .sp"
            -corner "corners of the operating-point cases, or all for the five sign-off corners"
            -netlist "netlist of mixer"
            -param "deck parameters to set, as a list of name value"
            -o "folder of the runs"
            -jobs "ngspice runs at once"
            -seed "mismatch sample to draw, as sign-off's seed, or none for no mismatch"
        }
        compare {
            summary "the checker's gain against ngspice's at every conversion gain run, and the sizer's prediction of gain, supply and headroom against sign-off and the benches, each a gate"
            -signoff "sign-off folder whose runs and values.csv are read, and where compare.txt is written"
            -prediction "prediction of the sizer with the back-annotated parasitics, held against sign-off"
            -schematic "prediction of the sizer without annotation, held against the runs on the schematic"
            -runs "folder of the runs of nenmix sim -corner all and nenmix headroom"
            -pending "pending list whose prediction and crossing rows are read"
            -limit "largest difference in dB between gain_db and gain_db_check"
            -comparisons "comparisons to make"
            -design "design file whose margin_mv is the headroom rule at the crossing"
        }
        transienttimes {
            summary "CPU time of one two-tone transient on each view, a benchmark figure"
            -sizing "sized dict"
            -design "design file whose lo_dbm and source_ohm drive the top cell's LO"
            -o "folder of the runs"
            -views "views to run: schematic, joined, fingers, top"
            -stop "simulated time, a multiple of 200 ns"
            -jobs "ngspice runs at once"
        }
    }
    variable parsed {}
}

# pull "-name value" out of an argument list
proc nenmix::command::option {argumentsName name default} {
    variable parsed
    upvar 1 $argumentsName arguments
    dict set parsed [namespace tail [lindex [info level -1] 0]] $name $default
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

# after the options: -h prints them and ends the command, anything left is refused
proc nenmix::command::done {arguments} {
    variable parsed
    set command [namespace tail [lindex [info level -1] 0]]
    set options [expr {[dict exists $parsed $command] ? [dict get $parsed $command] : {}}]
    set parsed [dict remove $parsed $command]
    if {$arguments in {-h -help --help}} {
        puts [usage $command $options]
        return -code return
    }
    if {[llength $arguments]} {
        error "unknown arguments: $arguments (nenmix $command -h lists the options)"
    }
}

proc nenmix::command::usage {command options} {
    variable about
    set lines [list "usage: nenmix $command ?option value ...?" "" [dict get $about $command summary] ""]
    set width [tcl::mathfunc::max 0 {*}[lmap name [dict keys $options] {string length $name}]]
    dict for {name default} $options {
        set text [expr {[dict exists $about $command $name] ? [dict get $about $command $name] : ""}]
        set shown [expr {$default eq "" ? "" : " (default: $default)"}]
        lappend lines [format "  %-*s  %s%s" $width $name $text $shown]
    }
    return [join $lines \n]
}

# the commands with what each does
proc nenmix::command::help {args} {
    variable about
    if {[llength $args] == 1 && [dict exists $about [lindex $args 0]]} {
        return [[lindex $args 0] -h]
    }
    if {[llength $args]} {
        error "help takes one command of [join [dict keys $about] {, }], not $args"
    }
    set width [tcl::mathfunc::max {*}[lmap name [dict keys $about] {string length $name}]]
    puts "usage: nenmix command ?option value ...?"
    puts ""
    dict for {name text} $about {
        puts [format "  %-*s  %s" $width $name [dict get $text summary]]
    }
    puts ""
    puts "nenmix command -h lists the command's options."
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
    foreach path [list $output $reference $top] {
        puts "wrote $path"
    }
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
