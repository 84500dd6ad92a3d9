namespace eval nenmix::join {
    variable input_folder build/extracted
    variable output_folder build/joined
    variable geometry {ad as pd ps}
    variable scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# a spice number with its scale factor; letters after the factor are ignored, as ngspice does
proc nenmix::join::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    if {[string match meg* $suffix]} {
        return [expr {$value * 1e6}]
    }
    if {[string match mil* $suffix]} {
        return [expr {$value * 25.4e-6}]
    }
    set scale 1.0
    if {$suffix ne ""} {
        set letter [string index $suffix 0]
        if {![dict exists $scales $letter]} {
            error "'$text' is not a number"
        }
        set scale [dict get $scales $letter]
    }
    expr {$value * $scale}
}

# the card lines of a netlist, continuation lines appended to their card
proc nenmix::join::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match +* $line]} {
            if {![llength $cards]} {
                error "a continuation line opens the netlist"
            }
            lset cards end "[lindex $cards end] [string trimleft [string range $line 1 end]]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# a subcircuit instance as a dict: name, nets, model and its parameters in order
proc nenmix::join::instance {card} {
    regsub -all {\s*=\s*} [string trim $card] = card
    set words [regexp -all -inline {\S+} $card]
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            if {[llength $parameters]} {
                error "'$word' follows the parameters in: $card"
            }
            lappend positional $word
            continue
        }
        lassign [split $word =] name value
        if {![regexp {^[A-Za-z_]\w*$} $name] || $value eq "" || [regexp -all = $word] != 1} {
            error "'$word' is no parameter in: $card"
        }
        dict set parameters [string tolower $name] $value
    }
    if {[llength $positional] < 2} {
        error "no nets and model in: $card"
    }
    dict create name [lindex $words 0] nets [lrange $positional 0 end-1] \
        model [lindex $positional end] parameters $parameters
}

proc nenmix::join::transistor {model} {
    regexp {^sky130_fd_pr__[np]fet_} $model
}

# a kit device with every terminal on one net carries no current and holds no charge; a
# subcircuit of another library may hold its own sources, so it is never left out
proc nenmix::join::idle {device} {
    expr {[string match sky130_fd_pr__* [dict get $device model]]
        && [llength [lsort -unique [dict get $device nets]]] == 1}
}

# fingers that may join share gate, bulk, model and every size, and have the same pair of
# drain and source nets in either order; a finger that already carries m or mult stays apart,
# and so does a dummy (drain, gate and source on one net) unless dummies are joined too.
# In the default mode, dropped, a dummy whose bulk is that net as well never reaches this key:
# the netlist leaves it out altogether, as it does every other kit device on one net.
proc nenmix::join::key {device dummies} {
    variable geometry
    lassign [dict get $device nets] drain gate source bulk
    if {$drain eq $gate && $gate eq $source && $dummies ne "joined"} {
        return ""
    }
    set parameters [dict get $device parameters]
    if {[dict exists $parameters m] || [dict exists $parameters mult]} {
        return ""
    }
    set sizes {}
    foreach name [lsort [dict keys $parameters]] {
        if {$name ni $geometry} {
            lappend sizes $name [format %.9g [number [dict get $parameters $name]]]
        }
    }
    list [dict get $device model] $gate $bulk [lsort [list $drain $source]] $sizes
}

# one instance for a group of fingers: the first finger's name and nets, each side's area and
# perimeter the mean over the fingers, taken from whichever side of a finger faces that net,
# so that m times the mean gives the drawn total
proc nenmix::join::combine {fingers} {
    variable geometry
    set first [lindex $fingers 0]
    lassign [dict get $first nets] drain gate source bulk
    set count [llength $fingers]
    set totals [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    set present {}
    foreach finger $fingers {
        set parameters [dict get $finger parameters]
        set swapped [expr {[lindex [dict get $finger nets] 0] ne $drain}]
        foreach name $geometry other {as ad ps pd} {
            if {[dict exists $parameters $name]} {
                lappend present $name
                set side [expr {$swapped ? $other : $name}]
                dict set totals $side [expr {[dict get $totals $side] + [number [dict get $parameters $name]]}]
            }
        }
    }
    set words [list [dict get $first name] $drain $gate $source $bulk [dict get $first model]]
    set parameters [dict get $first parameters]
    foreach name $geometry {
        if {$name in $present && ![dict exists $parameters $name]} {
            dict set parameters $name 0
        }
    }
    dict for {name value} $parameters {
        if {$name in $geometry} {
            set value [format %.10g [expr {[dict get $totals $name] / $count}]]
        }
        lappend words $name=$value
    }
    lappend words m=$count mult=$count
    return [::join $words " "]
}

# the joined netlist of one cell, and counts of what was done
proc nenmix::join::netlist {text cell {source {}} {dummies dropped}} {
    if {$dummies ni {dropped apart joined}} {
        error "dummies are dropped, apart or joined, not $dummies"
    }
    set cards [cards $text]

    # the project's own netlist that signoff extract writes while the extracted setting names
    # build/joined would join nothing and pass for an extraction
    set title [lindex $cards 0]
    if {![regexp {^\* \S+, extracted by Magic$} $title]} {
        error "the title line is '$title', not Magic's; signoff extract signoff/mixer.toml -D extracted= writes Magic's"
    }
    set start [lsearch -regexp $cards {^\.(subckt|SUBCKT)\s}]
    set end [lsearch -regexp $cards {^\.(ends|ENDS)\M}]
    if {$start < 0 || $end < $start} {
        error "no subcircuit with .subckt and .ends"
    }
    set found [lindex [regexp -all -inline {\S+} [lindex $cards $start]] 1]
    if {$found ne $cell} {
        error "the subcircuit is $found, not $cell"
    }

    # group the fingers
    set groups {}
    set devices {}
    set counts [dict create fingers 0 instances 0 apart 0 dropped 0 other 0 other_dropped 0]
    set replaced {}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set card [lindex $cards $index]
        if {![string match -nocase x* $card]} {
            continue
        }
        set device [instance $card]
        if {![transistor [dict get $device model]]} {
            dict incr counts other
            if {$dummies eq "dropped" && [idle $device]} {
                dict incr counts other_dropped
                dict set replaced $index ""
            }
            continue
        }
        set parameters [dict get $device parameters]
        if {[llength [dict get $device nets]] != 4 || ![dict exists $parameters w] || ![dict exists $parameters l]} {
            error "transistor without four nets, w and l: $card"
        }

        # every value must read as a number
        dict for {name value} $parameters {
            number $value
        }
        dict incr counts fingers
        if {$dummies eq "dropped" && [idle $device]} {
            dict incr counts dropped
            dict set replaced $index ""
            continue
        }
        set key [key $device $dummies]
        if {$key eq ""} {
            dict incr counts apart
            dict incr counts instances
            continue
        }
        dict set devices $index $device
        dict lappend groups $key $index
    }

    # the first finger of a group takes the joined line, the others are dropped
    dict for {key indices} $groups {
        dict incr counts instances
        if {[llength $indices] == 1} {
            continue
        }
        dict set replaced [lindex $indices 0] [combine [lmap index $indices {dict get $devices $index}]]
        foreach index [lrange $indices 1 end] {
            dict set replaced $index ""
        }
    }
    set lines [list "* $cell, fingers joined by nenmix[expr {$source eq {} ? {} : " from $source"}]"]
    for {set index 0} {$index < [llength $cards]} {incr index} {
        if {![dict exists $replaced $index]} {
            lappend lines [lindex $cards $index]
        } elseif {[dict get $replaced $index] ne ""} {
            lappend lines [dict get $replaced $index]
        }
    }
    list "[string trimright [::join $lines \n] \n]\n" $counts
}

proc nenmix::join::cell {cell {input {}} {output {}} {dummies dropped}} {
    variable input_folder
    variable output_folder
    if {$input eq ""} {
        set input [file join $input_folder $cell.spice]
    }
    if {$output eq ""} {
        set output [file join $output_folder $cell.spice]
    }
    if {![file readable $input]} {
        error "$input is missing; signoff extract signoff/mixer.toml $cell writes it"
    }
    if {[catch {netlist [nenmix::spice::slurp $input] $cell $input $dummies} result]} {
        error "$input: $result"
    }
    lassign $result text counts
    nenmix::gmid::write $output $text
    return $counts
}

# every schematic transistor against its fingers in Magic's extraction, found by model, gate, the
# pair of drain and source nets, w and l: a dict by device of its m, the extracted finger count and
# the worst relative error of m times ad, as, pd and ps against the extracted sums, each side taken
# from whichever side of a finger faces that net. A device with drain and source on one net is left
# out, because Magic puts the whole diffusion of such a net on one of its fingers.
proc nenmix::join::junctions {schematic extracted} {
    variable geometry
    set cards [cards $extracted]
    if {![regexp {^\* \S+, extracted by Magic$} [lindex $cards 0]]} {
        error "the title line is '[lindex $cards 0]', not Magic's"
    }

    # extracted sums by net
    set drawn {}
    foreach card $cards {
        if {![string match -nocase x* $card]} {
            continue
        }
        set device [instance $card]
        if {![transistor [dict get $device model]]} {
            continue
        }
        lassign [dict get $device nets] drain gate source
        set parameters [dict get $device parameters]
        foreach name [list w l {*}$geometry] {
            if {![dict exists $parameters $name]} {
                error "no $name in: $card"
            }
            set $name [number [dict get $parameters $name]]
        }
        set key [nenmix::reference_layout::junction_key [dict get $device model] $w $l $gate $drain $source]
        dict update drawn $key entry {
            dict incr entry fingers
            foreach net [list $drain $source] area [list $ad $as] perimeter [list $pd $ps] {
                if {![dict exists $entry $net]} {
                    dict set entry $net {area 0.0 perimeter 0.0}
                }
                dict set entry $net area [expr {[dict get $entry $net area] + $area}]
                dict set entry $net perimeter [expr {[dict get $entry $net perimeter] + $perimeter}]
            }
        }
    }

    set results {}
    foreach card [cards $schematic] {
        if {![string match -nocase x* $card]} {
            continue
        }
        set device [instance $card]
        set parameters [dict get $device parameters]
        if {![transistor [dict get $device model]] || ![dict exists $parameters ad]} {
            continue
        }
        lassign [dict get $device nets] drain gate source
        if {$drain eq $source} {
            continue
        }
        set m [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        set key [nenmix::reference_layout::junction_key [dict get $device model] [number [dict get $parameters w]] \
            [number [dict get $parameters l]] $gate $drain $source]
        if {![dict exists $drawn $key]} {
            dict set results [dict get $device name] [dict create m $m fingers 0 error Inf]
            continue
        }
        set entry [dict get $drawn $key]
        set worst 0.0
        foreach name $geometry net [list $drain $source $drain $source] kind {area area perimeter perimeter} {
            set written [expr {$m * [number [dict get $parameters $name]]}]
            set sum [dict get $entry $net $kind]
            set error [expr {$sum == 0 ? ($written == 0 ? 0.0 : Inf) : abs($written - $sum) / $sum}]
            set worst [expr {max($worst, $error)}]
        }
        dict set results [dict get $device name] [dict create m $m fingers [dict get $entry fingers] error $worst]
    }
    return $results
}

# the reference's or the top cell's schematic against Magic's extraction of the built cell
proc nenmix::join::junctions_of {sizing cell {input {}}} {
    variable input_folder
    if {$input eq ""} {
        set input [file join $input_folder $cell.spice]
    }
    switch -- $cell {
        ptat_reference {set schematic [nenmix::reference::netlist $sizing]}
        mixer {set schematic [nenmix::top::netlist $sizing]}
        default {error "junctions are compared for ptat_reference and mixer, not $cell"}
    }
    if {![file readable $input]} {
        error "$input is missing; signoff extract signoff/mixer.toml -D extracted= $cell writes it"
    }
    if {[catch {junctions $schematic [nenmix::spice::slurp $input]} result]} {
        error "$input: $result"
    }
    return $result
}

# devices whose finger count differs from m or whose worst error is over the tolerance
proc nenmix::join::junction_problems {results tolerance} {
    set problems {}
    dict for {name result} $results {
        if {[dict get $result fingers] != [dict get $result m]} {
            lappend problems "$name: m=[dict get $result m] but [dict get $result fingers] fingers are extracted"
        } elseif {!([dict get $result error] <= $tolerance)} {
            lappend problems [format "%s: %.2f %% off the extracted junctions" $name \
                [expr {100 * [dict get $result error]}]]
        }
    }
    return $problems
}

proc nenmix::command::joinfingers {args} {
    set cells [option args -cell mixer_core]
    set input [option args -i {}]
    set output [option args -o {}]
    set dummies [option args -dummies dropped]
    done $args
    if {[llength $cells] > 1 && ($input ne "" || $output ne "")} {
        error "-i and -o take one cell"
    }
    foreach cell $cells {
        set counts [nenmix::join::cell $cell $input $output $dummies]
        puts [format "%s: %d transistor fingers in %d instances, %d of them kept apart, %d one-net dummies left out, and %d other devices, %d of them on one net and left out" \
            $cell [dict get $counts fingers] [dict get $counts instances] [dict get $counts apart] [dict get $counts dropped] \
            [dict get $counts other] [dict get $counts other_dropped]]
    }
}

# benches of mixer_core alone: the tail mirror fed by an ideal current, fixed rf and lo common
# modes, and either a static lo (op and ac gain at 10 MHz) or the two tones of the gain bench
namespace eval nenmix::join {
    variable common {
        .param rf_common=1.0 lo_common=1.19 rf_amplitude=0.01
        .csparam rf_amplitude={rf_amplitude}
        vvdd VDD 0 dc 1.8
        xdut VDD 0 RFP RFN LOP LON IFP IFN BIAS mixer_core
        ibias VDD BIAS dc {1e-3*tail_ma*mirror_fingers/tail_fingers}
        xmirror BIAS BIAS 0 0 sky130_fd_pr__nfet_01v8 w={unit_width} l={tail_length} nf=1 m={mirror_fingers} mult={mirror_fingers}
        vrf rf_cm 0 dc {rf_common}
        vlo lo_cm 0 dc {lo_common}
    }
    variable analyses {
        static {
            vrfp RFP rf_cm dc 0 ac 0.5
            vrfn RFN rf_cm dc 0 ac 0.5 180
            vlop LOP lo_cm dc {lo_amplitude/2}
            vlon LON lo_cm dc {-lo_amplitude/2}
            .control
            op
            let idd_ma = -1000*i(vvdd)
            print idd_ma
            ac lin 1 10meg 10meg
            let gain_db = db(v(IFP)-v(IFN))
            print gain_db
            .endc
        }
        tones {
            vrfp RFP rf_cm dc 0 sin(0 {rf_amplitude/2} 2.4g)
            vrfn RFN rf_cm dc 0 sin(0 {-rf_amplitude/2} 2.4g)
            vlop LOP lo_cm dc 0 sin(0 {lo_amplitude/2} 2.39g)
            vlon LON lo_cm dc 0 sin(0 {-lo_amplitude/2} 2.39g)
            .control
            tran 10p %stop% 0 10p
            linearize v(IFP) v(IFN)
            let intermediate = v(IFP)-v(IFN)
            let window = time ge %settle%
            let real = mean(intermediate*cos(2*pi*10e6*time)*window)/mean(window)
            let imaginary = mean(intermediate*sin(2*pi*10e6*time)*window)/mean(window)
            let gain_db = db(2*sqrt(real^2+imaginary^2)/rf_amplitude)
            print gain_db
            rusage totiter traniter tranpoints
            .endc
        }
    }
}

# the tones' gain is read over the second half of the run, a whole number of 10 MHz periods
proc nenmix::join::stop {text} {
    if {[catch {number $text} seconds]} {
        error "the stop time '$text' is not a number"
    }
    set periods [expr {$seconds / 200e-9}]
    if {$seconds < 200e-9 || $seconds > 10e-6 || abs($periods - round($periods)) > 1e-6} {
        error "the stop time is a whole multiple of 200 ns from 200 ns to 10 us, not $text"
    }
    set nanoseconds [expr {round($seconds * 1e9)}]
    list %stop% ${nanoseconds}n %settle% [expr {$nanoseconds / 2}]n
}

# the top cell with its own bias, each pin driven through its half of the design's source, the lo
# at the design's power, and loaded with 0.5 pF at each output, for the cost of the benches that run it
namespace eval nenmix::join {
    variable top_common {
        .param rf_amplitude=0.01
        .csparam rf_amplitude={rf_amplitude}
        vvdd VDD 0 dc 1.8
        xdut VDD 0 RFP RFN LOP LON IFP IFN mixer
        rrfp RFP rf_p {source_side_ohm}
        rrfn RFN rf_n {source_side_ohm}
        rlop LOP lo_p {source_side_ohm}
        rlon LON lo_n {source_side_ohm}
        cifp IFP 0 0.5p
        cifn IFN 0 0.5p
    }
    variable top_analyses {
        tones {
            vrfp rf_p 0 dc 0 sin(0 {rf_amplitude/2} 2.4g)
            vrfn rf_n 0 dc 0 sin(0 {-rf_amplitude/2} 2.4g)
            vlop lo_p 0 dc 0 sin(0 {lo_emf/2} 2.39g)
            vlon lo_n 0 dc 0 sin(0 {-lo_emf/2} 2.39g)
        }
    }
}

proc nenmix::join::bench {sizing netlist analysis {corner tt} {stop 800n} {cell mixer_core} {design {}}} {
    variable common
    variable analyses
    variable top_common
    variable top_analyses
    set lines [list "* $cell $analysis bench on [file tail $netlist]"]
    lappend lines {*}[nenmix::spice::models $corner nominal]
    lappend lines .temp\ 27 {*}[nenmix::spice::parameters $sizing]
    lappend lines ".include \"[file normalize $netlist]\""
    set analysis_text [dict get $analyses $analysis]
    set common_text $common
    if {$cell eq "mixer"} {
        # the same control section, after the top cell's own sources
        set control [string range $analysis_text [string first .control $analysis_text] end]
        set analysis_text "[string trim [dict get $top_analyses $analysis]]\n$control"
        set common_text $top_common
        if {![dict size $design]} {
            error "the bench of mixer needs the design's lo source"
        }
        lassign [nenmix::top::lo_source $design] emf side
        lappend lines ".param lo_emf=$emf source_side_ohm=$side"
    } elseif {$cell ne "mixer_core"} {
        error "the benches run mixer_core or mixer, not $cell"
    }
    foreach text [list $common_text [string map [stop $stop] $analysis_text]] {
        lappend lines {*}[lmap line [split [string trim $text] \n] {string trim $line}]
    }
    lappend lines .end
    return "[::join $lines \n]\n"
}

# cpu seconds and gain of the two-tone transient on each view, run side by side
proc nenmix::join::times {sizing views folder jobs {stop 800n} {design {}}} {
    set work {}
    dict for {view netlist} $views {
        set run [file join $folder $view]
        file mkdir $run
        set cell [expr {$view eq "top" ? "mixer" : "mixer_core"}]
        nenmix::gmid::write [file join $run tones.sp] [bench $sizing $netlist tones tt $stop $cell $design]
        lappend work $run tones.sp
    }
    set results [nenmix::spice::simulate_many $work $jobs transienttimes]
    set rows {}
    dict for {view netlist} $views {
        set result [dict get $results [file join $folder $view]]
        if {[dict exists $result error]} {
            error "$view: [dict get $result error]"
        }
        set output [dict get $result output]
        set gain [nenmix::spice::value [nenmix::spice::parse $output] gain_db]
        if {![regexp {Transient timepoints\s*=\s*(\d+)} $output -> points]} {
            error "$view: ngspice gave no count of time points"
        }
        dict set rows $view [dict create cpu [dict get $result cpu] gain $gain points $points netlist $netlist]
    }
    return $rows
}

proc nenmix::command::transienttimes {args} {
    set source [option args -sizing build/mixer.sizing.tcl]
    set design_path [option args -design design/mixer.tcl]
    set output [option args -o build/joined/times]
    set chosen [option args -views {schematic joined fingers}]
    set stop [option args -stop 800n]
    set jobs [option args -jobs 3]
    done $args
    nenmix::join::stop $stop
    set netlists [dict create schematic build/netlist/mixer_core.spice joined build/joined/mixer_core.spice \
        fingers build/extracted/mixer_core.spice top build/joined/mixer.spice]
    set views {}
    foreach view $chosen {
        if {![dict exists $netlists $view]} {
            error "the views are schematic, joined, fingers and top, not $view"
        }
        set netlist [dict get $netlists $view]
        if {![file readable $netlist]} {
            error "$netlist is missing; make joined writes the extracted and the joined netlists"
        }
        dict set views $view $netlist
    }
    if {![dict size $views]} {
        error "-views names no view"
    }
    set sizing [nenmix::sizing::read $source]
    set rows [nenmix::join::times $sizing $views $output $jobs $stop [nenmix::sizer::design $design_path]]

    # benchmark lines, not gated on time
    puts "mixer_core (top: the joined mixer) at tt, $stop transient at 10 ps, rf 2.400 GHz and lo 2.390 GHz"
    puts [format "%-10s %8s %8s %8s  %s" view cpu_s points gain_db netlist]
    dict for {view row} $rows {
        puts [format "%-10s %8.1f %8d %8.3f  %s" $view [dict get $row cpu] [dict get $row points] [dict get $row gain] [dict get $row netlist]]
    }
}
