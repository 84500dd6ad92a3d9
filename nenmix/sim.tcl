namespace eval nenmix::sim {
    # the deck's standalone includes, which sign-off drops
    variable models_line {.include "benches/models.spice"}
    variable netlist_line {.include "build/netlist/mixer.spice"}
    # what -corner all runs
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
}

# the deck with the corner's models, temperature and supply and the netlist in place of its
# standalone includes, its probe settings found in the netlist, and each parameter of the dict
# set in place of the deck's own value; a seed draws one mismatch sample as sign-off does, from the
# kit's mismatch section of the corner's process with that seed
proc nenmix::sim::deck {text name netlist parameters {seed {}}} {
    variable models_line
    variable netlist_line
    if {![dict exists $nenmix::optest::cases $name]} {
        error "no corner $name; the corners are [join [dict keys $nenmix::optest::cases] {, }]"
    }
    set corner [dict get $nenmix::optest::cases $name]
    set split [expr {[dict exists $corner split] ? [dict get $corner split] : {}}]
    set process [dict get $corner process]
    set start [list ".temp [dict get $corner temp]"]
    if {$seed ne ""} {
        if {![string is integer -strict $seed] || $seed < 1} {
            error "a mismatch seed is a whole number of at least 1, not '$seed'"
        }
        append process _mm
        set start [linsert $start 0 ".option seed=$seed"]
    }
    set lines [split $text \n]
    foreach {line replacement} [list $models_line [concat [nenmix::spice::models $process \
            [dict get $corner passives] $split] $start] $netlist_line [includes $netlist]] {
        set index [lsearch -exact $lines $line]
        if {$index < 0} {
            error "the deck has no line '$line'"
        }
        set lines [lreplace $lines $index $index {*}$replacement]
    }
    if {[lsearch -regexp $lines {^\s*set\s+probe_\w+\s*=}] >= 0} {
        set lines [nenmix::split::fill $lines [join [lmap path [included $netlist] {nenmix::spice::slurp $path}] \n]]
    }
    dict set parameters vdd [dict get $corner vdd]
    dict for {parameter value} $parameters {
        set index [lsearch -regexp $lines "^\\.param\\s+$parameter\\s*="]
        if {$index < 0} {
            error "the deck has no parameter $parameter"
        }
        lset lines $index ".param $parameter=$value"
    }
    join $lines \n
}

# the netlist of mixer, and beside it those of the cells that it uses and does not define
proc nenmix::sim::includes {netlist} {
    set text [nenmix::spice::slurp $netlist]
    set lines {}
    foreach cell {mixer_core ptat_reference} {
        if {[regexp -line -nocase "^x.*\\s$cell\\s*$" $text] && ![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]} {
            set path [file join [file dirname $netlist] $cell.spice]
            if {![file readable $path]} {
                error "$netlist needs $cell, and $path is missing"
            }
            lappend lines ".include \"[file normalize $path]\""
        }
    }
    lappend lines ".include \"[file normalize $netlist]\""
}

# the paths of the netlists that includes names
proc nenmix::sim::included {netlist} {
    lmap line [includes $netlist] {
        regexp {^\.include "(.*)"$} $line -> path
        set path
    }
}

# one deck written into its own folder for a standalone run; returns the folder and the deck
proc nenmix::sim::prepare {bench name netlist parameters folder {seed {}}} {
    set path [file join benches $bench.sp]
    if {![file readable $path]} {
        error "no bench $path"
    }
    if {![file readable $netlist]} {
        error "netlist $netlist is missing"
    }
    file delete -force $folder
    file mkdir $folder
    nenmix::gmid::write [file join $folder $bench.sp] [deck [nenmix::spice::slurp $path] $name $netlist $parameters $seed]
    list $folder $bench.sp
}

# one deck alone; returns the figures it printed and its cpu seconds
proc nenmix::sim::run {bench name netlist parameters folder {seed {}}} {
    lassign [prepare $bench $name $netlist $parameters $folder $seed] folder deck
    lassign [nenmix::spice::simulate $folder $deck "sim $bench $name"] output cpu
    figures $bench $folder $output $cpu
}

proc nenmix::sim::figures {bench folder output cpu} {
    set figures [nenmix::spice::parse $output]
    if {![dict size $figures]} {
        error "$bench printed no figure, see [file join $folder output.log]"
    }
    list $figures $cpu
}

# one deck at several corners, jobs at once; a dict by corner of {figures cpu folder} or {error}
proc nenmix::sim::run_many {bench names netlist parameters output jobs {seed {}}} {
    set work {}
    set sample [expr {$seed eq "" ? "" : "_sample_$seed"}]
    foreach name $names {
        lappend work {*}[prepare $bench $name $netlist $parameters [file join $output ${bench}_$name$sample] $seed]
    }
    set results [nenmix::spice::simulate_many $work $jobs "sim $bench"]
    set runs {}
    foreach name $names {folder deck} $work {
        set result [dict get $results $folder]
        if {[dict exists $result error]} {
            dict set runs $name $result
        } elseif {[catch {figures $bench $folder [dict get $result output] [dict get $result cpu]} parsed]} {
            dict set runs $name [dict create error $parsed]
        } else {
            lassign $parsed figures cpu
            dict set runs $name [dict create figures $figures cpu $cpu folder $folder]
        }
    }
    return $runs
}

proc nenmix::command::sim {args} {
    set bench [option args -bench conversion_gain]
    set names [option args -corner tt]
    set netlist [option args -netlist build/netlist/mixer.spice]
    set parameters [option args -param {}]
    set output [option args -o build/sim]
    set jobs [option args -jobs 1]
    set seed [option args -seed {}]
    done $args
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number of at least 1, not '$jobs'"
    }
    if {$names eq "all"} {
        set names $nenmix::sim::corners
    }

    nenmix::sim::group $bench $names $netlist $parameters $output $jobs $seed
}

namespace eval nenmix::sim {
    # the sizer's corner where the headroom bench also runs on the joined netlist and with a tone
    variable crossing ss_hot_low

    # 239 LO periods are one period of the 10 MHz IF
    variable swing_periods 239
}

# the headroom bench's corners, every corner of the sizer
proc nenmix::sim::headroom_corners {} {
    variable crossing
    set corners [dict keys $nenmix::sizer::corners]
    if {$crossing ni $corners} {
        error "the crossing $crossing is no corner of the sizer"
    }
    return $corners
}

# one group of runs, its figures printed; a failed run stops the command after the others
proc nenmix::sim::group {bench names netlist parameters output jobs {seed {}}} {
    set failed {}
    dict for {corner run} [run_many $bench $names $netlist $parameters $output $jobs $seed] {
        if {[dict exists $run error]} {
            lappend failed [expr {[llength $names] > 1 ? "$bench at $corner: [dict get $run error]" : [dict get $run error]}]
            continue
        }
        dict for {figure value} [dict get $run figures] {
            puts [format "%s = %s" $figure $value]
        }
        puts [format "%s at %s on %s: %.1f s cpu, run in %s" $bench $corner $netlist [dict get $run cpu] [dict get $run folder]]
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
}

# the rf EMF whose IF peak is the sizer's IIP3-test swing at the crossing: the swing over the
# schematic's own gain from the source EMF there
proc nenmix::sim::swing_emf {prediction output jobs} {
    variable crossing
    set row [dict get [nenmix::compare::prediction $prediction {swing_mv}] $crossing swing_mv]
    if {[dict exists $row reason]} {
        error "$prediction: [dict get $row reason]"
    }
    set gain [lindex [run conversion_gain $crossing build/netlist/mixer.spice {} [file join $output conversion_gain_$crossing]] 0]
    set emf_db [nenmix::spice::value $gain gain_emf_db]
    list [swing_source [dict get $row value] $emf_db] [dict get $row value] $emf_db
}

# the rf EMF in volts, differential peak, whose IF peak is the swing in mV at a gain in dB
proc nenmix::sim::swing_source {swing_mv gain_db} {
    if {!($swing_mv > 0)} {
        error "the swing must be a positive number of mV, not '$swing_mv'"
    }
    expr {1e-3 * $swing_mv / pow(10.0, $gain_db / 20.0)}
}

proc nenmix::command::headroom {args} {
    set prediction [option args -prediction build/mixer.prediction.schematic.tsv]
    set joined [option args -netlist build/joined/mixer.spice]
    set output [option args -o build/sim]
    set jobs [option args -jobs 1]
    done $args
    set crossing $nenmix::sim::crossing

    nenmix::sim::group headroom [nenmix::sim::headroom_corners] build/netlist/mixer.spice {} $output $jobs
    nenmix::sim::group headroom $crossing $joined {} [file join $output joined] $jobs
    lassign [nenmix::sim::swing_emf $prediction [file join $output swing] $jobs] emf swing gain
    puts [format "rf tone of %.4g V EMF for the sizer's swing of %.1f mV at %s, the schematic's gain from the EMF %.3f dB" \
        $emf $swing $crossing $gain]
    nenmix::sim::group headroom $crossing build/netlist/mixer.spice \
        [dict create rf_emf $emf periods $nenmix::sim::swing_periods] [file join $output swing] $jobs
}
