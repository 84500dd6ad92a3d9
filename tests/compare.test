package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test
set start [pwd]
cd $root

set cases [file join $root tests cases compare]
set scratch [file join $root build tests compare]
file delete -force $scratch
file mkdir $scratch
set predictions [file join $cases predictions]
set values [file join $predictions values.csv]
set runs [file join $predictions runs]

proc agreement {name {limit 0.2}} {
    nenmix::compare::agreement [file join $::cases $name] $limit
}

proc worst {name} {
    lassign [dict get [agreement $name] worst] where difference
    list $where [format %.4f $difference]
}

# a sign-off folder in the scratch area with the case's runs and the prediction case's values
proc signoff {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder spec]
    file copy [file join $::cases $name] [file join $folder spec conversion_gain]
    file copy $::values [file join $folder spec values.csv]
    return $folder
}

# limit
test compare-limit-1 {a difference of 0.199 dB passes} -body {
    list [dict get [agreement inside_limit] problems] [worst inside_limit]
} -result {{} {tt 0.1990}}

test compare-limit-2 {a difference of 0.201 dB fails, whichever value is the larger} -body {
    dict get [agreement past_limit] problems
} -result {{tt: gain_db_check 7.7990 is 0.2010 dB from gain_db 8.0000, more than 0.2 dB}}

test compare-limit-3 {-limit sets the bar} -body {
    dict get [agreement past_limit 0.25] problems
} -result {}

# worst pick
test compare-worst-1 {the worst difference is found in the first folder} -body {
    worst worst_first
} -result {tt 0.1500}

test compare-worst-2 {the worst difference is found in the last folder} -body {
    worst worst_last
} -result {ss_cold 0.1500}

# runs that can't be compared
test compare-broken-1 {a run with a gain and no post.log fails} -body {
    dict get [agreement missing_post] problems
} -result {{ss_cold: no post.log}}

test compare-broken-2 {a garbled gain_db_check fails} -body {
    dict get [agreement garbled] problems
} -result {{tt: post.log: gain_db_check is not a number: '8.5S77'}}

test compare-broken-3 {a NaN in either log fails} -body {
    dict get [agreement nan] problems
} -result {{tt: run.log: gain_db is NaN} {ss_cold: post.log: gain_db_check is NaN}}

test compare-broken-4 {a bench folder without run folders fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    dict get [nenmix::compare::agreement $folder 0.2] problems
} -match glob -result {{no run folders in */empty}}

test compare-broken-5 {a missing bench folder fails} -body {
    dict get [nenmix::compare::agreement [file join $scratch none] 0.2] problems
} -match glob -result {{no run folders in */none}}

# voided runs
test compare-void-1 {runs that sign-off voided, with or without a gain, are listed and fail nothing} -body {
    set result [agreement voided]
    list [dict get $result problems] [dict map {name pair} [dict get $result rows] {dict get $pair status}]
} -result {{} {tt checked ss_cold_sample_3 void ss_cold_sample_15 void}}

test compare-void-2 {the table lists a voided sample with its reason and counts it} -body {
    set text [nenmix::compare::agreement_table [agreement voided] 0.2]
    list [regexp -line {^ss_cold_sample_15 .* no value \(ngspice: Error: 4.82953e\+156, 2 out of range for \^\)$} $text] \
        [regexp -line {^ss_cold_sample_3 .* no value \(ngspice: doAnalyses: TRAN: } $text] \
        [regexp -line {^3 run folders: 1 checked, 2 with no value, 0 that can't be read$} $text]
} -result {1 1 1}

# real output of sign-off
test compare-real-1 {a pair from sign-off at tt agrees} -body {
    set result [agreement real]
    list [dict get $result problems] [dict get $result rows tt gain] [dict get $result rows tt check] \
        [format %.5f [dict get $result rows tt difference]]
} -result {{} 8.5576636025 8.5577 0.00004}

# prediction against sign-off and the schematic
proc joined {case {csv ""}} {
    if {$csv eq ""} {
        set csv $::values
    }
    nenmix::compare::comparison joined [list nenmix::compare::prediction [file join $::predictions $case]] \
        [list nenmix::compare::signoff_figures $csv]
}

proc schematic {case {folder ""}} {
    if {$folder eq ""} {
        set folder $::runs
    }
    nenmix::compare::comparison schematic [list nenmix::compare::prediction [file join $::predictions $case]] \
        [list nenmix::compare::schematic_figures $folder]
}

# each row as figure:corner:verdict:error
proc verdicts {result} {
    set found {}
    dict for {figure corners} [dict get $result rows] {
        dict for {corner row} $corners {
            if {[dict get $row status] eq "problem"} {
                lappend found $figure:$corner:problem
            } else {
                lappend found [format %s:%s:%s:%+.3f $figure $corner [dict get $row status] [dict get $row error]]
            }
        }
    }
    return $found
}

proc misses {args} {
    lindex [nenmix::compare::keys $args] 1
}

proc pending {name text} {
    set path [file join $::scratch $name]
    nenmix::gmid::write $path $text
    return $path
}

# a copy of the runs on the schematic in the scratch area
proc runs_copy {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::runs $folder
    return $folder
}

# tolerance
test compare-tolerance-1 {errors of 0.49 dB and 1.9 % pass in both signs} -body {
    set result [joined inside.tsv]
    list [dict get $result problems] [verdicts $result]
} -result {{} {gain_db:tt:pass:+0.490 gain_db:ss_cold:pass:-0.490 gain_db:ss_hot:pass:+0.000 gain_db:ff_cold:pass:+0.000 gain_db:ff_hot:pass:+0.000 idd_ma:tt:pass:+1.900 idd_ma:ss_cold:pass:-1.900 idd_ma:ss_hot:pass:+0.000 idd_ma:ff_cold:pass:+0.000 idd_ma:ff_hot:pass:+0.000}}

test compare-tolerance-2 {errors of 0.51 dB and 2.1 % are misses in both signs} -body {
    set result [joined past.tsv]
    list [dict get $result problems] [misses $result]
} -result {{} {prediction:joined:gain_db:tt {+0.51 dB (9.01 predicted, 8.50 sign-off)} prediction:joined:gain_db:ss_cold {-0.51 dB (7.39 predicted, 7.90 sign-off)} prediction:joined:idd_ma:ss_hot {+2.10 % (1.940 predicted, 1.900 sign-off)} prediction:joined:idd_ma:ff_cold {-2.10 % (1.566 predicted, 1.600 sign-off)}}}

test compare-tolerance-3 {the table marks each miss} -body {
    set text [nenmix::compare::comparison_table [joined past.tsv]]
    list [regexp -line {^gain_db +tt +9.010 +8.500 +\+0.51 dB  MISS$} $text] \
        [regexp -line {^idd_ma +ff_cold +1.5664 +1.6000 +-2.10 %  MISS$} $text] \
        [regexp -line {^gain_db +ss_hot +8.800 +8.800 +\+0.00 dB  pass$} $text]
} -result {1 1 1}

# worst error
test compare-error-worst-1 {the worst error is found at the first corner} -body {
    set result [joined worst_first.tsv]
    lmap figure {gain_db idd_ma} {
        lassign [nenmix::compare::worst $result $figure] corner error
        format "%s %+.3f" $corner $error
    }
} -result {{tt +0.300} {tt -1.500}}

test compare-error-worst-2 {the worst error is found at the last corner, by size and not sign} -body {
    set result [joined worst_last.tsv]
    set text [nenmix::compare::comparison_table $result]
    list [regexp -line {^worst gain_db error -0.30 dB at ff_hot$} $text] [regexp -line {^worst idd_ma error \+1.50 % at ff_hot$} $text]
} -result {1 1}

# inputs that can't be compared
test compare-input-1 {a missing prediction leaves its comparison unjudged and fails} -body {
    set result [nenmix::compare::comparison joined [list nenmix::compare::prediction [file join $scratch none.tsv]] \
        [list nenmix::compare::signoff_figures $values]]
    list [dict get $result problems] [dict get $result rows gain_db tt reason]
} -match glob -result {{{joined: prediction */none.tsv is missing}} {prediction: not read}}

test compare-input-2 {missing sign-off values fail} -body {
    dict get [joined inside.tsv [file join $scratch none.csv]] problems
} -match glob -result {{joined: sign-off values */none.csv are missing}}

test compare-input-3 {a prediction line with a space for a tab fails} -body {
    dict get [joined garbled.tsv] problems
} -match glob -result {{joined: prediction */garbled.tsv line 5 has 6 fields and the header 7}}

test compare-input-4 {a NaN in the prediction fails at its corner alone} -body {
    set result [joined nan.tsv]
    list [dict get $result problems] [lsearch -all -inline [verdicts $result] *problem]
} -result {{{joined gain_db ss_hot: prediction: gain_db is NaN}} gain_db:ss_hot:problem}

test compare-input-5 {a corner missing from the prediction fails for each figure} -body {
    dict get [joined missing_corner.tsv] problems
} -result {{joined gain_db ff_cold: prediction: no value at this corner} {joined idd_ma ff_cold: prediction: no value at this corner}}

test compare-input-6 {a corner that sign-off voided fails} -body {
    set csv [pending voided.csv [string map [list "conversion_gain,ss_cold,7.9000000000,dB,layout\n" ""] \
        [nenmix::spice::slurp $values]]]
    dict get [joined inside.tsv $csv] problems
} -result {{joined gain_db ss_cold: sign-off: no value at this corner}}

test compare-input-7 {a garbled line of sign-off's values fails} -body {
    set csv [pending garbled.csv [string map [list "supply_current,ss_hot,1.9000000000,mA,layout" "supply_current,ss_hot,1.9000000000"] \
        [nenmix::spice::slurp $values]]]
    dict get [joined inside.tsv $csv] problems
} -match glob -result {{joined: sign-off values */garbled.csv line 10 has 3 fields and the header 5}}

test compare-input-8 {a missing output.log fails} -body {
    set folder [runs_copy no_log]
    file delete [file join $folder supply_current_ff_hot output.log]
    dict get [schematic schematic.tsv $folder] problems
} -match glob -result {{schematic idd_ma ff_hot: schematic: no output.log in */no_log/supply_current_ff_hot}}

test compare-input-9 {a run that ngspice failed has no value, even where it printed one} -body {
    set folder [runs_copy failed]
    set log [file join $folder conversion_gain_ss_cold output.log]
    nenmix::gmid::write $log "Error: no such vector v(ifp)\n[nenmix::spice::slurp $log]"
    dict get [schematic schematic.tsv $folder] problems
} -match glob -result {{schematic gain_db ss_cold: schematic: ngspice: Error: no such vector v(ifp) in */failed/conversion_gain_ss_cold}}

test compare-input-10 {a run without its figure fails} -body {
    set folder [runs_copy no_figure]
    nenmix::gmid::write [file join $folder supply_current_tt output.log] "idd_ma = nan\n"
    dict get [schematic schematic.tsv $folder] problems
} -match glob -result {{schematic idd_ma tt: schematic: */no_figure/supply_current_tt/output.log: idd_ma is NaN}}

test compare-input-11 {a missing folder of runs fails} -body {
    dict get [schematic schematic.tsv [file join $scratch none]] problems
} -match glob -result {{schematic: no folder */none of runs on the schematic}}

test compare-input-12 {a prediction without idd_ma is refused} -body {
    set path [pending no_idd.tsv "# prediction\ncorner\tgain_db\ntt\t10.98\n"]
    nenmix::compare::prediction $path
} -returnCodes error -match glob -result {prediction */no_idd.tsv has no column idd_ma}

test compare-schematic-1 {the prediction without annotation against the runs on the schematic} -body {
    set result [schematic schematic_miss.tsv]
    list [dict get $result problems] [misses $result] [lsearch -all -inline [verdicts $result] idd_ma:*]
} -result {{} {prediction:schematic:gain_db:ss_cold {+0.60 dB (9.40 predicted, 8.80 schematic)}} {idd_ma:tt:pass:+1.000 idd_ma:ss_cold:pass:+1.000 idd_ma:ss_hot:pass:+1.000 idd_ma:ff_cold:pass:+1.000 idd_ma:ff_hot:pass:+1.000}}

# the pending list
proc predictions {joined schematic pending} {
    nenmix::compare::predictions $::values [file join $::predictions $joined] [file join $::predictions $schematic] \
        $::runs $pending {joined schematic}
}

set listed_joined {prediction:joined:gain_db:tt       +0.51 dB (9.01 predicted, 8.50 sign-off)
prediction:joined:gain_db:ss_cold  -0.51 dB (7.39 predicted, 7.90 sign-off)
prediction:joined:idd_ma:ss_hot    +2.10 % (1.940 predicted, 1.900 sign-off)
prediction:joined:idd_ma:ff_cold   -2.10 % (1.566 predicted, 1.600 sign-off)
}

test compare-pending-1 {a miss with no row in the pending list fails} -body {
    set path [pending none [string map {prediction:joined:idd_ma:ss_hot miss:tables:id_w_between_vds} $listed_joined]]
    lindex [predictions past.tsv schematic.tsv $path] 1
} -match glob -result {{prediction:joined:idd_ma:ss_hot +2.10 % (1.940 predicted, 1.900 sign-off), and */none has no row for it}}

test compare-pending-2 {misses that are all listed pass, and the report says so} -body {
    lassign [predictions past.tsv schematic.tsv [pending all $listed_joined]] report problems
    list $problems [regexp -line {^listed +prediction:joined:gain_db:ss_cold  -0.51 dB \(7.39 predicted, 7.90 sign-off\)$} $report]
} -result {{} 1}

test compare-pending-3 {a listed row whose figure passes fails} -body {
    set path [pending stale "unbuilt:study:prediction  IIP3\nprediction:joined:gain_db:tt  +0.51 dB\n"]
    lindex [predictions inside.tsv schematic.tsv $path] 1
} -match glob -result {{prediction:joined:gain_db:tt passes, so its row must be removed from */stale}}

test compare-pending-4 {a listed row that names no figure and corner fails} -body {
    set path [pending unknown "prediction:joined:gain_db:nokit  +0.51 dB\n"]
    lindex [predictions inside.tsv schematic.tsv $path] 1
} -match glob -result {{*/unknown: prediction:joined:gain_db:nokit names no comparison, figure and corner of compare}}

test compare-pending-5 {a listed row of a corner without a value fails by that value alone} -body {
    set path [pending nan "prediction:joined:gain_db:ss_hot  +0.51 dB\n"]
    lindex [predictions nan.tsv schematic.tsv $path] 1
} -result {{joined gain_db ss_hot: prediction: gain_db is NaN}}

test compare-pending-6 {a missing pending list fails} -body {
    lindex [predictions inside.tsv schematic.tsv [file join $scratch absent]] 1
} -match glob -result {{pending list */absent is missing}}

test compare-pending-7 {both comparisons together, their misses listed} -body {
    set path [pending both "$listed_joined\nprediction:schematic:gain_db:ss_cold  +0.60 dB (9.40 predicted, 8.80 schematic)\n"]
    lassign [predictions past.tsv schematic_miss.tsv $path] report problems
    list $problems [llength [regexp -all -line -inline {^listed  } $report]] \
        [regexp {joined: .*MISS.*schematic: .*MISS.*misses of the prediction} $report]
} -result {{} 5 1}

test compare-pending-8 {both comparisons together, one miss of each unlisted} -body {
    set path [pending one [lindex [split $listed_joined \n] 0]]
    lassign [predictions past.tsv schematic_miss.tsv $path] report problems
    list [llength $problems] [lsearch -all -inline $problems prediction:schematic:*] \
        [llength [regexp -all -line -inline {^NOT LISTED  } $report]]
} -match glob -result {4 {{prediction:schematic:gain_db:ss_cold +0.60 dB (9.40 predicted, 8.80 schematic), and */one has no row for it}} 4}

# the command
proc command {folder args} {
    set defaults [list -prediction [file join $::predictions inside.tsv] -schematic [file join $::predictions schematic.tsv] \
        -runs $::runs -pending [pending no_rows ""] -comparisons {joined schematic}]
    nenmix::command::compare -signoff $folder {*}[dict merge $defaults $args]
}

test compare-command-1 {a passing sign-off folder gets every table in compare.txt} -body {
    set folder [signoff real]
    command $folder
    set text [nenmix::spice::slurp [file join $folder compare.txt]]
    list [regexp -line {^tt +8.5577 +8.5577 +0.00004  pass$} $text] \
        [regexp -line {^worst difference 0.00004 dB at tt$} $text] \
        [regexp -line {^idd_ma +tt +1.7323 +1.7000 +\+1.90 %  pass$} $text] \
        [regexp -line {^gain_db +ff_hot +10.000 +9.800 +\+0.20 dB  pass$} $text] \
        [regexp -line {^the prediction misses nowhere$} $text]
} -output {*} -match glob -result {1 1 1 1 1}

test compare-command-2 {a failing agreement is an error after the report} -body {
    set folder [signoff past_limit]
    list [catch {command $folder} message] $message \
        [string match "*tt: gain_db_check 7.7990 is 0.2010 dB*joined: *schematic: *" \
            [nenmix::spice::slurp [file join $folder compare.txt]]]
} -output {*} -match glob -result {1 {1 problem in */past_limit/compare.txt} 1}

test compare-command-3 {a missing prediction is an error after the report} -body {
    set folder [signoff real]
    list [catch {command $folder -schematic [file join $scratch none.tsv]} message] $message \
        [regexp -line {^schematic: prediction .*/none.tsv is missing$} [nenmix::spice::slurp [file join $folder compare.txt]]]
} -output {*} -match glob -result {1 {1 problem in */real/compare.txt} 1}

test compare-command-4 {a limit that is not a number is refused} -body {
    command [signoff real] -limit 0.2dB
} -returnCodes error -result {-limit must be a difference in dB, not '0.2dB'}

test compare-command-5 {an unlisted miss is an error} -body {
    set folder [signoff real]
    list [catch {command $folder -prediction [file join $predictions past.tsv]} message] $message
} -output {*} -match glob -result {1 {4 problems in */real/compare.txt}}

# runs on the schematic at every corner, with ngspice stood in for
proc fake_runs {failing} {
    rename nenmix::spice::simulate_many ::real_simulate_many
    proc nenmix::spice::simulate_many {work jobs label} [string map [list @failing@ $failing] {
        set ::simulated [list $jobs $label]
        set results {}
        foreach {folder deck} $work {
            lappend ::simulated [file tail $folder]
            if {[string match *@failing@ $folder]} {
                dict set results $folder [dict create error "ngspice failed in $folder: Error: no such vector"]
            } else {
                dict set results $folder [dict create output "gain_db = 9.5\n" cpu 1.0]
            }
        }
        return $results
    }]
}

proc real_runs {} {
    rename nenmix::spice::simulate_many {}
    rename ::real_simulate_many nenmix::spice::simulate_many
}

set netlist [pending mixer.spice ".subckt mixer vdd vss\n.ends\n"]

test sim-all-1 {-corner all runs the five sign-off corners in their order, jobs at once} -setup {
    fake_runs none
} -body {
    nenmix::command::sim -corner all -jobs 3 -netlist $netlist -o [file join $scratch sim]
    set simulated
} -cleanup {
    real_runs
} -output {*conversion_gain at ff_hot on *} -match glob \
    -result {3 {sim conversion_gain} conversion_gain_tt conversion_gain_ss_cold conversion_gain_ss_hot conversion_gain_ff_cold conversion_gain_ff_hot}

test sim-all-2 {a failed corner is an error after the others print} -setup {
    fake_runs ss_hot
} -body {
    list [catch {nenmix::command::sim -corner all -jobs 2 -netlist $netlist -o [file join $scratch sim]} message] $message
} -cleanup {
    real_runs
} -output {*conversion_gain at ff_hot on *} -match glob \
    -result {1 {conversion_gain at ss_hot: ngspice failed in */conversion_gain_ss_hot: Error: no such vector}}

test sim-all-3 {one corner keeps its own output and error} -setup {
    fake_runs tt
} -body {
    list [catch {nenmix::command::sim -corner tt -netlist $netlist -o [file join $scratch sim]} message] $message
} -cleanup {
    real_runs
} -match glob -result {1 {ngspice failed in */conversion_gain_tt: Error: no such vector}}

test sim-jobs {-jobs must be a whole number} -body {
    nenmix::command::sim -corner all -jobs 0 -netlist $netlist -o [file join $scratch sim]
} -returnCodes error -result {-jobs must be a whole number of at least 1, not '0'}

cd $start
# headroom: the least V_DS - V_DS,sat against the headroom bench, 15 mV either way
set headroom_cases [file join $cases headroom]
set margin_columns {rf_margin_mv quad_margin_mv quad_swing_margin_mv}

proc headroom {name file {runs runs} {corners {}}} {
    if {![llength $corners]} {
        set corners [expr {$name eq "headroom" ? [nenmix::sim::headroom_corners] : $nenmix::sim::crossing}]
    }
    set folder [file join $::headroom_cases $runs]
    set names {rf_margin_mv rf_margin_mv quad_margin_mv quad_margin_mv}
    switch $name {
        headroom_joined {set folder [file join $folder joined]}
        headroom_swing {
            set folder [file join $folder swing]
            set names {rf_margin_mv rf_margin_mv quad_swing_margin_mv quad_margin_mv}
        }
    }
    nenmix::compare::comparison $name [list nenmix::compare::prediction [file join $::headroom_cases $file] $::margin_columns] \
        [list nenmix::compare::headroom_figures $folder $corners $names]
}

test compare-headroom-1 {errors of 14.9 mV pass in both signs, at the seven corners} -body {
    set result [headroom headroom schematic_inside.tsv]
    list [dict get $result problems] [lsearch -all -inline [verdicts $result] *14.9*] [llength [verdicts $result]]
} -result {{} {rf_margin_mv:tt:pass:+14.900 rf_margin_mv:ss_cold:pass:-14.900 quad_margin_mv:ff_hot:pass:+14.900} 14}

test compare-headroom-2 {errors of 15.1 mV are misses in both signs} -body {
    misses [headroom headroom schematic_past.tsv]
} -result {prediction:headroom:rf_margin_mv:tt {+15.10 mV (135.1 predicted, 120.0 headroom)} prediction:headroom:quad_margin_mv:ss_hot_low {-15.10 mV (124.9 predicted, 140.0 headroom)}}

test compare-headroom-3 {the worst error is found first and last in the list} -body {
    list [nenmix::compare::worst [headroom headroom schematic_worst_first.tsv] rf_margin_mv] \
        [nenmix::compare::worst [headroom headroom schematic_worst_last.tsv] rf_margin_mv]
} -result {{tt 14.0} {ss_hot_low 14.0}}

test compare-headroom-4 {the joined run and the swing run at the crossing, one inside and one past} -body {
    list [verdicts [headroom headroom_joined joined_inside.tsv]] [verdicts [headroom headroom_swing schematic_inside.tsv]] \
        [misses [headroom headroom_swing schematic_past.tsv]]
} -result {{rf_margin_mv:ss_hot_low:pass:+0.000 quad_margin_mv:ss_hot_low:pass:+0.000} {rf_margin_mv:ss_hot_low:miss:+24.000 quad_swing_margin_mv:ss_hot_low:pass:+14.900} {prediction:headroom_swing:rf_margin_mv:ss_hot_low {+24.00 mV (80.0 predicted, 56.0 headroom)} prediction:headroom_swing:quad_swing_margin_mv:ss_hot_low {-15.10 mV (81.9 predicted, 97.0 headroom)}}}

test compare-headroom-5 {a corner with no run and a run that ngspice failed have no value} -body {
    set result [headroom headroom schematic_inside.tsv runs_error {tt ss_cold}]
    list [lindex [verdicts $result] 0] [string match "*ngspice: Error: no such vector*" [lindex [dict get $result problems] 0]] \
        [string match "*no output.log*" [lindex [dict get $result problems] 1]]
} -result {rf_margin_mv:tt:problem 1 1}

test compare-headroom-6 {a prediction without the margin columns is not read} -body {
    set result [nenmix::compare::comparison headroom \
        [list nenmix::compare::prediction [file join $predictions inside.tsv] $margin_columns] \
        [list nenmix::compare::headroom_figures [file join $headroom_cases runs] [nenmix::sim::headroom_corners]]]
    dict get $result problems
} -match glob -result {{headroom: prediction */inside.tsv has no column rf_margin_mv}}

test compare-headroom-7 {the headroom corners are the sizer's, and a crossing that is none of them fails} -body {
    set kept $nenmix::sim::crossing
    set nenmix::sim::crossing nokit
    set failed [catch {nenmix::sim::headroom_corners} message]
    set nenmix::sim::crossing $kept
    list [expr {[nenmix::sim::headroom_corners] eq [dict keys $nenmix::sizer::corners]}] $failed $message
} -result {1 1 {the crossing nokit is no corner of the sizer}}

# the headroom rule at the crossing against the pending list's corner row
proc crossing {file text} {
    nenmix::compare::crossing_rule [file join $::headroom_cases $file] [pending crossing $text] 50
}

test compare-crossing-1 {a margin just under the rule needs its corner row, and passes with it} -body {
    list [lindex [crossing joined_under.tsv ""] 1] \
        [lindex [crossing joined_under.tsv "corner:ss_hot_low:margin_mv  49.9 mV\n"] 1]
} -match glob -result {{{corner:ss_hot_low:margin_mv: 49.9 mV under 50 mV, and */crossing has no row for it}} {}}

test compare-crossing-2 {a margin just over the rule passes without the row and fails with it} -body {
    list [lindex [crossing joined_over.tsv ""] 1] \
        [lindex [crossing joined_over.tsv "corner:ss_hot_low:margin_mv  50.1 mV\n"] 1]
} -match glob -result {{} {{corner:ss_hot_low:margin_mv holds (50.1 mV), so its row must be removed from */crossing}}}

test compare-crossing-3 {a missing prediction fails the rule} -body {
    lindex [crossing absent.tsv ""] 1
} -match glob -result {{crossing: prediction */absent.tsv is missing}}

::tcltest::cleanupTests
