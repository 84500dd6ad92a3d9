namespace eval nenmix::compare {
    variable bench conversion_gain
    variable figures {conversion_gain {gain_db dB} supply_current {idd_ma %}}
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

# rows of values.csv as a list of dicts
proc nenmix::compare::values {path} {
    set lines [lsearch -all -inline -not -exact [split [nenmix::spice::slurp $path] \n] ""]
    set header [split [lindex $lines 0] ,]
    foreach column {row where value unit} {
        if {$column ni $header} {
            error "$path has no column $column"
        }
    }
    lmap line [lrange $lines 1 end] {
        set fields [split $line ,]
        set row {}
        foreach column $header field $fields {
            dict set row $column $field
        }
        set row
    }
}

# the sizer's table as a dict of rows by corner
proc nenmix::compare::prediction {path} {
    set lines [lsearch -all -inline -not -regexp [split [nenmix::spice::slurp $path] \n] {^#|^\s*$}]
    set header [split [lindex $lines 0] \t]
    foreach column {corner gain_db idd_ma} {
        if {$column ni $header} {
            error "prediction $path has no column $column"
        }
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach column $header field [split $line \t] {
            dict set row $column $field
        }
        dict set rows [dict get $row corner] $row
    }
    return $rows
}

# the sizer's figure at every corner of sign-off's rows, with its error
proc nenmix::compare::against {values prediction} {
    variable figures
    set rows {}
    foreach row $values {
        set name [dict get $row row]
        if {![dict exists $figures $name]} {
            continue
        }
        lassign [dict get $figures $name] column unit
        set where [dict get $row where]
        set measured [dict get $row value]
        set predicted -
        set error "not in the prediction"
        if {[dict exists $prediction $where $column]} {
            set predicted [dict get $prediction $where $column]
            if {![string is double -strict $predicted] || ![string is double -strict $measured]} {
                set error "not a number"
            } elseif {$unit eq "dB"} {
                set error [format "%+.2f dB" [expr {$predicted - $measured}]]
            } else {
                set error [format "%+.1f %%" [expr {100.0 * ($predicted - $measured) / $measured}]]
            }
        }
        if {[string is double -strict $measured]} {
            set measured [format %.4f $measured]
        }
        lappend rows [list $name $where [dict get $row unit] $predicted $measured $error]
    }
    return $rows
}

proc nenmix::compare::against_table {rows} {
    set lines [list "the sizer's prediction against sign-off, error = prediction - sign-off, not judged" ""]
    if {![llength $rows]} {
        lappend lines "values.csv holds no conversion_gain or supply_current row"
        return [join $lines \n]
    }
    set width [tcl::mathfunc::max 5 {*}[lmap row $rows {string length [lindex $row 1]}]]
    lappend lines [format "%-15s %-*s %-4s %10s %9s  %s" row $width where unit prediction sign-off error]
    foreach row $rows {
        lassign $row name where unit predicted measured error
        lappend lines [format "%-15s %-*s %-4s %10s %9s  %s" $name $width $where $unit $predicted $measured $error]
    }
    join $lines \n
}

proc nenmix::command::compare {args} {
    set signoff [option args -signoff build/signoff/mixer]
    set source [option args -prediction build/mixer.prediction.tsv]
    set limit [option args -limit 0.2]
    done $args

    if {![string is double -strict $limit] || $limit < 0} {
        error "-limit must be a difference in dB, not '$limit'"
    }
    set csv [file join $signoff spec values.csv]
    foreach {what path} [list "sign-off values" $csv prediction $source] {
        if {![file readable $path]} {
            error "$what $path is missing"
        }
    }

    set agreement [nenmix::compare::agreement [file join $signoff spec $nenmix::compare::bench] $limit]
    set against [nenmix::compare::against [nenmix::compare::values $csv] [nenmix::compare::prediction $source]]
    set problems [dict get $agreement problems]
    set report [nenmix::compare::agreement_table $agreement $limit]
    if {[llength $problems]} {
        append report \n\n [join $problems \n]
    }
    append report \n\n [nenmix::compare::against_table $against]
    puts $report
    set path [file join $signoff compare.txt]
    nenmix::gmid::write $path $report\n
    if {[llength $problems]} {
        error "[llength $problems] problem[expr {[llength $problems] > 1 ? {s} : {}}] in $path"
    }
}
