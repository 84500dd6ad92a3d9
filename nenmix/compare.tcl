namespace eval nenmix::compare {
    variable bench conversion_gain

    # each figure's sign-off row, its bench, and how far the prediction may stray
    variable figures {
        gain_db {row conversion_gain bench conversion_gain limit 0.5 unit dB}
        idd_ma {row supply_current bench supply_current limit 2 unit %}
        rf_margin_mv {bench headroom limit 15 unit mV}
        quad_margin_mv {bench headroom limit 15 unit mV}
        quad_swing_margin_mv {bench headroom limit 15 unit mV}
    }
    variable comparisons {
        joined {bench sign-off about "the prediction with the back-annotated parasitics against sign-off on the joined top cell"
            figures {gain_db idd_ma}}
        schematic {bench schematic about "the prediction without annotation against the benches alone on the schematic"
            figures {gain_db idd_ma}}
        headroom {bench headroom about "the least V_DS - V_DS,sat of the rf pair and the quad with the LO alone, the prediction without annotation against the headroom bench on the schematic"
            figures {rf_margin_mv quad_margin_mv} corners sizer}
        headroom_joined {bench headroom about "the same at the slow-hot crossing with low passives, the prediction with the annotation against the bench on the joined top cell"
            figures {rf_margin_mv quad_margin_mv} corners crossing}
        headroom_swing {bench headroom about "the same with one rf tone whose IF peak is the swing that the sizer takes for the IIP3 test, on the schematic"
            figures {rf_margin_mv quad_swing_margin_mv} corners crossing}
    }
}

# run folders with the corners first, in the operating-point cases' order, then the samples
proc nenmix::compare::folders {folder} {
    set corners [dict keys $nenmix::optest::cases]
    set ranked [lmap path [lsort -dictionary [glob -nocomplain -types d -directory $folder *]] {
        set index [lsearch -exact $corners [file tail $path]]
        list [expr {$index < 0 ? [llength $corners] : $index}] [file tail $path]
    }]
    lmap pair [lsort -integer -index 0 $ranked] {lindex $pair 1}
}

# a value of one log, with the log named in the error
proc nenmix::compare::number {path name} {
    if {![file exists $path]} {
        error "no [file tail $path]"
    }
    if {[catch {nenmix::spice::value [nenmix::spice::parse [nenmix::spice::slurp $path]] $name} value]} {
        error "[file tail $path]: $value"
    }
    return $value
}

# gain_db of one run against the checker's gain_db_check. Sign-off runs no checker after an ngspice
# error even where the run printed a gain, so such a run has no value rather than a missing post.log.
proc nenmix::compare::pair {folder} {
    set log [file join $folder run.log]
    set post [file join $folder post.log]
    if {![file exists $log]} {
        return [dict create status problem reason "no run.log"]
    }
    set text [nenmix::spice::slurp $log]
    set failures [nenmix::spice::failures $text]
    if {![dict exists [nenmix::spice::parse $text] gain_db] || ([llength $failures] && ![file exists $post])} {
        set reason [expr {[llength $failures] ? "ngspice: [lindex $failures 0]" : "no gain_db in run.log"}]
        return [dict create status void reason $reason]
    }

    set result [dict create status problem]
    if {[catch {
        dict set result gain [number $log gain_db]
        dict set result check [number $post gain_db_check]
    } message]} {
        return [dict set result reason $message]
    }
    dict set result status checked
    dict set result difference [expr {abs([dict get $result check] - [dict get $result gain])}]
}

# every run folder of the bench, the worst difference and what fails the gate
proc nenmix::compare::agreement {folder limit} {
    set rows {}
    set worst {}
    set problems {}
    set names [folders $folder]
    if {![llength $names]} {
        lappend problems "no run folders in $folder"
    }
    foreach name $names {
        set pair [pair [file join $folder $name]]
        dict set rows $name $pair
        switch [dict get $pair status] {
            problem {
                lappend problems "$name: [dict get $pair reason]"
            }
            checked {
                set difference [dict get $pair difference]
                if {$worst eq "" || $difference > [lindex $worst 1]} {
                    set worst [list $name $difference]
                }
                if {$difference > $limit} {
                    lappend problems [format "%s: gain_db_check %.4f is %.4f dB from gain_db %.4f, more than %g dB" \
                        $name [dict get $pair check] $difference [dict get $pair gain] $limit]
                }
            }
        }
    }
    dict create rows $rows worst $worst problems $problems
}

proc nenmix::compare::agreement_table {agreement limit} {
    variable bench
    set rows [dict get $agreement rows]
    set shown [dict filter $rows script {name pair} {
        expr {![string match *_sample_* $name] || [dict get $pair status] ne "checked"}
    }]
    set width [tcl::mathfunc::max 5 {*}[lmap name [dict keys $shown] {string length $name}]]
    set lines [list "$bench: ngspice's gain_db against the checker's gain_db_check, at most $limit dB apart" ""]
    lappend lines [format "%-*s %9s %14s %11s  %s" $width where gain_db gain_db_check difference verdict]
    dict for {name pair} $shown {
        set gain [expr {[dict exists $pair gain] ? [format %.4f [dict get $pair gain]] : "-"}]
        set check [expr {[dict exists $pair check] ? [format %.4f [dict get $pair check]] : "-"}]
        set difference -
        switch [dict get $pair status] {
            checked {
                set difference [format %.5f [dict get $pair difference]]
                set verdict [expr {[dict get $pair difference] > $limit ? "FAIL" : "pass"}]
            }
            void {
                set verdict "no value ([dict get $pair reason])"
            }
            problem {
                set verdict "ERROR ([dict get $pair reason])"
            }
        }
        lappend lines [format "%-*s %9s %14s %11s  %s" $width $name $gain $check $difference $verdict]
    }

    set count [lmap status {checked void problem} {
        llength [lsearch -all -exact [lmap pair [dict values $rows] {dict get $pair status}] $status]
    }]
    lappend lines "" [format "%d run folders: %d checked, %d with no value, %d that can't be read" \
        [dict size $rows] {*}$count]
    if {[llength [dict get $agreement worst]]} {
        lassign [dict get $agreement worst] name difference
        lappend lines [format "worst difference %.5f dB at %s" $difference $name]
    }
    join $lines \n
}

# a figure as {value NUMBER}, or as {reason TEXT} where it can't be read
proc nenmix::compare::entry {values name} {
    if {[catch {nenmix::spice::value $values $name} value]} {
        return [dict create reason $value]
    }
    dict create value $value
}

# the sizer's figures by corner, those of the columns given or the gain and the supply current;
# a line whose fields don't match the header is refused
proc nenmix::compare::prediction {path {columns {gain_db idd_ma}}} {
    if {![file readable $path]} {
        error "prediction $path is missing"
    }
    set lines {}
    set number 0
    foreach line [split [nenmix::spice::slurp $path] \n] {
        incr number
        if {![regexp {^#|^\s*$} $line]} {
            lappend lines $number $line
        }
    }
    set header [split [lindex $lines 1] \t]
    foreach column [list corner {*}$columns] {
        if {$column ni $header} {
            error "prediction $path has no column $column"
        }
    }

    set found {}
    foreach {number line} [lrange $lines 2 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "prediction $path line $number has [llength $fields] fields and the header [llength $header]"
        }
        set row {}
        foreach column $header field $fields {
            dict set row $column $field
        }
        set corner [dict get $row corner]
        if {[dict exists $found $corner]} {
            error "prediction $path line $number repeats corner $corner"
        }
        foreach figure $columns {
            dict set found $corner $figure [entry $row $figure]
        }
    }
    return $found
}

# the sizer's lo amplitude at the gates against the one that the gain bench printed (lo_gate_v)
# at one corner, the error in parts of the bench's
proc nenmix::compare::lo_drive {path corner values {limit 0.05}} {
    set found [prediction $path lo_amplitude]
    if {![dict exists $found $corner]} {
        error "prediction $path has no corner $corner"
    }
    set predicted [dict get $found $corner lo_amplitude]
    if {[dict exists $predicted reason]} {
        error "prediction $path at $corner: [dict get $predicted reason]"
    }
    set predicted [dict get $predicted value]
    set measured [nenmix::spice::value $values lo_gate_v]
    if {$measured <= 0.0} {
        error "the bench's lo_gate_v is $measured V"
    }
    set error [expr {$predicted / $measured - 1.0}]
    dict create predicted $predicted measured $measured error $error pass [expr {abs($error) <= $limit}]
}

# the headroom bench's least margins by corner, from FOLDER/headroom_CORNER/output.log; the bench
# prints quad_margin_mv, which the swing run compares with the prediction's swing margin
proc nenmix::compare::headroom_figures {folder corners {names {rf_margin_mv rf_margin_mv quad_margin_mv quad_margin_mv}}} {
    if {![file isdirectory $folder]} {
        error "no folder $folder of headroom runs"
    }
    set found {}
    foreach corner $corners {
        foreach {figure printed} $names {
            dict set found $corner $figure [run_figure [file join $folder headroom_$corner] $printed]
        }
    }
    return $found
}

# sign-off's figures at the sign-off corners by corner, from values.csv; rows of other figures
# are skipped unread, because csv quotes a field that holds a comma
proc nenmix::compare::signoff_figures {path} {
    variable figures
    if {![file readable $path]} {
        error "sign-off values $path are missing"
    }
    set rows {}
    dict for {figure about} $figures {
        if {[dict exists $about row]} {
            dict set rows [dict get $about row] $figure
        }
    }
    set lines [split [nenmix::spice::slurp $path] \n]
    set header [split [lindex $lines 0] ,]
    foreach column {row where value} {
        if {$column ni $header} {
            error "sign-off values $path have no column $column"
        }
    }

    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        set name [lindex $fields [lsearch -exact $header row]]
        if {![dict exists $rows $name]} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "sign-off values $path line $number has [llength $fields] fields and the header [llength $header]"
        }
        set row {}
        foreach column $header field $fields {
            dict set row $column $field
        }
        set where [dict get $row where]
        set figure [dict get $rows $name]
        if {$where ni $nenmix::sim::corners} {
            continue
        }
        if {[dict exists $found $where $figure]} {
            error "sign-off values $path line $number repeats $name at $where"
        }
        dict set found $where $figure [entry [dict create $figure [dict get $row value]] $figure]
    }
    return $found
}

# the benches' figures alone on the schematic by corner, from FOLDER/BENCH_CORNER/output.log
proc nenmix::compare::schematic_figures {folder} {
    variable figures
    if {![file isdirectory $folder]} {
        error "no folder $folder of runs on the schematic"
    }
    set found {}
    foreach corner $nenmix::sim::corners {
        foreach figure [dict get $nenmix::compare::comparisons schematic figures] {
            dict set found $corner $figure [run_figure [file join $folder [dict get $figures $figure bench]_$corner] $figure]
        }
    }
    return $found
}

# one figure of a standalone run; a run that ngspice failed has no value
proc nenmix::compare::run_figure {folder figure} {
    set log [file join $folder output.log]
    if {![file exists $log]} {
        return [dict create reason "no output.log in $folder"]
    }
    set text [nenmix::spice::slurp $log]
    set failures [nenmix::spice::failures "$text\n[nenmix::spice::slurp [file join $folder error.log]]"]
    if {[llength $failures]} {
        return [dict create reason "ngspice: [string trim [lindex $failures 0]] in $folder"]
    }
    set found [entry [nenmix::spice::parse $text] $figure]
    if {[dict exists $found reason]} {
        dict set found reason "$log: [dict get $found reason]"
    }
    return $found
}

# one figure at one corner: its error against the tolerance, or why it has none
proc nenmix::compare::judge {figure predicted measured bench} {
    variable figures
    foreach side [list prediction $bench] entry [list $predicted $measured] {
        if {[dict exists $entry reason]} {
            return [dict create status problem reason "$side: [dict get $entry reason]"]
        }
    }
    set predicted [dict get $predicted value]
    set measured [dict get $measured value]
    if {[dict get $figures $figure unit] in {dB mV}} {
        set error [expr {$predicted - $measured}]
    } elseif {$measured <= 0} {
        return [dict create status problem reason "$bench: $figure $measured is not positive"]
    } else {
        set error [expr {100.0 * ($predicted - $measured) / $measured}]
    }
    set status [expr {abs($error) > [dict get $figures $figure limit] ? "miss" : "pass"}]
    dict create status $status predicted $predicted measured $measured error $error
}

proc nenmix::compare::look {found corner figure missing} {
    if {[dict exists $found $corner $figure]} {
        return [dict get $found $corner $figure]
    }
    dict create reason $missing
}

# every figure at every sign-off corner of one comparison; each reader is a command that
# returns figures by corner, and a reader's error leaves the comparison unjudged
proc nenmix::compare::comparison {name read_prediction read_bench} {
    variable figures
    variable comparisons
    set bench [dict get $comparisons $name bench]
    set result [dict create name $name rows {} problems {}]
    set sources {}
    foreach side {prediction bench} reader [list $read_prediction $read_bench] {
        if {[catch {{*}$reader} found]} {
            dict lappend result problems "$name: $found"
            dict set sources $side [dict create found {} missing "not read"]
        } else {
            dict set sources $side [dict create found $found missing "no value at this corner"]
        }
    }

    set unread [llength [dict get $result problems]]
    switch [expr {[dict exists $comparisons $name corners] ? [dict get $comparisons $name corners] : "sign-off"}] {
        sizer {set corners [nenmix::sim::headroom_corners]}
        crossing {set corners [list $nenmix::sim::crossing]}
        default {set corners $nenmix::sim::corners}
    }
    foreach figure [dict get $comparisons $name figures] {
        foreach corner $corners {
            set pair [lmap side {prediction bench} {
                look [dict get $sources $side found] $corner $figure [dict get $sources $side missing]
            }]
            set row [judge $figure {*}$pair $bench]
            dict set result rows $figure $corner $row
            if {[dict get $row status] eq "problem" && !$unread} {
                dict lappend result problems "$name $figure $corner: [dict get $row reason]"
            }
        }
    }
    return $result
}

# the largest error of one figure, as corner and error
proc nenmix::compare::worst {result figure} {
    set worst {}
    dict for {corner row} [dict get $result rows $figure] {
        if {[dict get $row status] eq "problem"} {
            continue
        }
        if {$worst eq "" || abs([dict get $row error]) > abs([lindex $worst 1])} {
            set worst [list $corner [dict get $row error]]
        }
    }
    return $worst
}

proc nenmix::compare::error_text {figure error} {
    variable figures
    format "%+.2f %s" $error [dict get $figures $figure unit]
}

# a miss as the pending row gives it, the error then both figures
proc nenmix::compare::detail {figure row bench} {
    set digits [dict get {dB 2 % 3 mV 1} [dict get $nenmix::compare::figures $figure unit]]
    format "%s (%.*f predicted, %.*f %s)" [error_text $figure [dict get $row error]] \
        $digits [dict get $row predicted] $digits [dict get $row measured] $bench
}

# every row of the comparisons by its pending key: the verdicts, and the misses with their details
proc nenmix::compare::keys {results} {
    variable comparisons
    set verdicts {}
    set misses {}
    foreach result $results {
        set name [dict get $result name]
        dict for {figure corners} [dict get $result rows] {
            dict for {corner row} $corners {
                set key prediction:$name:$figure:$corner
                dict set verdicts $key [dict get $row status]
                if {[dict get $row status] eq "miss"} {
                    dict set misses $key [detail $figure $row [dict get $comparisons $name bench]]
                }
            }
        }
    }
    list $verdicts $misses
}

proc nenmix::compare::comparison_table {result} {
    variable comparisons
    variable figures
    set name [dict get $result name]
    set bench [dict get $comparisons $name bench]
    set limits [join [lmap figure [dict get $comparisons $name figures] {
        format "%s within %g %s" $figure [dict get $figures $figure limit] [dict get $figures $figure unit]
    }] ", "]
    set lines [list "$name: [dict get $comparisons $name about], error = prediction - $bench, $limits" ""]
    lappend lines [format "%-20s %-11s %10s %10s %10s  %s" figure corner prediction $bench error verdict]
    dict for {figure corners} [dict get $result rows] {
        set digits [dict get {dB 3 % 4 mV 1} [dict get $figures $figure unit]]
        dict for {corner row} $corners {
            if {[dict get $row status] eq "problem"} {
                lappend lines [format "%-20s %-11s %10s %10s %10s  ERROR (%s)" $figure $corner - - - [dict get $row reason]]
                continue
            }
            lappend lines [format "%-20s %-11s %10.*f %10.*f %10s  %s" $figure $corner $digits [dict get $row predicted] \
                $digits [dict get $row measured] [error_text $figure [dict get $row error]] \
                [expr {[dict get $row status] eq "miss" ? "MISS" : "pass"}]]
        }
    }
    lappend lines ""
    foreach figure [dict get $comparisons $name figures] {
        set worst [worst $result $figure]
        if {[llength $worst]} {
            lappend lines "worst $figure error [error_text $figure [lindex $worst 1]] at [lindex $worst 0]"
        }
    }
    join $lines \n
}

# the misses, each with whether the pending list holds its row
proc nenmix::compare::misses_table {misses listed pending} {
    if {![dict size $misses]} {
        return "the prediction misses nowhere"
    }
    set width [tcl::mathfunc::max {*}[lmap key [dict keys $misses] {string length $key}]]
    set lines [list "misses of the prediction, each of which needs its row in $pending" ""]
    dict for {key detail} $misses {
        set state [expr {[dict exists $listed $key] ? "listed" : "NOT LISTED"}]
        lappend lines [format "%-10s  %-*s  %s" $state $width $key $detail]
    }
    join $lines \n
}

# both comparisons held against the pending list's prediction rows; the report and what fails
proc nenmix::compare::predictions {csv joined schematic runs pending {names {joined schematic}} {margin {}}} {
    set headroom_corners [nenmix::sim::headroom_corners]
    set crossing $nenmix::sim::crossing
    set margins {rf_margin_mv quad_margin_mv quad_swing_margin_mv}
    set readers [dict create \
        joined [list [list nenmix::compare::prediction $joined] [list nenmix::compare::signoff_figures $csv]] \
        schematic [list [list nenmix::compare::prediction $schematic] [list nenmix::compare::schematic_figures $runs]] \
        headroom [list [list nenmix::compare::prediction $schematic $margins] \
            [list nenmix::compare::headroom_figures $runs $headroom_corners]] \
        headroom_joined [list [list nenmix::compare::prediction $joined $margins] \
            [list nenmix::compare::headroom_figures [file join $runs joined] $crossing]] \
        headroom_swing [list [list nenmix::compare::prediction $schematic $margins] \
            [list nenmix::compare::headroom_figures [file join $runs swing] $crossing \
                {rf_margin_mv rf_margin_mv quad_swing_margin_mv quad_margin_mv}]]]
    set results [lmap name $names {comparison $name {*}[dict get $readers $name]}]
    set problems [concat {*}[lmap result $results {dict get $result problems}]]
    lassign [keys $results] verdicts misses
    if {[catch {nenmix::pending::predictions $pending} listed]} {
        lappend problems $listed
        set listed {}
    } else {
        lappend problems {*}[nenmix::pending::unsettled $pending $listed $verdicts $misses]
    }
    set tables [lmap result $results {comparison_table $result}]
    lappend tables [misses_table $misses $listed $pending]
    if {$margin ne ""} {
        lassign [crossing_rule $joined $pending $margin] text failed
        lappend tables $text
        lappend problems {*}$failed
    }
    list [join $tables \n\n] $problems
}

# The headroom rule at the slow-hot crossing with low passives, which the resize takes on: the
# prediction with the wiring must hold the margin there, or the row corner:CROSSING:margin_mv
# stands in the pending list, and not otherwise. Returns the report line and what fails.
proc nenmix::compare::crossing_rule {joined pending limit} {
    set crossing $nenmix::sim::crossing
    set key corner:$crossing:margin_mv
    if {[catch {prediction $joined margin_mv} found]} {
        return [list "headroom rule at $crossing: not read" [list "crossing: $found"]]
    }
    set entry [look $found $crossing margin_mv "no value at this corner"]
    if {[dict exists $entry reason]} {
        return [list "headroom rule at $crossing: no value" [list "crossing: prediction: [dict get $entry reason]"]]
    }
    set value [dict get $entry value]
    if {![file readable $pending]} {
        return [list "" [list "pending list $pending is missing"]]
    }
    set listed [regexp -line "^\\s*$key\\s+\\S" [nenmix::spice::slurp $pending]]
    set holds [expr {$value >= $limit}]
    set text [format "headroom rule at %s: the least margin with the IIP3 swing %.1f mV against %g mV, %s" \
        $crossing $value $limit [expr {$holds ? "held" : "missed"}]]
    set failed {}
    if {!$holds && !$listed} {
        lappend failed "$key: [format %.1f $value] mV under $limit mV, and $pending has no row for it"
    } elseif {$holds && $listed} {
        lappend failed "$key holds ([format %.1f $value] mV), so its row must be removed from $pending"
    }
    list $text $failed
}

proc nenmix::command::compare {args} {
    set signoff [option args -signoff build/signoff/mixer]
    set joined [option args -prediction build/mixer.prediction.tsv]
    set schematic [option args -schematic build/mixer.prediction.schematic.tsv]
    set runs [option args -runs build/sim]
    set pending [option args -pending signoff/pending]
    set limit [option args -limit 0.2]
    set names [option args -comparisons {joined schematic headroom headroom_joined headroom_swing}]
    set design [option args -design design/mixer.tcl]
    done $args

    if {![string is double -strict $limit] || $limit < 0} {
        error "-limit must be a difference in dB, not '$limit'"
    }
    set agreement [nenmix::compare::agreement [file join $signoff spec $nenmix::compare::bench] $limit]
    set problems [dict get $agreement problems]
    set report [nenmix::compare::agreement_table $agreement $limit]
    if {[llength $problems]} {
        append report \n\n [join $problems \n]
    }

    foreach name $names {
        if {![dict exists $nenmix::compare::comparisons $name]} {
            error "no comparison $name; the comparisons are [join [dict keys $nenmix::compare::comparisons] {, }]"
        }
    }
    set margin [expr {"headroom_joined" in $names ? [dict get [nenmix::sizer::design $design] margin_mv] : ""}]
    lassign [nenmix::compare::predictions [file join $signoff spec values.csv] $joined $schematic $runs $pending \
        $names $margin] tables failed
    append report \n\n $tables
    if {[llength $failed]} {
        append report \n\n [join $failed \n]
    }
    lappend problems {*}$failed
    puts $report
    set path [file join $signoff compare.txt]
    nenmix::gmid::write $path $report\n
    if {[llength $problems]} {
        error "[llength $problems] problem[expr {[llength $problems] > 1 ? {s} : {}}] in $path"
    }
}
