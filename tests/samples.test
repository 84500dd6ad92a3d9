package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test
cd $root

set scratch [file join $root build tests samples]
file delete -force $scratch
file mkdir $scratch
set deck [nenmix::spice::slurp benches/conversion_gain.sp]

# mismatch samples drawn as sign-off draws them

test sample-deck-1 {a seed takes the mismatch section of the corner's process and sets the seed} -body {
    set text [nenmix::sim::deck $deck ss_cold build/joined/mixer.spice {} 13]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.option seed=13$} $text] \
        [regexp -line {parameters_res_high\.spice} $text] [regexp -line {^\.temp -40$} $text]
} -result {1 1 1 1}

test sample-deck-2 {without a seed the deck has no mismatch and no seed} -body {
    set text [nenmix::sim::deck $deck ss_cold build/joined/mixer.spice {}]
    list [regexp -line {^\.param MC_MM_SWITCH=0$} $text] [regexp -line {^\.option seed=} $text]
} -result {1 0}

test sample-deck-3 {a seed of zero is refused} -body {
    nenmix::sim::deck $deck ss_cold build/joined/mixer.spice {} 0
} -returnCodes error -result {a mismatch seed is a whole number of at least 1, not '0'}

test sample-deck-4 {a seed that is not a number is refused} -body {
    nenmix::sim::deck $deck ss_cold build/joined/mixer.spice {} 13x
} -returnCodes error -result {a mismatch seed is a whole number of at least 1, not '13x'}

test sample-deck-5 {every bench that sign-off and the studies run starts its operating point by gmin stepping at a factor of 1.5} -body {
    lmap bench {conversion_gain supply_current headroom gain_split} {
        regexp -line -nocase {^\.option\s+noopiter\s+gminfactor=1\.5\s*$} [nenmix::spice::slurp benches/$bench.sp]
    }
} -result {1 1 1 1}

# the two samples at ss_cold that the default start voided in sign-off, and one whose transient
# starts from a state with both IF outputs at the supply in sign-off's run of the joined netlist
# that leaves out the one-net resistors

set seeds {13 34 5}
set work {}
foreach seed $seeds {
    lappend work {*}[nenmix::sim::prepare conversion_gain ss_cold build/joined/mixer.spice {} \
        [file join $scratch sample_$seed] $seed]
}
set results [nenmix::spice::simulate_many $work 2 "mismatch samples"]

proc sample_gain {seed} {
    set result [dict get $::results [file join $::scratch sample_$seed]]
    if {[dict exists $result error]} {
        error [dict get $result error]
    }
    set gain [nenmix::spice::value [nenmix::spice::parse [dict get $result output]] gain_db]
    puts [format "sample %d at ss_cold: gain %.4f dB" $seed $gain]
    return $gain
}

test sample-gain-13 {sample 13 at ss_cold runs without an ngspice error and gives a gain} -body {
    string is double -strict [sample_gain 13]
} -result 1

test sample-gain-34 {sample 34 at ss_cold runs without an ngspice error and gives a gain} -body {
    string is double -strict [sample_gain 34]
} -result 1

set misses [nenmix::pending::misses [file join $root signoff pending] samples {start_5}]

test sample-start-5 {sample 5 at ss_cold starts its transient in a working state and gains more than 0 dB} -body {
    set gain [sample_gain 5]
    nenmix::pending::settle samples start_5 [expr {$gain > 0.0}] [dict exists $misses start_5] [format "%.2f dB" $gain]
} -match regexp -result {^(pass|listed miss)$}

::tcltest::cleanupTests
