package require tcltest
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix

set sizing [nenmix::sizing::read [file join $root design first_cut.sizing.tcl]]
set folder [makeDirectory points]
set measured [nenmix::points::measure $sizing tt $folder]

test points-current-density {I_D/W equals the share of the tail current over the finger width} -body {
    set width [dict get $sizing unit_width]
    set tail [dict get $sizing bias tail_ma]
    set expected [dict create \
        rf [expr {1000 * $tail / 2 / [dict get $sizing rf_pair fingers] / $width}] \
        quad [expr {1000 * $tail / 4 / [dict get $sizing quad fingers] / $width}] \
        tail [expr {1000 * $tail / [dict get $sizing tail fingers] / $width}]]
    lmap group {rf quad tail} {
        expr {abs([dict get $measured $group current_ua_per_um] / [dict get $expected $group] - 1) < 0.001}
    }
} -result {1 1 1}

# gm/I_D of the rf finger again, from the drain current at V_GS 5 mV either side
test points-gm-id-second-simulation {gm/I_D agrees with a finite difference} -body {
    set vgs [dict get $measured rf vgs]
    set drain [expr {[dict get $sizing headroom switch_source] - [dict get $sizing headroom tail_vds]}]
    set second [makeDirectory points_second]
    set lines [list "* gm/id by difference"]
    lappend lines {*}[nenmix::spice::models tt nominal] ".temp 27"
    lappend lines "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $sizing unit_width] l=[dict get $sizing rf_pair length] nf=1"
    lappend lines "vd d 0 dc $drain" "vg g 0 dc $vgs"
    lappend lines .control "set num_threads=1"
    foreach {name step} {low -0.005 high 0.005} {
        lappend lines "alter vg dc = [expr {$vgs + $step}]" op "let current_$name = -i(vd)" "print current_$name"
    }
    lappend lines .endc .end
    set channel [open [file join $second deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    lassign [nenmix::spice::simulate $second deck.sp] text
    set values [nenmix::spice::parse $text]
    set low [nenmix::spice::value $values current_low]
    set high [nenmix::spice::value $values current_high]
    set difference [expr {2 * ($high - $low) / 0.01 / ($high + $low)}]
    set ratio [expr {$difference / [dict get $measured rf gm_id]}]
    expr {$ratio > 0.97 && $ratio < 1.03 ? "agree" : "differ: $difference against [dict get $measured rf gm_id]"}
} -result agree

test points-unknown-case {an unknown case fails} -body {
    nenmix::points::measure $sizing nokit_hot $folder
} -returnCodes error -result {no case nokit_hot}

test points-missing-line {a result line missing from the output fails} -body {
    nenmix::spice::value [nenmix::spice::parse "gm_id_rf = 12.0\n"] vdsat_rf
} -returnCodes error -result {no line vdsat_rf in the output}

removeDirectory points
removeDirectory points_second
cleanupTests
