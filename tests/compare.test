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
set prediction [file join $cases prediction prediction.tsv]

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
    file copy [file join $::cases prediction values.csv] [file join $folder spec values.csv]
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

# prediction
test compare-prediction-1 {each sign-off corner meets the sizer's figure at the same corner} -body {
    nenmix::compare::against [nenmix::compare::values [file join $cases prediction values.csv]] \
        [nenmix::compare::prediction $prediction]
} -result {{conversion_gain tt dB 10.98 8.5577 {+2.42 dB}} {conversion_gain ss_cold dB 10.54 7.9314 {+2.61 dB}} {conversion_gain ss_hot dB - 8.7715 {not in the prediction}} {supply_current tt mA 1.741 1.7013 {+2.3 %}} {supply_current ss_cold mA 1.214 1.1553 {+5.1 %}}}

test compare-prediction-2 {a prediction without idd_ma is refused} -body {
    set path [file join $scratch no_idd.tsv]
    nenmix::gmid::write $path "# prediction\ncorner\tgain_db\ntt\t10.98\n"
    nenmix::compare::prediction $path
} -returnCodes error -match glob -result {prediction */no_idd.tsv has no column idd_ma}

# the command
test compare-command-1 {a passing sign-off folder gets both tables in compare.txt} -body {
    set folder [signoff real]
    nenmix::command::compare -signoff $folder -prediction $prediction
    set text [nenmix::spice::slurp [file join $folder compare.txt]]
    list [regexp -line {^tt +8.5577 +8.5577 +0.00004  pass$} $text] \
        [regexp -line {^worst difference 0.00004 dB at tt$} $text] \
        [regexp -line {^supply_current +ss_cold +mA +1.214 +1.1553  \+5.1 %$} $text]
} -output {*} -match glob -result {1 1 1}

test compare-command-2 {a failing sign-off folder is an error after the report} -body {
    set folder [signoff past_limit]
    list [catch {nenmix::command::compare -signoff $folder -prediction $prediction} message] $message \
        [string match "*tt: gain_db_check 7.7990 is 0.2010 dB*not judged*" \
            [nenmix::spice::slurp [file join $folder compare.txt]]]
} -output {*} -match glob -result {1 {1 problem in */past_limit/compare.txt} 1}

test compare-command-3 {a missing prediction is an error} -body {
    nenmix::command::compare -signoff [signoff real] -prediction [file join $scratch none.tsv]
} -returnCodes error -match glob -result {prediction */none.tsv is missing}

test compare-command-4 {a limit that is not a number is refused} -body {
    nenmix::command::compare -signoff [signoff real] -prediction $prediction -limit 0.2dB
} -returnCodes error -result {-limit must be a difference in dB, not '0.2dB'}

cd $start
::tcltest::cleanupTests
