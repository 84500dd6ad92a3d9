package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test

# the sizer reads the built tables; make tables runs first
nenmix::gmid::folder [file join $root build tables]
set scratch [file join $root build tests sizer]
file delete -force $scratch
file mkdir $scratch
set design [nenmix::sizer::design [file join $root design mixer.tcl]]
set base [nenmix::sizing::read [file join $root design first_cut.sizing.tcl]]
nenmix::sizer::forget
set data [nenmix::sizer::data $base [file join $scratch passives] [nenmix::spice::cores]]

# a few candidates, enough to find the edge of a target
set narrow {rf_fingers {32 48} quad_length {0.15} quad_fingers {48} load_ohm {500 550}}

proc compare {name measured expected tolerance} {
    set error [expr {$measured / $expected - 1}]
    puts [format "compare %-28s %.5g against %.5g, %+.3f %% (limit %.1f %%)" $name $measured $expected \
        [expr {100 * $error}] [expr {100 * $tolerance}]]
    expr {abs($error) <= $tolerance ? "within" : $error}
}

proc designed {args} {
    set changed $::design
    foreach {key value} $args {
        dict set changed $key $value
    }
    return $changed
}

# design file
test sizer-design-1 {a missing design file fails} -body {
    nenmix::sizer::design [file join $scratch none.tcl]
} -returnCodes error -match glob -result {design file * is missing or empty}

test sizer-design-2 {a design file that is no dict fails} -body {
    nenmix::sizer::design [::tcltest::makeFile "sizing design/first_cut.sizing.tcl rf_ghz \{2.4" garbled.tcl]
} -returnCodes error -match glob -result {design file * is not a Tcl dict}

test sizer-design-3 {a word for a number fails, naming the entry} -body {
    set text [dict replace $design target_gain_db ten]
    nenmix::sizer::design [::tcltest::makeFile $text worded.tcl]
} -returnCodes error -match glob -result {*target_gain_db must be a number, not 'ten'}

test sizer-design-4 {a missing entry fails, naming it} -body {
    nenmix::sizer::design [::tcltest::makeFile [dict remove $design supply_ma] short.tcl]
} -returnCodes error -match glob -result {*supply_ma is missing}

# limits, a value just inside and one just past each sense
test sizer-violations-1 {a minimum just past fails and just inside passes} -body {
    set limits {{gain_db min 10.0}}
    list [llength [nenmix::sizer::violations {corner tt gain_db 9.99} $limits]] \
        [llength [nenmix::sizer::violations {corner tt gain_db 10.01} $limits]]
} -result {1 0}

test sizer-violations-2 {a maximum just past fails and just inside passes} -body {
    set limits {{idd_3sigma_ma max 3.0}}
    list [nenmix::sizer::violations {corner ff_hot idd_3sigma_ma 3.01} $limits] \
        [llength [nenmix::sizer::violations {corner ff_hot idd_3sigma_ma 2.99} $limits]]
} -result {{{idd_3sigma_ma ff_hot 3.01 3.0 0.009999999999999787}} 0}

test sizer-closer-1 {the candidate with the smaller shortfall is kept, in both orders} -body {
    set small {{gain_db tt 9.9 10.0 0.1}}
    set large {{gain_db ss_cold 9.0 10.0 1.0}}
    list [lindex [nenmix::sizer::closer [nenmix::sizer::closer {} $small a] $large b] 2] \
        [lindex [nenmix::sizer::closer [nenmix::sizer::closer {} $large b] $small a] 2]
} -result {a a}

# passives and the tail finger
test sizer-mim-1 {a MIM is area times a plus edge times p} -body {
    # 2 fF/um2 over 10 x 20 um and 0.15 fF/um over 60 um of edge: 400 + 9 = 409 fF
    format %.1f [expr {1e15 * [nenmix::sizer::mim {mim_area 2e-15 mim_edge 0.15e-15} {width 10.0 length 20.0}]}]
} -result 409.0

test sizer-passives-1 {a missing value of the passive run fails} -body {
    nenmix::sizer::passives {r_short 600 r_long 1500}
} -returnCodes error -result {no line r_unit in the output}

test sizer-tail-1 {the tail's V_DS,sat is interpolated in the logarithm of the density} -body {
    set passive {tail {2 0.08 4 0.10 8 0.13 16 0.18}}
    list [nenmix::sizer::tail_vdsat $passive 4.0] [format %.4f [nenmix::sizer::tail_vdsat $passive [expr {sqrt(32.0)}]]]
} -result {0.1 0.1150}

test sizer-tail-2 {a density beyond the run fails} -body {
    nenmix::sizer::tail_vdsat {tail {2 0.08 4 0.10 8 0.13 16 0.18}} 20.0
} -returnCodes error -result {the tail's current density 20.0 uA/um is outside the run's 2 to 16 uA/um}

# hand calculations
test sizer-coupling-1 {with a large bias resistor the pin ratio is the capacitive divider} -body {
    lassign [nenmix::sizer::coupling 2.4e9 1e-12 0.1e-12 1e12 25.0] - pin
    format %.5f $pin
} -result [format %.5f [expr {1.0 / 1.1}]]

test sizer-intercept-1 {a pair in weak inversion has its input intercept at 4 n U_T} -body {
    # I = I0 exp(V / (n U_T)) with n U_T = 35 mV gives dI = I_tail tanh(v / 2 n U_T), so A = 4 n U_T = 0.14 V
    set voltages {}
    set currents {}
    for {set step 30} {$step <= 180} {incr step} {
        lappend voltages [expr {$step * 0.01}]
        lappend currents [expr {1e-3 * exp(($step * 0.01 - 0.8) / 0.035)}]
    }
    compare intercept_weak [nenmix::sizer::intercept [list $voltages $currents] 1e-6 1e-6 0.035] 0.14 0.02
} -result within

# the search
test sizer-search-1 {an infeasible gain stops naming the gain and a corner} -body {
    nenmix::sizer::search [designed target_gain_db 20] $base $data $narrow
} -returnCodes error -match regexp -result {no sizing holds every limit: the nearest misses gain_db at (tt|ss_cold|ss_hot|ff_cold|ff_hot|ff_hot_1v62) }

test sizer-search-2 {a gain just inside the edge is met and one just past it is not} -body {
    set edge {}
    foreach rf {32 48} {
        foreach load {500 550} {
            set sizing $base
            dict set sizing rf_pair fingers $rf
            dict set sizing quad fingers 48
            dict set sizing load ohm $load
            dict set sizing tail fingers [nenmix::sizer::tail_choice $design $base $data]
            lassign [nenmix::sizer::candidate $sizing $design $data] - predictions
            set found {}
            foreach prediction $predictions {
                lappend found {*}[nenmix::sizer::violations $prediction [nenmix::sizer::limits [designed target_gain_db 0]]]
            }
            if {![llength $found]} {
                lappend edge [tcl::mathfunc::min {*}[lmap prediction $predictions {dict get $prediction gain_db}]]
            }
        }
    }
    set edge [tcl::mathfunc::max {*}$edge]
    set inside [catch {nenmix::sizer::search [designed target_gain_db [expr {$edge - 0.05}] area_um2 1e9] $base $data $narrow}]
    set past [catch {nenmix::sizer::search [designed target_gain_db [expr {$edge + 0.05}] area_um2 1e9] $base $data $narrow} message]
    list $inside $past [string match "*misses gain_db*" $message]
} -result {0 1 1}

# area
test sizer-area-1 {an area just past the bound is a violation and one just inside is not} -body {
    list [nenmix::sizer::area_violations 20000.5 20000] [nenmix::sizer::area_violations 19999.5 20000]
} -result {{{area_um2 layout 20000.5 20000 0.5}} {}}

# three of these hold every limit, the least margin 57 mV; 32 fingers at 500 ohm, once among
# them, now misses the tail margin at ff_cold by 0.3 mV
set spread {rf_fingers {32 48} quad_length {0.15} quad_fingers {48} load_ohm {450 500}}

test sizer-area-2 {the search keeps the best candidate that fits and names the area when none does} -body {
    set loose [nenmix::sizer::search [designed target_gain_db 0 area_um2 1e9] $base $data $spread]
    set loose_area [nenmix::sizer::area [lindex $loose 0]]
    set tight [nenmix::sizer::search [designed target_gain_db 0 area_um2 [expr {$loose_area - 1.0}]] $base $data $spread]
    set tight_area [nenmix::sizer::area [lindex $tight 0]]
    set none [catch {nenmix::sizer::search [designed target_gain_db 0 area_um2 1000] $base $data $spread} message]
    list [expr {$tight_area < $loose_area}] $none [string match "*misses area_um2 at layout*" $message]
} -result {1 1 1}

test sizer-area-3 {the area is the top cell's footprint from its layout generator} -body {
    set drawn [nenmix::top_layout::core $base]
    expr {[nenmix::sizer::area $base] == [dict get $drawn width] * [dict get $drawn height]}
} -result 1

test sizer-tables-1 {a missing corner's table stops the sizer, naming the file} -setup {
    set partial [file join $scratch partial]
    file mkdir $partial
    foreach path [glob [file join $root build tables *.tsv]] {
        if {![string match *ss_125* $path]} {
            file copy -force $path $partial
        }
    }
    nenmix::gmid::folder $partial
    nenmix::sizer::forget
} -body {
    nenmix::sizer::data $base [file join $scratch partial_runs] 2
} -cleanup {
    nenmix::gmid::folder [file join $root build tables]
    nenmix::sizer::forget
} -returnCodes error -match glob -result {*nfet_01v8_l0p15_ss_125.tsv*}

# design review R5-3: every device at its own V_DS, and nothing off the grid
test sizer-vds-1 {the ss_cold rf pair is read at its own V_DS, under the 0.2 V that the old clamp gave} -body {
    set corner [dict get $nenmix::sizer::corners ss_cold]
    set sized [nenmix::sizing::read [file join $root build mixer.sizing.tcl]]
    set op [nenmix::sizer::operating_point $sized $corner [dict get $data passives ss_cold]]
    set own [expr {[dict get $op switch_source] - [dict get $op tail_vds]}]
    list [expr {abs([dict get $op rf vds] - $own) < 1e-12}] [expr {$own < 0.2}]
} -result {1 1}

test sizer-vds-2 {a device read at 0.05 V stops with an error naming V_DS} -body {
    nenmix::sizer::device [dict get $nenmix::sizer::corners tt] 0.15 48 2.0 0.8e-3 0.05 0.25
} -returnCodes error -match glob -result {*vds 0.05 V is outside the table's*}

test sizer-junction-1 {a finger's junction between the run's levels is interpolated, and one past the last fails} -body {
    set passive [dict get $data passives tt]
    set low [nenmix::sizer::finger $passive 0.15 capbs 0.6]
    set high [nenmix::sizer::finger $passive 0.15 capbs 1.0]
    set middle [nenmix::sizer::finger $passive 0.15 capbs 0.8]
    list [expr {$low > $high}] [expr {abs($middle - ($low + $high) / 2.0) < 1e-20}] \
        [catch {nenmix::sizer::finger $passive 0.15 capbs 1.9} message] [string match "*bias 1.9*outside*" $message]
} -result {1 1 1 1}

# the sized design against second simulations of the top cell; make sizing and make netlist run first
set sized [nenmix::sizing::read [file join $root build mixer.sizing.tcl]]
set netlists [lmap cell {mixer_core ptat_reference mixer} {file join $root build netlist $cell.spice}]

test sizer-second-1 {coupling, margins, tail and supply at tt against an ac and an operating-point run of the top cell} -body {
    nenmix::sizer::forget
    set tt [dict get $nenmix::sizer::corners tt]
    set data [nenmix::sizer::data $sized [file join $scratch sized] [nenmix::spice::cores]]
    set prediction [nenmix::sizer::predict $sized $design tt $tt [dict get $data passives tt] [dict get $data curves tt]]
    set top [dict get [nenmix::top::run $sized $design $netlists [file join $scratch top] tt [nenmix::spice::cores]] tt]
    set margins [dict get $prediction static_margins]
    set output [nenmix::spice::parse [nenmix::spice::slurp [file join $scratch top tt op output.log]]]
    list [compare rf_coupling [dict get $prediction rf_coupling] [dict get $top rf_coupling] 0.02] \
        [compare lo_coupling [dict get $prediction lo_coupling] [dict get $top lo_coupling] 0.02] \
        [compare tail_ma [dict get $prediction tail_ma] [dict get $top itail_ma] 0.05] \
        [compare idd_ma [dict get $prediction idd_ma] [dict get $top idd_ma] 0.05] \
        [compare margin_tail [dict get $margins tail] [nenmix::spice::value $output margin_tail_cross] 0.3] \
        [compare margin_rf [dict get $margins rf] [nenmix::spice::value $output margin_rf_p_cross] 0.3] \
        [compare margin_quad_crossing [dict get $margins quad_crossing] [nenmix::spice::value $output margin_sw_1_cross] 0.3] \
        [compare margin_quad_peak [dict get $margins quad_peak] [nenmix::spice::value $output margin_sw_1_lop_high] 0.3]
} -result {within within within within within within within within}

# the model's output resistance and pole with the LO held high, as the AC run holds it
proc held_high {sized design corner passive amplitude} {
    set op [nenmix::sizer::operating_point $sized $corner $passive]
    set half [expr {$amplitude / 2.0}]
    set common [expr {[dict get $op switch_source] + [dict get $op quad vgs]}]
    set quad [list nenmix::sizer::switch_device $corner [dict get $sized quad length] [dict get $sized quad fingers] \
        [dict get $sized unit_width]]
    set range [nenmix::sizer::node_range $corner [dict get $sized quad length] [dict get $op if_node]]
    lassign [nenmix::gain::node $quad [expr {[dict get $op tail] / 2.0}] [expr {$common + $half}] [expr {$common - $half}] \
        [dict get $op if_node] [dict get $range low] [dict get $range high]] node a b
    set rf [nenmix::sizer::rf_device $corner [dict get $sized rf_pair length] [dict get $sized rf_pair fingers] \
        [dict get $sized unit_width] [expr {[dict get $op tail] / 2.0}] [dict get $op tail_vds] [expr {$node - [dict get $op tail_vds]}]]
    set fraction [expr {([dict get $a gds] - [dict get $b gds]) \
        / ([nenmix::gain::admittance $a] + [nenmix::gain::admittance $b] + [dict get $rf gds])}]
    set rout [expr {1.0 / (1.0 / [dict get $op load] + [nenmix::gain::output $a $b $fraction])}]
    set capacitance [nenmix::sizer::if_capacitance $sized $design $passive [dict get $op if_node] {}]
    list $rout [expr {1e-6 / (2.0 * acos(-1) * $rout * $capacitance)}] $capacitance
}

test sizer-second-2 {the IF pole at tt against an ac run of the top cell from IFP and IFN, which would show the filter counted once} -body {
    nenmix::sizer::forget
    set tt [dict get $nenmix::sizer::corners tt]
    set data [nenmix::sizer::data $sized [file join $scratch pole] [nenmix::spice::cores]]
    set passive [dict get $data passives tt]
    set top [dict get [nenmix::top::run $sized $design $netlists [file join $scratch pole_top] tt [nenmix::spice::cores]] tt]
    lassign [held_high $sized $design $tt $passive [dict get $top lo_gate]] rout pole capacitance

    # the pole with the filter taken once
    set filter [nenmix::sizer::mim $passive [dict get $sized top if_filter]]
    set once [expr {$pole * $capacitance / ($capacitance - $filter)}]
    list [compare if_output_ohm_lo_high $rout [expr {[dict get $top if_ohm] / 2.0}] 0.05] \
        [compare bw_mhz_lo_high $pole [dict get $top bw_mhz] 0.10] \
        [expr {[compare bw_mhz_filter_once $once [dict get $top bw_mhz] 0.10] ne "within"}]
} -result {within within 1}

# the least margins over the node's trajectory, worked by hand
test sizer-least-1 {the rf pair's least margin is at the node's lowest, a switch's where its drain voltage less V_DS,sat is least} -body {
    set states {}
    foreach node {0.40 0.45 0.50} vdsat {0.10 0.12 0.16} {
        lappend states [dict create node $node rf [dict create vdsat 0.07] \
            a [dict create vdsat $vdsat] b [dict create vdsat 0.05]]
    }
    set least [nenmix::sizer::least_margins $states 1.2 0.25]
    lmap key {rf_least quad_least} {format %.3f [dict get $least $key]}
} -result {0.080 0.540}

test sizer-swing-1 {the rf EMF for the IIP3-test swing, worked by hand, and a swing that is no number fails} -body {
    list [format %.5f [nenmix::sim::swing_source 103.3 9.0992]] [format %.5f [nenmix::sim::swing_source 100.0 0.0]] \
        [catch {nenmix::sim::swing_source NaN 9.0}]
} -result {0.03624 0.10000 1}

::tcltest::cleanupTests
