package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test
set start [pwd]
cd $root

set cases [file join $root tests cases optest]
set scratch [file join $root build tests optest]
file delete -force $scratch
file mkdir $scratch
set sizing [nenmix::sizing::read [file join $root design first_cut.sizing.tcl]]
nenmix::top::write_all $sizing $scratch
set netlist [file join $scratch mixer_core.spice]
set reference [file join $scratch ptat_reference.spice]
set top [file join $scratch mixer.spice]

proc captured {name} {
    nenmix::spice::slurp [file join $::cases $name]
}

proc judged {name} {
    nenmix::optest::judge [captured $name] 0.05
}

proc worst {name} {
    set result [judged $name]
    lmap key {device state margin} {dict get $result $key}
}

# limit
test optest-limit-1 {49 mV of margin fails} -body {
    dict get [judged margin_49mv.out] pass
} -result 0

test optest-limit-2 {51 mV of margin passes} -body {
    dict get [judged margin_51mv.out] pass
} -result 1

test optest-limit-3 {the margin is read in volts} -body {
    format %.4f [dict get [judged margin_49mv.out] margin]
} -result 0.0490

# worst pick
test optest-worst-1 {rf_n at the lop peak is worse than sw_3 at the crossing} -body {
    worst worst_rf_n.out
} -result {rf_n lop_high 0.07}

test optest-worst-2 {sw_3 at the crossing is worse than rf_n at the lop peak} -body {
    worst worst_sw_3.out
} -result {sw_3 cross 0.07}

# outputs that can't be judged
test optest-broken-1 {a missing device line is an error} -body {
    judged missing_device.out
} -returnCodes error -result {no line margin_sw_2_lon_high in the output}

test optest-broken-2 {a missing node line is an error} -body {
    judged missing_node.out
} -returnCodes error -result {no line idd_ma_cross in the output}

test optest-broken-3 {a garbled number is an error} -body {
    judged garbled.out
} -returnCodes error -result {margin_rf_p_cross is not a number: '1.8590e-O1'}

test optest-broken-4 {an empty output is an error} -body {
    judged empty.out
} -returnCodes error -result {the output holds no results}

test optest-broken-5 {a NaN is an error} -body {
    judged nan.out
} -returnCodes error -result {margin_sw_4_lop_high is NaN}

# pending misses
test optest-miss-1 {only exact miss:core_op rows are read, not miss:*} -body {
    nenmix::optest::misses [file join $cases pending]
} -result {ss_hot {the tail sits below its margin at the crossing}}

test optest-miss-2 {a listed failing case is a miss and fails nothing} -body {
    nenmix::optest::settle [dict create ss_hot [judged margin_49mv.out]] \
        [nenmix::optest::misses [file join $cases pending]]
} -result {{{ss_hot tail cross 49.0 miss}} {}}

test optest-miss-3 {an unlisted failing case fails} -body {
    lassign [nenmix::optest::settle [dict create ss_cold [judged margin_49mv.out]] \
        [nenmix::optest::misses [file join $cases pending]]] rows problems
    list [lindex $rows 0 end] $problems
} -result {FAIL {{ss_cold: tail at cross has 49.0 mV of V_DS - V_DS,sat}}}

test optest-miss-4 {a listed case that passes is refused} -body {
    lassign [nenmix::optest::settle [dict create ss_hot [judged margin_51mv.out]] \
        [nenmix::optest::misses [file join $cases pending]]] rows problems
    list [lindex $rows 0 end] $problems
} -result {pass {{ss_hot passes, so the row miss:core_op:ss_hot must be removed from the pending list}}}

test optest-miss-5 {a listed case that can't run still fails} -body {
    lassign [nenmix::optest::settle [dict create ss_hot {error {no line v_tail_cross in the output}}] \
        [nenmix::optest::misses [file join $cases pending]]] rows problems
    list [lindex $rows 0 end] $problems
} -result {ERROR {{ss_hot: no line v_tail_cross in the output}}}

test optest-miss-6 {a row for an unknown case is refused} -body {
    nenmix::optest::misses [file join $cases pending_unknown]
} -returnCodes error -match glob -result {*miss:core_op:sf_hot names no case of core_op}

test optest-miss-7 {a row without a reason is refused} -body {
    nenmix::optest::misses [file join $cases pending_bare]
} -returnCodes error -match glob -result {*miss:core_op:tt needs a reason}

# corner header
proc includes {process passives pattern} {
    lsearch -all -inline -glob [nenmix::spice::models $process $passives] $pattern
}

test optest-header-1 {high resistors and capacitors swap in res_high and res_high__cap_high} -body {
    list [llength [includes ss high *res_nom*]] [llength [includes ss high *cap_nom*]] \
        [llength [includes ss high *res_typical*]] \
        [lmap line [includes ss high *high*] {file tail [lindex $line 1]}]
} -result {0 0 0 {parameters_res_high.spice parameters_cap_high.spice res_high__cap_high.spice res_high__cap_high__lin.spice}}

test optest-header-2 {low resistors and capacitors swap in res_low__cap_low} -body {
    lmap line [includes ff low *rescap*] {file tail [lindex $line 1]}
} -result {res_low__cap_low.spice res_low__cap_low__lin.spice}

test optest-header-3 {tt with nominal passives keeps res_nom} -body {
    lmap line [includes tt nominal *_nom*] {file tail [lindex $line 1]}
} -result {parameters_res_nom.spice parameters_cap_nom.spice}

test optest-header-4 {every include is a whole path to a file} -body {
    set lines [includes ss high .include*]
    list [llength $lines] [lsearch -all -inline -not -exact \
        [lmap line $lines {expr {[file pathtype [lindex $line 1]] eq "absolute" && [file exists [lindex $line 1]]}}] 1]
} -result {13 {}}

test optest-header-5 {the case sets temperature and supply, and a split takes one sheet resistance from the other corner} -body {
    set text [split [nenmix::optest::header ss_hot_split $sizing mixer_core.spice ptat_reference.spice 0.6] \n]
    list [lsearch -inline $text .temp*] [lsearch -inline $text ".param vdd=*"] \
        [regexp {corner_factor\*-300\.0} [lsearch -inline $text "*sw_sky130_fd_pr__res_xhigh_po_rs *"]] \
        [regexp {corner_factor\*45\.0} [lsearch -inline $text "*sw_sky130_fd_pr__res_high_po_rs *"]] \
        [llength [lsearch -all $text *ptat_reference.spice*]]
} -result {{.temp 125} {.param vdd=1.62} 1 1 1}

test optest-cpu-1 {cpu time is the children's user and system time} -body {
    nenmix::spice::cpu "0m0.000000s 0m0.000000s\n1m2.500000s 0m0.250000s\n"
} -result 62.75

test optest-header-6 {the deck holds the lo at the gate amplitude it is given} -body {
    set text [split [nenmix::optest::header tt $sizing mixer_core.spice ptat_reference.spice 0.6012] \n]
    lsearch -inline $text ".param lo_gate_amplitude=*"
} -result {.param lo_gate_amplitude=0.6012}

# inputs that are missing
test optest-input-1 {a missing sizing file is an error} -body {
    nenmix::command::optest -sizing [file join $scratch none.sizing.tcl] -o $scratch
} -returnCodes error -match glob -result {sizing file * is missing}

test optest-input-2 {a missing netlist is an error} -body {
    nenmix::command::optest -sizing design/first_cut.sizing.tcl \
        -netlist [file join $scratch none.spice] -o $scratch
} -returnCodes error -match glob -result {netlist * is missing}

test optest-input-3 {an unknown case is an error} -body {
    nenmix::command::optest -sizing design/first_cut.sizing.tcl -netlist $netlist -top $top \
        -pending [file join $cases pending] -o $scratch -only sf_hot
} -returnCodes error -match glob -result {no case sf_hot*}

test optest-input-4 {without ngspice the case fails and is reported} -setup {
    set path $env(PATH)
    set env(PATH) ""
    auto_reset
} -body {
    set output [file join $scratch no_ngspice]
    list [catch {nenmix::command::optest -sizing design/first_cut.sizing.tcl -netlist $netlist -top $top \
        -pending [file join $cases pending] -o $output -only ss_hot} message] $message \
        [string match "*ss_hot: ngspice is not on the path*" [nenmix::spice::slurp [file join $output report.txt]]]
} -cleanup {
    set env(PATH) $path
    auto_reset
} -output {*} -match glob -result {1 {1 problem in */report.txt} 1}

# ngspice: rf_p at the crossing against a lone device at the same bias
test optest-ngspice-1 {the reported margin of rf_p matches a one-device operating point} -body {
    set folder [file join $scratch tt]
    file mkdir $folder
    set channel [open [file join $folder core_op.sp] w]
    puts -nonewline $channel [nenmix::optest::header tt $sizing $netlist $reference 0.6]
    close $channel
    set values [nenmix::spice::parse [lindex [nenmix::spice::simulate $folder core_op.sp] 0]]
    foreach name {margin_rf_p_cross v_switch_p_cross v_rf_cross v_tail_cross} {
        set $name [nenmix::spice::value $values $name]
    }

    set single [file join $scratch single]
    file mkdir $single
    set lines [list "* one rf pair device at the crossing"]
    lappend lines {*}[nenmix::spice::models tt nominal] ".temp 27"
    lappend lines "vd d 0 dc $v_switch_p_cross" "vg g 0 dc $v_rf_cross" "vs s 0 dc $v_tail_cross"
    lappend lines "x1 d g s 0 sky130_fd_pr__nfet_01v8 w=[dict get $sizing unit_width] l=[dict get $sizing rf_pair length] nf=1 m=[dict get $sizing rf_pair fingers]"
    lappend lines .control op \
        "let vds = @m.x1.msky130_fd_pr__nfet_01v8\[vds\]" \
        "let vdsat = @m.x1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
        "print vds vdsat" \
        "dc vd $v_tail_cross [expr {$v_tail_cross + 0.8}] 0.002" \
        "let drain = -i(vd)" "let across = v(d) - v(s)" \
        "let slope = (drain\[300\] - drain\[200\]) / (across\[300\] - across\[200\])" \
        "let knee = (drain\[200\] - slope * across\[200\]) / (drain\[1\] / across\[1\] - slope)" \
        "print knee" .endc .end
    set channel [open [file join $single core_op.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set alone [nenmix::spice::parse [lindex [nenmix::spice::simulate $single core_op.sp] 0]]
    set vds [nenmix::spice::value $alone vds]
    set vdsat [nenmix::spice::value $alone vdsat]
    set knee [nenmix::spice::value $alone knee]

    # The model's vds is taken inside the series resistances, about 1.5 mV short of the terminals here.
    # The tangent at the origin of the output curve meets the saturated line at half of V_DS,sat for a
    # square-law device, so twice the knee checks vdsat without the model's own figure; it reads about 1.3x.
    list [expr {abs($vds - ($v_switch_p_cross - $v_tail_cross)) < 0.005}] \
        [expr {2 * $knee / $vdsat > 0.8 && 2 * $knee / $vdsat < 1.6}] \
        [expr {abs($margin_rf_p_cross - ($vds - $vdsat)) < 1e-4}]
} -result {1 1 1}

test optest-ngspice-drive {the static peaks put exactly the gate amplitude across the gates, and the crossing none} -body {
    set folder [file join $scratch tt_drive]
    file mkdir $folder
    nenmix::gmid::write [file join $folder core_op.sp] [nenmix::optest::header tt $sizing $netlist $reference 0.6012]
    set values [nenmix::spice::parse [lindex [nenmix::spice::simulate $folder core_op.sp] 0]]
    lmap state {lop_high cross lon_high} {
        format %.4f [expr {[nenmix::spice::value $values v_lop_$state] - [nenmix::spice::value $values v_lon_$state]}]
    }
} -result {0.6012 0.0000 -0.6012}

test optest-drive-missing {a missing top cell netlist fails before ngspice runs} -body {
    nenmix::command::optest -sizing design/first_cut.sizing.tcl -netlist $netlist \
        -top [file join $scratch none.spice] -o $scratch
} -returnCodes error -match glob -result {netlist *none.spice is missing}

# ngspice: supply current and IF node of the tt case against the bias and the load resistance from the model equation
test optest-ngspice-2 {the tail copies the reference, and the IF node and I(VDD) follow from the tail current and the load} -body {
    set folder [file join $scratch tt_stack]
    file mkdir $folder
    set channel [open [file join $folder core_op.sp] w]
    puts -nonewline $channel [nenmix::optest::header tt $sizing $netlist $reference 0.6]
    close $channel
    set values [nenmix::spice::parse [lindex [nenmix::spice::simulate $folder core_op.sp] 0]]
    set idd [nenmix::spice::value $values idd_ma_cross]
    set tail [nenmix::spice::value $values itail_ma_cross]
    set iref [nenmix::spice::value $values iref_ua_cross]
    set ifp [nenmix::spice::value $values v_ifp_cross]

    # one res_high_po strip of 2.85 um is 345.8/(w+0.156) + 325*(l+0.247)/w ohm at the model's tnom
    set width [dict get $sizing load width]
    set strip [expr {345.8 / ($width + 0.1558) + 325.0 * ([dict get $sizing load length] + 0.247) / $width}]
    set load [expr {$strip / [dict get $sizing load strips]}]
    set expected [expr {1.8 - 0.5 * $tail * 1e-3 * $load}]
    set copied [expr {1e-3 * $iref * [dict get $sizing tail fingers] / [dict get $sizing bias mirror_fingers]}]

    # the reference draws its output and about 34 uA of its own
    list [expr {abs($tail / $copied - 1) < 0.03}] [expr {abs($ifp - $expected) < 0.01}] \
        [expr {$idd - $tail > 1e-3 * $iref && $idd - $tail < 1e-3 * $iref + 0.05}]
} -result {1 1 1}

cd $start
::tcltest::cleanupTests
