package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test
set start [pwd]
cd $root

set scratch [file join $root build tests drive]
file delete -force $scratch
file mkdir $scratch

# a prediction of two corners with the given lo amplitude at tt
proc predicted {name amplitude {header {corner gain_db lo_amplitude}}} {
    set path [file join $::scratch $name.tsv]
    nenmix::gmid::write $path "# prediction\n[join $header \t]\ntt\t8.7\t$amplitude\nss_cold\t8.2\t0.583\n"
    return $path
}

# the comparison's limit
test drive-limit-over {a prediction 5.1 % over the bench fails, and 5.1 % under fails} -body {
    list [dict get [nenmix::compare::lo_drive [predicted over 0.6306] tt {lo_gate_v 0.6}] pass] \
        [dict get [nenmix::compare::lo_drive [predicted under 0.5694] tt {lo_gate_v 0.6}] pass]
} -result {0 0}

test drive-limit-within {4.9 % over and under pass, and the error is signed as prediction over bench} -body {
    set over [nenmix::compare::lo_drive [predicted within_over 0.6294] tt {lo_gate_v 0.6}]
    set under [nenmix::compare::lo_drive [predicted within_under 0.5706] tt {lo_gate_v 0.6}]
    list [dict get $over pass] [dict get $under pass] [format %+.3f [dict get $over error]] [format %+.3f [dict get $under error]]
} -result {1 1 +0.049 -0.049}

test drive-limit-double {a gate amplitude taken twice, as a peak for a half, fails} -body {
    dict get [nenmix::compare::lo_drive [predicted double 1.2] tt {lo_gate_v 0.6}] pass
} -result 0

# inputs that are missing or garbled
test drive-missing-file {a missing prediction fails} -body {
    nenmix::compare::lo_drive [file join $scratch none.tsv] tt {lo_gate_v 0.6}
} -returnCodes error -match glob -result {prediction *none.tsv is missing}

test drive-missing-column {a prediction without lo_amplitude fails} -body {
    nenmix::compare::lo_drive [predicted no_column 0.6 {corner gain_db lo_coupling}] tt {lo_gate_v 0.6}
} -returnCodes error -match glob -result {prediction *no_column.tsv has no column lo_amplitude}

test drive-missing-corner {a corner that the prediction lacks fails} -body {
    nenmix::compare::lo_drive [predicted corner 0.6] ff_hot {lo_gate_v 0.6}
} -returnCodes error -match glob -result {prediction *corner.tsv has no corner ff_hot}

test drive-garbled-prediction {a prediction that is no number fails} -body {
    nenmix::compare::lo_drive [predicted garbled 0.6O] tt {lo_gate_v 0.6}
} -returnCodes error -match glob -result {prediction *garbled.tsv at tt: *not a number*}

test drive-missing-figure {a bench that printed no lo_gate_v fails} -body {
    nenmix::compare::lo_drive [predicted figure 0.6] tt {gain_db 9.5}
} -returnCodes error -result {no line lo_gate_v in the output}

test drive-zero-figure {a bench that read no lo at the gates fails} -body {
    nenmix::compare::lo_drive [predicted zero 0.6] tt {lo_gate_v 0}
} -returnCodes error -result {the bench's lo_gate_v is 0.0 V}

# The sizer's amplitude against the gain bench at tt, each prediction against the netlist that it
# models: the plain one against the schematic, the annotated one against the joined top cell.
set runs [dict create schematic {build/netlist/mixer.spice build/mixer.prediction.schematic.tsv} \
    joined {build/joined/mixer.spice build/mixer.prediction.tsv}]
set work {}
dict for {name run} $runs {
    lappend work {*}[nenmix::sim::prepare conversion_gain tt [lindex $run 0] {} [file join $scratch $name]]
}
set outputs [nenmix::spice::simulate_many $work 2 "lo drive benches"]

proc drive {name} {
    set output [dict get $::outputs [file join $::scratch $name]]
    if {[dict exists $output error]} {
        error [dict get $output error]
    }
    set result [nenmix::compare::lo_drive [lindex [dict get $::runs $name] 1] tt [nenmix::spice::parse [dict get $output output]]]
    puts [format "compare lo_gate_v %-10s prediction %.4f V, bench %.4f V, %+.2f %% (limit 5 %%)" $name \
        [dict get $result predicted] [dict get $result measured] [expr {100 * [dict get $result error]}]]
    dict get $result pass
}

test drive-bench-schematic {the sizer's lo amplitude at tt lies within 5 % of the gain bench's on the schematic} -body {
    drive schematic
} -result 1

test drive-bench-joined {the annotated lo amplitude at tt lies within 5 % of the gain bench's on the joined top cell} -body {
    drive joined
} -result 1

cd $start
::tcltest::cleanupTests
