package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test
set start [pwd]
cd $root

set scratch [file join $root build tests join]
file delete -force $scratch
file mkdir $scratch
set sizing [nenmix::sizing::read [file join $root build mixer.sizing.tcl]]
set nfet sky130_fd_pr__nfet_01v8

proc compare {name measured expected tolerance} {
    set error [expr {abs($measured - $expected)}]
    puts [format "compare %-28s %.8g against %.8g, %.3g (limit %.3g)" $name $measured $expected $error $tolerance]
    expr {$error <= $tolerance}
}

# a small extracted netlist around the given device lines
proc extracted {cards} {
    ::join [list "* cell, extracted by Magic" ".subckt cell A B VSS" {*}$cards "Cw0 A VSS 1.5e-15" ".ends cell" ""] \n
}

proc joined {cards} {
    lindex [nenmix::join::netlist [extracted $cards] cell] 0
}

proc devices {text} {
    regexp -all -inline -line {^X.*$} $text
}

proc finger {name drain gate source {rest {ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15}}} {
    return "$name $drain $gate $source VSS $::nfet $rest"
}

# a joined netlist without the lines of kit transistors on one net, the rest in place
proc without_dummies {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            set device [nenmix::join::instance $line]
            if {[nenmix::join::transistor [dict get $device model]] && [nenmix::join::idle $device]} {
                continue
            }
        }
        lappend lines $line
    }
    ::join $lines \n
}

proc spread {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# grouping
test join-same-fingers {fingers with the same nets and size become one instance} -body {
    devices [joined [list [finger X1 A G B] [finger X2 A G B] [finger X3 A G B]]]
} -result [list "X1 A G B VSS $nfet ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15 m=3 mult=3"]

test join-swapped {a finger with drain and source swapped joins, its areas going with their nets} -body {
    devices [joined [list [finger X1 A G B] [finger X2 B G A {ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15}] \
        [finger X3 B G A {ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15}]]]
} -result [list "X1 A G B VSS $nfet ad=0.4133333333 pd=3.08 as=0.51 ps=3.843333333 w=2 l=0.15 m=3 mult=3"]

test join-length {fingers of different length stay apart} -body {
    llength [devices [joined [list [finger X1 A G B] [finger X2 A G B {w=2 l=0.5}]]]]
} -result 2

test join-length-written {a length written otherwise but equal joins} -body {
    devices [joined [list [finger X1 A G B {w=2 l=0.5}] [finger X2 A G B {w=2.0 l=0.50}]]]
} -result [list "X1 A G B VSS $nfet w=2 l=0.5 m=2 mult=2"]

test join-length-past {a length one part in 1e7 longer stays apart} -body {
    llength [devices [joined [list [finger X1 A G B {w=2 l=0.15}] [finger X2 A G B {w=2 l=0.150000015}]]]]
} -result 2

test join-width {fingers of different width stay apart} -body {
    llength [devices [joined [list [finger X1 A G B {w=2 l=0.15}] [finger X2 A G B {w=1 l=0.15}]]]]
} -result 2

test join-terminals {fingers that differ in drain, gate, bulk or model stay apart} -body {
    llength [devices [joined [list [finger X1 A G B] [finger X2 A G C] [finger X3 A H B] \
        "X4 A G B A $nfet w=2 l=0.15" "X5 A G B VSS ${nfet}_lvt w=2 l=0.15"]]]
} -result 5

test join-dummies {dummies stay apart on request, as Magic wrote them} -body {
    set cards [list [finger X1 VSS VSS VSS {ad=0.58 pd=4.58 as=171.68 ps=1.35568k w=2 l=0.15}] \
        [finger X2 VSS VSS VSS {ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.15}]]
    expr {[devices [lindex [nenmix::join::netlist [extracted $cards] cell {} apart] 0]] eq $cards}
} -result 1

test join-dummies-dropped {a dummy whose four terminals are one net is left out and counted} -body {
    set cards [list [finger X1 VSS VSS VSS] [finger X2 VSS VSS VSS] [finger X3 A G B]]
    lassign [nenmix::join::netlist [extracted $cards] cell] text counts
    list [devices $text] [dict get $counts dropped] [dict get $counts fingers]
} -result [list [list [finger X3 A G B]] 2 3]

test join-dummies-bulk {a dummy on one net with its bulk elsewhere stays apart} -body {
    set cards [list "X1 A A A VSS $nfet w=2 l=0.15" "X2 A A A VSS $nfet w=2 l=0.15"]
    lassign [nenmix::join::netlist [extracted $cards] cell] text counts
    list [expr {[devices $text] eq $cards}] [dict get $counts dropped]
} -result {1 0}

test join-dummies-unknown {an unknown dummy mode is refused} -body {
    nenmix::join::netlist [extracted [list [finger X1 A G B]]] cell {} nokit
} -returnCodes error -result {dummies are dropped, apart or joined, not nokit}

test join-dummies-joined {dummies join on request, their areas summed with the scale factor read} -body {
    set cards [list [finger X1 VSS VSS VSS {ad=0.58 pd=4.58 as=171.68 ps=1.35568k w=2 l=0.15}] \
        [finger X2 VSS VSS VSS {ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.15}]]
    devices [lindex [nenmix::join::netlist [extracted $cards] cell {} joined] 0]
} -result [list "X1 VSS VSS VSS VSS $nfet ad=0.58 pd=4.58 as=85.84 ps=677.84 w=2 l=0.15 m=2 mult=2"]

test join-resistors {resistor strips stay apart} -body {
    set cards [list "X1 A B VSS sky130_fd_pr__res_high_po_2p85 l=7.52" "X2 A B VSS sky130_fd_pr__res_high_po_2p85 l=7.52"]
    expr {[devices [joined $cards]] eq $cards}
} -result 1

test join-resistors-one-net {a resistor with every terminal on one net is left out and counted} -body {
    set cards [list "X1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8" "X2 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=8.4" \
        "X3 A B VSS sky130_fd_pr__res_high_po_2p85 l=8.4" [finger X4 VSS VSS VSS]]
    lassign [nenmix::join::netlist [extracted $cards] cell] text counts
    list [devices $text] [dict get $counts other] [dict get $counts other_dropped] [dict get $counts dropped]
} -result [list [list "X3 A B VSS sky130_fd_pr__res_high_po_2p85 l=8.4"] 3 2 1]

test join-resistors-two-nets {a resistor on two nets is kept, its ends on one net or not} -body {
    set cards [list "X1 VSS A VSS sky130_fd_pr__res_xhigh_po_1p41 l=8" "X2 A A VSS sky130_fd_pr__res_high_po_2p85 l=8.4" \
        "X3 VSS VSS A sky130_fd_pr__res_high_po_2p85 l=8.4"]
    lassign [nenmix::join::netlist [extracted $cards] cell] text counts
    list [expr {[devices $text] eq $cards}] [dict get $counts other] [dict get $counts other_dropped]
} -result {1 3 0}

test join-resistors-apart {one-net resistors stay when dummies are kept apart or joined} -body {
    set cards [list "X1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8"]
    lmap mode {apart joined} {
        lassign [nenmix::join::netlist [extracted $cards] cell {} $mode] text counts
        list [expr {[devices $text] eq $cards}] [dict get $counts other_dropped]
    }
} -result {{1 0} {1 0}}

test join-capacitors-one-net {a capacitor with both plates on one net is left out, one across two nets is kept} -body {
    set cards [list "X1 A A sky130_fd_pr__cap_mim_m3_1 l=25 w=25" "X2 A B sky130_fd_pr__cap_mim_m3_1 l=25 w=25"]
    lassign [nenmix::join::netlist [extracted $cards] cell] text counts
    list [devices $text] [dict get $counts other_dropped]
} -result [list [list "X2 A B sky130_fd_pr__cap_mim_m3_1 l=25 w=25"] 1]

test join-other-library {a subcircuit of another library on one net stays} -body {
    set cards [list "X1 VSS VSS VSS nokit_res l=8" "X2 VSS VSS VSS VSS nokit_nfet w=2 l=0.15"]
    lassign [nenmix::join::netlist [extracted $cards] cell] text counts
    list [expr {[devices $text] eq $cards}] [dict get $counts other] [dict get $counts other_dropped]
} -result {1 2 0}

test join-multiplied {a finger that already has m stays apart} -body {
    llength [devices [joined [list [finger X1 A G B] [finger X2 A G B {w=2 l=0.15 m=2}]]]]
} -result 2

test join-capacitors {every capacitor line is kept} -body {
    set text [joined [list [finger X1 A G B] [finger X2 A G B]]]
    regexp -all -inline -line {^C.*$} $text
} -result {{Cw0 A VSS 1.5e-15}}

test join-continuation {a card continued on + lines is read whole} -body {
    devices [joined [list "X1 A G B VSS $nfet w=2\n+ l=0.15" [finger X2 A G B {w=2 l=0.15}]]]
} -result [list "X1 A G B VSS $nfet w=2 l=0.15 m=2 mult=2"]

test join-number {scale factors} -body {
    lmap text {1.04424k 1meg 2.5u 3e-3 0.58 7mil} {format %.6g [nenmix::join::number $text]}
} -result {1044.24 1e+06 2.5e-06 0.003 0.58 0.0001778}

# refusals
test join-missing {a missing extracted netlist fails} -body {
    nenmix::join::cell nothing [file join $scratch nothing.spice] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*nothing.spice is missing*}

test join-garbled-nets {a transistor with three nets fails} -body {
    joined [list "X1 A G $nfet w=2 l=0.15"]
} -returnCodes error -match glob -result {transistor without four nets*}

test join-garbled-number {an area that is no number fails} -body {
    joined [list [finger X1 A G B {ad=0.3x5 w=2 l=0.15}]]
} -returnCodes error -match glob -result {*not a number}

test join-garbled-parameter {a broken parameter fails} -body {
    joined [list [finger X1 A G B {ad==0.3 w=2 l=0.15}]]
} -returnCodes error -match glob -result {*no parameter*}

test join-empty {an empty extracted netlist fails} -body {
    set path [file join $scratch empty.spice]
    nenmix::gmid::write $path ""
    nenmix::join::cell mixer_core $path [file join $scratch empty_out.spice]
} -returnCodes error -match glob -result {*empty.spice: the title line is '', not Magic's*}

test join-not-magic {a netlist that is not Magic's extraction, such as a joined one, fails} -body {
    set text [joined [list [finger X1 A G B] [finger X2 A G B]]]
    nenmix::join::netlist $text cell
} -returnCodes error -match glob -result {the title line is '* cell, fingers joined by nenmix', not Magic's*}

test join-garbled-subcircuit {a netlist without .ends fails} -body {
    nenmix::join::netlist "* cell, extracted by Magic\n.subckt cell A B\n[finger X1 A G B]\n" cell
} -returnCodes error -result {no subcircuit with .subckt and .ends}

test join-wrong-cell {a netlist of another cell fails} -body {
    nenmix::join::netlist [extracted [list [finger X1 A G B]]] mixer_core
} -returnCodes error -result {the subcircuit is cell, not mixer_core}

test join-garbled-file {a truncated file fails with its path} -body {
    set path [file join $scratch garbled.spice]
    nenmix::gmid::write $path "* mixer_core, extracted by Magic\n.subckt mixer_core VDD VSS\nX1 a b sky130_fd_pr__nfet_01v8 w=2\n"
    nenmix::join::cell mixer_core $path [file join $scratch garbled_out.spice]
} -returnCodes error -match glob -result {*garbled.spice: no subcircuit*}

# the transient timing
test join-times-view {an unknown view fails} -body {
    nenmix::command::transienttimes -views {schematic layout}
} -returnCodes error -result {the views are schematic, joined, fingers and top, not layout}

test join-times-top {the top cell's bench drives the pins from the design's lo source and keeps the control section} -body {
    set text [nenmix::join::bench $sizing build/joined/mixer.spice tones tt 800n mixer {lo_dbm 0 source_ohm 50}]
    list [regexp -line {^xdut VDD 0 RFP RFN LOP LON IFP IFN mixer$} $text] \
        [regexp -line {^rlop LOP lo_p \{source_side_ohm\}$} $text] \
        [regexp -line {^\.param lo_emf=0\.632455\d* source_side_ohm=25\.0$} $text] \
        [regexp -line {^vlop lo_p 0 dc 0 sin\(0 \{lo_emf/2\} 2.39g\)$} $text] [regexp -line {^tran 10p 800n 0 10p$} $text] \
        [regexp -line {BIAS} $text] [regexp {lo_amplitude/} $text]
} -result {1 1 1 1 1 0 0}

test join-times-top-design {the top cell's bench without a design fails} -body {
    nenmix::join::bench $sizing build/joined/mixer.spice tones tt 800n mixer
} -returnCodes error -result {the bench of mixer needs the design's lo source}

test join-times-cell {a bench of another cell fails} -body {
    nenmix::join::bench $sizing build/joined/mixer.spice tones tt 800n ptat_reference
} -returnCodes error -result {the benches run mixer_core or mixer, not ptat_reference}

test join-times-stop {a stop time of whole 200 ns steps is written with its settling half} -body {
    nenmix::join::stop 0.4u
} -result {%stop% 400n %settle% 200n}

test join-times-stop-past {a stop time just off the 200 ns grid or past 10 us fails} -body {
    lmap text {300n 199n 10.2u} {catch {nenmix::join::stop $text}}
} -result {1 1 1}

test join-times-stop-garbled {a stop time that is no number fails} -body {
    nenmix::command::transienttimes -stop 8OOn
} -returnCodes error -result {the stop time '8OOn' is not a number}

test join-times-garbled {a netlist that ngspice cannot run fails with its view} -body {
    set path [file join $scratch times_garbled.spice]
    nenmix::gmid::write $path "* mixer_core\n.subckt mixer_core VDD VSS RFP RFN LOP LON IFP IFN BIAS\nX1 IFP LOP tail VSS no_such_model w=2 l=0.15\n.ends mixer_core\n"
    nenmix::join::times $sizing [dict create garbled $path] [file join $scratch times] 1
} -returnCodes error -match glob -result {garbled: ngspice failed*}

# the core's own extraction, taken fresh from the built layout; -D extracted= gives Magic's
set fingers [file join $scratch mixer_core.spice]
set merged [file join $scratch joined mixer_core.spice]
exec signoff extract signoff/mixer.toml -D extracted= mixer_core --to $scratch
nenmix::join::cell mixer_core $fingers $merged

test join-core-counts {each schematic device is one instance with its fingers as m} -body {
    set counts {}
    foreach line [devices [nenmix::spice::slurp $merged]] {
        if {[regexp {^\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet_01v8 .* m=(\d+) mult=(\d+)$} $line -> drain gate source m mult]} {
            lappend counts [list $gate [lsort [list $drain $source]] $m $mult]
        }
    }
    lsort $counts
} -result [apply {{sizing} {
    # the counts come from the sizing that the layout was drawn from
    set rf [dict get $sizing rf_pair fingers]
    set lo [dict get $sizing quad fingers]
    set tail [dict get $sizing tail fingers]
    list [list BIAS {VSS tail} $tail $tail] [list LON {IFN switch_p} $lo $lo] [list LON {IFP switch_n} $lo $lo] \
        [list LOP {IFN switch_n} $lo $lo] [list LOP {IFP switch_p} $lo $lo] [list RFN {switch_n tail} $rf $rf] \
        [list RFP {switch_p tail} $rf $rf]
}} $sizing]

test join-core-capacitors {the joined core keeps the capacitors and every resistor not on one net line for line} -body {
    set before [nenmix::spice::slurp $fingers]
    set after [nenmix::spice::slurp $merged]
    set pattern {^(C|X\S+ \S+ \S+ \S+ sky130_fd_pr__res_).*$}
    set kept [lsearch -all -inline -not -regexp [regexp -all -inline -line $pattern $before] {^X\S+ (\S+) \1 \1 }]
    list [expr {$kept eq [regexp -all -inline -line $pattern $after]}] [expr {[regexp -all -line {^C} $after] > 0}]
} -result {1 1}

test join-core-areas {the joined core keeps each net's drain and source area} -body {
    set totals {}
    foreach path [list $fingers $merged] {
        set areas {}
        foreach line [devices [nenmix::spice::slurp $path]] {
            if {![regexp {nfet_01v8 } $line]} {
                continue
            }
            set device [nenmix::join::instance $line]
            # the joined core leaves out the dummies whose four terminals are one net
            if {[llength [lsort -unique [dict get $device nets]]] == 1} {
                continue
            }
            set parameters [dict get $device parameters]
            set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
            lassign [dict get $device nets] drain - source
            foreach net [list $drain $source] name {ad as} {
                if {![dict exists $areas $net]} {
                    dict set areas $net 0.0
                }
                dict set areas $net [expr {[dict get $areas $net] + $count * [nenmix::join::number [dict get $parameters $name]]}]
            }
        }
        lappend totals [lmap net [lsort [dict keys $areas]] {format "%s %.4f" $net [dict get $areas $net]}]
    }
    expr {[lindex $totals 0] eq [lindex $totals 1]}
} -result 1

# the one-net resistors add a floating node each, which moves the gain by rounding alone,
# so only the transistor dummies are held to the same digits
test join-core-dummies {the core's 0.8 us transient prints the same figures with and without its one-net transistors, and within 1e-6 dB without its one-net resistors} -body {
    set kept [file join $scratch joined_apart mixer_core.spice]
    nenmix::join::cell mixer_core $fingers $kept apart
    set resistors [file join $scratch joined_resistors mixer_core.spice]
    nenmix::gmid::write $resistors [without_dummies [nenmix::spice::slurp $kept]]
    set rows [nenmix::join::times $sizing [dict create dropped $merged resistors $resistors kept $kept] \
        [file join $scratch dummies] 2]
    lassign [lmap view {dropped resistors kept} {dict get $rows $view}] dropped resistors kept
    puts [format "compare %-28s %.10g against %.10g with the dummies, %d and %d time points" dummies_gain_db \
        [dict get $resistors gain] [dict get $kept gain] [dict get $resistors points] [dict get $kept points]]
    list [expr {[dict get $resistors gain] == [dict get $kept gain]}] [expr {[dict get $resistors points] == [dict get $kept points]}] \
        [compare resistors_gain_db [dict get $dropped gain] [dict get $resistors gain] 1e-6] \
        [expr {[dict get $dropped points] == [dict get $resistors points]}]
} -result {1 1 1 1}

test join-core-simulated {supply current within 0.1 % and gain at 10 MHz within 0.01 dB of the per-finger netlist} -body {
    set work {}
    foreach view {fingers joined} netlist [list $fingers $merged] {
        set folder [file join $scratch static_$view]
        nenmix::gmid::write [file join $folder static.sp] [nenmix::join::bench $sizing $netlist static]
        lappend work $folder static.sp
    }
    set results [nenmix::spice::simulate_many $work 2]
    set values [lmap {folder deck} $work {
        set result [dict get $results $folder]
        if {[dict exists $result error]} {
            error [dict get $result error]
        }
        nenmix::spice::parse [dict get $result output]
    }]
    lassign $values apart together
    set current [nenmix::spice::value $apart idd_ma]
    list [compare idd_ma [nenmix::spice::value $together idd_ma] $current [expr {1e-3 * $current}]] \
        [compare gain_db [nenmix::spice::value $together gain_db] [nenmix::spice::value $apart gain_db] 0.01]
} -result {1 1}

# the top cell, joined, and again with its one-net kit devices put back before .ends
set top_fingers [file join $scratch mixer.spice]
set top_merged [file join $scratch joined mixer.spice]
exec signoff extract signoff/mixer.toml -D extracted= mixer --to $scratch
set top_counts [nenmix::join::cell mixer $top_fingers $top_merged]
set top_kept [file join $scratch joined_resistors mixer.spice]
nenmix::join::cell mixer $top_fingers $top_kept apart
nenmix::gmid::write $top_kept [without_dummies [nenmix::spice::slurp $top_kept]]
set idle {}
foreach card [nenmix::join::cards [nenmix::spice::slurp $top_fingers]] {
    if {[string match -nocase x* $card] && [nenmix::join::idle [nenmix::join::instance $card]]} {
        lappend idle $card
    }
}

test join-top-one-net {no device of the joined top cell has every terminal on one net} -body {
    set found {}
    foreach line [devices [nenmix::spice::slurp $top_merged]] {
        if {[nenmix::join::idle [nenmix::join::instance $line]]} {
            lappend found [lindex $line 0]
        }
    }
    list $found [expr {[dict get $top_counts dropped] + [dict get $top_counts other_dropped] == [llength $idle]}] \
        [expr {[dict get $top_counts other_dropped] > 0}]
} -result {{} 1 1}

test join-top-gain {the top cell's gain at tt is the same to 1e-6 dB with and without its one-net resistors} -body {
    set pattern {^X.* sky130_fd_pr__res_.*$}
    set before [regexp -all -line $pattern [nenmix::spice::slurp $top_kept]]
    set after [regexp -all -line $pattern [nenmix::spice::slurp $top_merged]]
    set work {}
    foreach view {dropped kept} netlist [list $top_merged $top_kept] {
        lappend work {*}[nenmix::sim::prepare conversion_gain tt $netlist {} [file join $scratch top_$view]]
    }
    set results [nenmix::spice::simulate_many $work 2]
    set gains [lmap {folder deck} $work {
        set result [dict get $results $folder]
        if {[dict exists $result error]} {
            error "$folder: [dict get $result error]"
        }
        nenmix::spice::value [nenmix::spice::parse [dict get $result output]] gain_db
    }]
    list [expr {$before - $after}] [compare top_gain_db {*}$gains 1e-6]
} -result [list [dict get $top_counts other_dropped] 1]

# mismatch: one rf device of 32 fingers, joined by the tool, against the 32 fingers apart; the
# fingers' threshold is their mean, since their currents add
test join-mismatch {the joined device keeps the threshold and drain current spread of its fingers within 15 % over 100 seeds} -body {
    set count 32
    set cards {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend cards [finger X$index d_apart g VSS]
    }
    set together [lindex [devices [joined $cards]] 0]
    set lines [list "* mismatch of one rf device, joined and apart"]
    lappend lines {*}[nenmix::spice::models tt_mm nominal]
    lappend lines "vgate g 0 dc 0.77" "vsource VSS 0 dc 0" "vapart d_apart 0 dc 0.2" "vtogether d_together 0 dc 0.2"
    lappend lines [string map {d_apart d_together} [regsub {^X1 } $together {Xtogether }]] {*}$cards
    lappend lines .control "let seed = 1" "while seed <= 100" "setseed \$&seed" mc_source op "let sum = 0"
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "let sum = sum + @m.x$index.m$nfet\[vth\]"
    }
    lappend lines "let threshold_apart = sum/$count" "let threshold_together = @m.xtogether.m$nfet\[vth\]" \
        "let apart = -i(vapart)" "let together = -i(vtogether)" \
        "print threshold_apart" "print threshold_together" "print apart" "print together" \
        "let seed = seed + 1" end .endc .end
    set folder [file join $scratch mismatch]
    nenmix::gmid::write [file join $folder mismatch.sp] "[::join $lines \n]\n"
    set output [lindex [nenmix::spice::simulate $folder mismatch.sp] 0]
    set ratios {}
    foreach quantity {vth id} prefix {threshold_ {}} {
        set apart [lmap {- value} [regexp -all -inline -line "^${prefix}apart = (\\S+)\$" $output] {set value}]
        set joined [lmap {- value} [regexp -all -inline -line "^${prefix}together = (\\S+)\$" $output] {set value}]
        if {[llength $apart] != 100 || [llength $joined] != 100} {
            error "$quantity: [llength $apart] and [llength $joined] samples, not 100"
        }
        lappend ratios [compare ${quantity}_spread_ratio [expr {[spread $joined] / [spread $apart]}] 1.0 0.15]
    }
    list [string match "* m=$count mult=$count" $together] {*}$ratios
} -result {1 1 1}

cd $start
::tcltest::cleanupTests
