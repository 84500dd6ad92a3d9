package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test

# the built tables against simulations that do not read them; make tables runs first
nenmix::gmid::folder [file join $root build tables]
set scratch [file join $root build tests tables]
file delete -force $scratch
file mkdir $scratch
set width 2.0
set metres [expr {$width * 1e-6}]

# one deck at tt, 27 C, and its printed values
proc simulated {name lines} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set deck [list "* $name"]
    lappend deck {*}[nenmix::spice::models tt nominal] ".temp 27" {*}$lines .end
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $deck \n]
    close $channel
    nenmix::spice::parse [lindex [nenmix::spice::simulate $folder deck.sp] 0]
}

proc value {values name} {
    nenmix::spice::value $values $name
}

# prints every comparison, so that the log holds each error
proc ratio {name measured table tolerance} {
    set error [expr {$measured / $table - 1}]
    set text [format "%.4g against %.4g, %+.2f %%" $measured $table [expr {100 * $error}]]
    puts [format "compare %-28s simulated %s (limit %.0f %%)" $name $text [expr {100 * $tolerance}]]
    expr {abs($error) <= $tolerance ? "within" : $text}
}

set misses [nenmix::pending::misses [file join $root signoff pending] tables {id_w_between_vds}]

proc nfet {drain gate source {length 0.15}} {
    list "x1 d g s 0 sky130_fd_pr__nfet_01v8 w=$::width l=$length nf=1" \
        "vd d 0 dc $drain" "vg g 0 dc $gate ac 1" "vs s 0 dc $source"
}

# the current out of the drain source, magnitude, at each value of one source
proc currents {name circuit source levels} {
    set lines [list {*}$circuit .control]
    set index 0
    foreach level $levels {
        lappend lines "alter $source dc = $level" op "let current_$index = abs(i(vd))" "print current_$index"
        incr index
    }
    set values [simulated $name [list {*}$lines .endc]]
    set index -1
    lmap level $levels {value $values current_[incr index]}
}

test tables-all-1 {every transistor and pnp table of the fifteen corners is there} -body {
    set names {}
    foreach process $nenmix::gmid::processes {
        foreach temperature $nenmix::gmid::temperatures {
            set corner [nenmix::gmid::corner $process $temperature]
            foreach {device length drains sources} $nenmix::gmid::transistors {
                lappend names [nenmix::gmid::file_name $device $length $corner]
            }
            foreach {size model} $nenmix::gmid::pnps {
                lappend names [nenmix::gmid::pnp_file $size $corner]
            }
        }
    }
    list [llength $names] [lmap name $names {
        if {[file exists [file join $root build tables $name]]} continue
        set name
    }]
} -result {75 {}}

# rf pair unit finger at the first cut's bias: 12.5 uA/um, V_DS 0.25 V, V_SB 0.3 V
test tables-gm-id {gm/I_D against a finite difference of I_D, off the grid} -body {
    set point [nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.25 -vsb 0.3 -id_w 12.5]
    set gate [expr {[dict get $point vgs] + 0.3}]
    lassign [currents gm_id [nfet 0.55 $gate 0.3] vg [list $gate [expr {$gate - 0.005}] [expr {$gate + 0.005}]]] middle low high
    list [ratio gm_id [expr {($high - $low) / 0.01 / $middle}] [dict get $point gm_id] 0.03] \
        [ratio id_w [expr {$middle / $metres}] 12.5 0.03]
} -result {within within}

# on the grid from here on: V_GS 0.8 V, V_DS 0.9 V, V_SB 0
test tables-gds-id {gds/I_D against a finite difference in V_DS} -body {
    set point [nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.9 -vsb 0.0 -vgs 0.8]
    lassign [currents gds_id [nfet 0.9 0.8 0] vd {0.9 0.895 0.905}] middle low high
    ratio gds_id [expr {($high - $low) / 0.01 / $middle}] [dict get $point gds_id] 0.03
} -result within

test tables-cgg {C_gg/W against the gate admittance of an ac run} -body {
    set point [nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.9 -vsb 0.0 -vgs 0.8]
    set values [simulated cgg [list {*}[nfet 0.9 0.8 0] .control \
        "ac lin 1 100meg 100meg" "let cgg = abs(imag(i(vg))) / (2 * pi * 100e6)" "print cgg" .endc]]
    ratio cgg_w [expr {[value $values cgg] / $metres}] [dict get $point cgg_w] 0.03
} -result within

test tables-ft {f_T against the frequency where the ac current gain falls to one} -body {
    set point [nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.9 -vsb 0.0 -vgs 0.8]
    set values [simulated ft [list {*}[nfet 0.9 0.8 0] .control \
        "ac dec 200 1g 1t" "let gain = mag(i(vd)) / mag(i(vg))" \
        "meas ac crossing when gain = 1" "let ft = crossing" "print ft" .endc]]
    ratio ft [value $values ft] [dict get $point ft] 0.10
} -result within

test tables-noise {both noise columns against a .noise run of the device alone} -body {
    set point [nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.9 -vsb 0.0 -vgs 0.8]
    set values [simulated noise [list \
        "x1 drain g 0 0 sky130_fd_pr__nfet_01v8 w=$width l=0.15 nf=1" \
        "vd d 0 dc 0.9" "vsense d drain dc 0" "vg g 0 dc 0.8 ac 1" "hsense sense 0 vsense 1" \
        .control "noise v(sense) vg lin 2 10meg 1g" "setplot noise1" \
        "let low = onoise_spectrum\[0\]^2 / $metres" "let high = onoise_spectrum\[1\]^2 / $metres" \
        "print low high" .endc]]
    list [ratio sid_10meg_w [value $values low] [dict get $point sid_10meg_w] 0.02] \
        [ratio sid_1g_w [value $values high] [dict get $point sid_1g_w] 0.02]
} -result {within within}

test tables-pfet {pfet I_D/W and gm/I_D are magnitudes, against a pfet alone} -body {
    set point [nenmix::gmid::point pfet_01v8 0.35 tt_27 -vds 0.9 -vsb 0.0 -vgs 0.8]
    set pfet [list "x1 d g 0 0 sky130_fd_pr__pfet_01v8 w=$width l=0.35 nf=1" "vd d 0 dc -0.9" "vg g 0 dc -0.8"]
    lassign [currents pfet $pfet vg {-0.8 -0.795 -0.805}] middle low high
    list [ratio pfet_id_w [expr {$middle / $metres}] [dict get $point id_w] 0.03] \
        [ratio pfet_gm_id [expr {($high - $low) / 0.01 / $middle}] [dict get $point gm_id] 0.03]
} -result {within within}

# quad unit finger at the first cut's 5 uA/um and V_DS 0.45 V, its source above the bulk
proc quad {source} {
    set point [nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.45 -vsb $source -id_w 5.0]
    set gate [expr {[dict get $point vgs] + $source}]
    set values [simulated vsb_$source [list {*}[nfet [expr {0.45 + $source}] $gate $source] \
        .control "op" \
        "let id = @m.x1.msky130_fd_pr__nfet_01v8\[id\]" \
        "let gm_id = @m.x1.msky130_fd_pr__nfet_01v8\[gm\] / id" "print id gm_id" .endc]]
    dict create point $point gm_id [value $values gm_id] id_w [expr {[value $values id] / $::metres}]
}

foreach source {0.6 0.9} {
    test tables-vsb-$source "gm/I_D at V_SB $source V against a one-device operating point" -body {
        set quad [quad $source]
        ratio gm_id_vsb_$source [dict get $quad gm_id] [dict get $quad point gm_id] 0.02
    } -result within
}

# 0.45 V lies between the grid's 0.4 and 0.6 V, where I_D at a fixed V_GS is not log-linear
test tables-id-w-between-vds {I_D/W at V_DS 0.45 V, between the grid's drain voltages} -body {
    set results {}
    foreach source {0.6 0.9} {
        set quad [quad $source]
        lappend results [ratio id_w_vds_0.45_vsb_$source [dict get $quad id_w] 5.0 0.03]
    }
    set passed [expr {$results eq {within within}}]
    nenmix::pending::settle tables id_w_between_vds $passed [dict exists $misses id_w_between_vds] [join $results {; }]
} -result pass

# the switches' and the rf pair's region: V_GS 0.8 V, V_DS 0.15 V, V_SB 0.4 V, all on the grid
proc low_drain {gate drain bulk} {
    list "x1 d g 0 b sky130_fd_pr__nfet_01v8 w=$::width l=0.15 nf=1" \
        "vd d 0 dc $drain" "vg g 0 dc $gate" "vb b 0 dc $bulk"
}

test tables-vds-0.15 {I_D/W and gds/I_D at V_DS 0.15 V against a one-device operating point} -body {
    set point [nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.15 -vsb 0.4 -vgs 0.8]
    lassign [currents vds_0.15 [low_drain 0.8 0.15 -0.4] vd {0.15 0.145 0.155}] middle low high
    list [ratio id_w_vds_0.15 [expr {$middle / $metres}] [dict get $point id_w] 0.03] \
        [ratio gds_id_vds_0.15 [expr {($high - $low) / 0.01 / $middle}] [dict get $point gds_id] 0.03]
} -result {within within}

# the bulk moves, so V_SB changes with V_GS and V_DS held
test tables-gmb-id {gmb/I_D against a finite difference of I_D in V_SB} -body {
    set point [nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.15 -vsb 0.4 -vgs 0.8]
    lassign [currents gmb_id [low_drain 0.8 0.15 -0.4] vb {-0.4 -0.405 -0.395}] middle low high
    ratio gmb_id [expr {($high - $low) / 0.01 / $middle}] [dict get $point gmb_id] 0.03
} -result within

# the source swings with gate, drain and bulk held; the current out of the gate is positive
test tables-cgs {C_gs/W against the gate current of an ac run driven at the source} -body {
    set point [nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.15 -vsb 0.4 -vgs 0.8]
    set values [simulated cgs [list "x1 d g s b sky130_fd_pr__nfet_01v8 w=$width l=0.15 nf=1" \
        "vd d 0 dc 0.15" "vg g 0 dc 0.8" "vb b 0 dc -0.4" "vs s 0 dc 0 ac 1" .control \
        "ac lin 1 100meg 100meg" "let cgs = imag(i(vg)) / (2 * pi * 100e6)" "print cgs" .endc]]
    ratio cgs_w [expr {[value $values cgs] / $metres}] [dict get $point cgs_w] 0.03
} -result within

# the rf pair finger off the grid on every axis: 12.5 uA/um, V_DS 0.275 V, V_SB 0.3 V
test tables-vdsat {V_DS,sat against the model's own in a one-device operating point, off the grid} -body {
    set point [nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.275 -vsb 0.3 -id_w 12.5]
    set gate [expr {[dict get $point vgs] + 0.3}]
    set values [simulated vdsat [list {*}[nfet 0.575 $gate 0.3] .control op \
        "let vdsat = abs(@m.x1.msky130_fd_pr__nfet_01v8\[vdsat\])" "print vdsat" .endc]]
    ratio vdsat [value $values vdsat] [dict get $point vdsat] 0.03
} -result within

# the sizer's former estimate beside the table, printed for the log and held to no limit
test tables-vdsat-estimate {V_DS,sat beside 1.2/(gm/I_D) at the rf pair's ss_cold point} -body {
    set point [nenmix::gmid::point nfet_01v8 0.15 ss_m40 -vds 0.15 -vsb 0.15 -id_w 12.5]
    set table [dict get $point vdsat]
    set estimate [expr {1.2 / [dict get $point gm_id]}]
    puts [format "compare %-28s table %.4g V against 1.2/(gm/I_D) %.4g V, %+.2f %% (no limit)" \
        vdsat_estimate_ss_m40 $table $estimate [expr {100 * ($table / $estimate - 1)}]]
    expr {$table > 0 && $estimate > 0}
} -result 1

# the rf pair finger at the first cut's 12.5 uA/um and V_SB 0.3 V, at ss_cold
proc rf_pair {drain} {
    nenmix::gmid::point nfet_01v8 0.15 ss_m40 -vds $drain -vsb 0.3 -id_w 12.5
}

test tables-vds-between {at V_DS 0.15 V, V_GS, gm/I_D and gds/I_D lie between the 0.1 and 0.2 V curves} -body {
    set middle [rf_pair 0.15]
    set low [rf_pair 0.1]
    set high [rf_pair 0.2]
    lmap name {vgs gm_id gds_id} {
        set value [dict get $middle $name]
        set ends [lsort -real [list [dict get $low $name] [dict get $high $name]]]
        expr {$value > [lindex $ends 0] && $value < [lindex $ends 1] ? "between" : "$name $value outside $ends"}
    }
} -result {between between between}

test tables-vds-0.05 {a lookup at V_DS 0.05 V fails, naming V_DS} -body {
    rf_pair 0.05
} -returnCodes error -result {nfet_01v8 l 0.15 at ss_m40: vds 0.05 V is outside the table's 0.1 to 1.5 V}

test tables-vsb-1.1 {a lookup at V_SB 1.1 V fails, naming V_SB} -body {
    nenmix::gmid::point nfet_01v8 0.15 tt_27 -vds 0.45 -vsb 1.1 -id_w 5.0
} -returnCodes error -result {nfet_01v8 l 0.15 at tt_27: vsb 1.1 V is outside the table's 0.0 to 1.0 V}

test tables-pnp {V_BE at 3 uA, between two rows, against each pnp alone} -body {
    set values [simulated pnp [list \
        "ismall 0 small dc 3u" "xsmall 0 0 small sky130_fd_pr__pnp_05v5_W0p68L0p68" \
        "ilarge 0 large dc 3u" "xlarge 0 0 large sky130_fd_pr__pnp_05v5_W3p40L3p40" \
        .control "op" "let small_vbe = v(small)" "let large_vbe = v(large)" "print small_vbe large_vbe" .endc]]
    lmap size {w0p68 w3p40} name {small_vbe large_vbe} {
        set simulated [value $values $name]
        set table [nenmix::gmid::vbe $size tt_27 3e-6]
        puts [format "compare %-28s simulated %.5f against %.5f V, %+.3f mV (limit 0.5 mV)" vbe_$size $simulated $table [expr {1e3 * ($simulated - $table)}]]
        expr {abs($simulated - $table) <= 0.5e-3 ? "within" : "off"}
    }
} -result {within within}


# the run behind the tables and its outputs
test tables-deck-1 {a corner's deck holds every curve, a noise run per gate step and both pnps} -body {
    set deck [split [nenmix::gmid::deck ss -40 $width] \n]
    list [llength [lsearch -all -regexp $deck {^x\d+ }]] [llength [lsearch -all -glob $deck "noise v(sum) *"]] \
        [llength [lsearch -all -glob $deck "xq_* sky130_fd_pr__pnp_05v5_*"]] [lsearch -inline $deck .temp*] \
        [llength [lsearch -all -glob $deck "*parameters_fet_ss.spice"]]
} -result {134 181 2 {.temp -40} 1}

proc damaged {file change} {
    set folder [file join $::scratch damaged]
    file delete -force $folder
    file copy [file join $::root build gmid tt_27] $folder
    set path [file join $folder $file]
    set text [nenmix::spice::slurp $path]
    set channel [open $path w]
    puts -nonewline $channel [apply [list text $change] $text]
    close $channel
    return $folder
}

test tables-run-1 {a short sweep fails} -body {
    nenmix::gmid::rows [damaged sweep.txt {join [lrange [split $text \n] 0 100] \n}] $width
} -returnCodes error -match glob -result {*sweep.txt has 100 of 181 sweep points}

test tables-run-2 {a noise output missing a gate step fails} -body {
    nenmix::gmid::rows [damaged noise.txt {join [lrange [split $text \n] 0 end-4] \n}] $width
} -returnCodes error -match glob -result {*noise.txt has 360 of 362 noise rows}

test tables-run-3 {a missing pnp output fails} -body {
    nenmix::gmid::pnp_rows [damaged pnp.txt {string cat}]
} -returnCodes error -match glob -result {*pnp.txt holds no rows}

test tables-run-4 {a run that fails is reported with its folder and the others go on} -body {
    set good [file join $scratch run_good]
    set bad [file join $scratch run_bad]
    file mkdir $good $bad
    nenmix::gmid::write [file join $good deck.sp] "* good\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
    nenmix::gmid::write [file join $bad deck.sp] "* bad\nv1 a 0 1\nr1 a 0 1k\n.control\nnot_a_command\n.endc\n.end\n"
    set results [nenmix::spice::simulate_many [list $bad deck.sp $good deck.sp] 2]
    list [dict exists $results $good output] [string match "ngspice failed in $bad: *" [dict get $results $bad error]]
} -result {1 1}

test tables-run-5 {a job count that is not a whole number fails} -body {
    nenmix::spice::simulate_many {} two
} -returnCodes error -result {jobs must be a whole number of at least 1, not 'two'}

test tables-run-6 {each run's result passes through the finish command, and its error becomes the run's} -body {
    set good [file join $scratch run_good]
    set other [file join $scratch run_other]
    file mkdir $other
    nenmix::gmid::write [file join $other deck.sp] "* other\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
    proc finish {folder result} {
        if {[file tail $folder] eq "run_other"} {
            error "no tables from $folder"
        }
        dict set result written [file tail $folder]
    }
    set results [nenmix::spice::simulate_many [list $good deck.sp $other deck.sp] 2 ngspice finish]
    list [dict get $results $good written] [dict get $results $other error]
} -result [list run_good "no tables from [file join $scratch run_other]"]

# one gate step of a model's values: 1 uA, gm 10 uS, gmbs 2 uS, intrinsic cgs -1 fF, cgso 0.5 fF, vdsat -0.12 V
proc one_row {cgs} {
    nenmix::gmid::curve_rows {nfet_01v8 0.15 0.2 0.0} 0.000 \
        [list id 1e-6 gm 1e-5 gds 1e-6 gmbs 2e-6 cgs $cgs cgg 2e-15 cgso 5e-16 cgdo 5e-16 cgbo 0 vdsat -0.12] \
        {0.000 {0 1e-20 1 1e-21}} 2e-6 noise.txt
}

test tables-row-1 {gmb/I_D is gmbs over I_D, C_gs/W the overlap less the model's cgs, V_DS,sat a magnitude} -body {
    lmap value [lindex [one_row -1e-15] 0] {format %.4g $value}
} -result {0 0.2 0 0.5 10 2 1 1.5e-09 7.5e-10 0.12 5.305e+08 1e-20 1e-21}

test tables-row-2 {a C_gs of zero fails} -body {
    one_row 5e-16
} -returnCodes error -match glob -result {curve nfet_01v8 0.15 0.2 0.0 at vgs 0.000: *, cgs 0.0}

::tcltest::cleanupTests
