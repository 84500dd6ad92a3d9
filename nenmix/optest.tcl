namespace eval nenmix::optest {
    variable devices {rf_p rf_n sw_1 sw_2 sw_3 sw_4 tail}
    variable states {cross lop_high lon_high}
    variable nodes {v_ifp v_ifn v_switch_p v_switch_n v_tail v_lop v_lon v_rf v_bias idd_ma}
    variable deck benches/core_op.sp
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # the last two are crossings, fast and hot at the lowest supply, and high loads with the ptat resistor low
    variable cases {
        tt           {process tt temp 27  vdd 1.80 passives nominal factor 1.00}
        ss_cold      {process ss temp -40 vdd 1.62 passives high    factor 0.67}
        ss_hot       {process ss temp 125 vdd 1.62 passives high    factor 1.17}
        ff_cold      {process ff temp -40 vdd 1.98 passives low     factor 0.91}
        ff_hot       {process ff temp 125 vdd 1.98 passives low     factor 1.58}
        ff_hot_1v62  {process ff temp 125 vdd 1.62 passives low     factor 1.58}
        ss_hot_split {process ss temp 125 vdd 1.62 passives high    factor 1.58}
    }
}

# model cards of one section, with the sections it calls written out
proc nenmix::optest::section {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set folder [file dirname $path]
    set cards {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [expr {[regexp {^\.lib\s+(\S+)\s*$} $line -> found] && $found eq $name}]
            continue
        }
        if {[string match .endl* $line]} {
            return $cards
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        if {[string match ".lib *" $line]} {
            lappend cards {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend cards ".include [file join $folder [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend cards $line
        }
    }
    error "$path has no section $name"
}

# the kit pairs passive corners with tt only, so they are swapped into the section
proc nenmix::optest::models {process passives} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "model library $library is missing"
    }
    if {$passives ni {nominal high low}} {
        error "passive corner is nominal, high or low, not $passives"
    }
    set text [join [section $library $process] \n]
    if {$passives ne "nominal"} {
        if {[string first res_nom $text] < 0} {
            error "section $process of $library names no passive corner to replace"
        }
        set text [string map [list res_nom res_$passives cap_nom cap_$passives] $text]
        set text [string map [list res_typical__cap_typical res_${passives}__cap_$passives] $text]
    }
    split $text \n
}

proc nenmix::optest::header {name sizing netlist} {
    variable cases
    variable deck
    set corner [dict get $cases $name]
    set lines [list "* core_op at $name"]
    lappend lines {*}[models [dict get $corner process] [dict get $corner passives]]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    set parameters [list \
        unit_width [dict get $sizing unit_width] \
        rf_length [dict get $sizing rf_pair length] \
        rf_fingers [dict get $sizing rf_pair fingers] \
        quad_length [dict get $sizing quad length] \
        quad_fingers [dict get $sizing quad fingers] \
        tail_length [dict get $sizing tail length] \
        tail_fingers [dict get $sizing tail fingers] \
        mirror_fingers [dict get $sizing bias mirror_fingers] \
        tail_ma [dict get $sizing bias tail_ma] \
        bias_factor [dict get $corner factor] \
        tail_vds [dict get $sizing headroom tail_vds] \
        switch_source [dict get $sizing headroom switch_source] \
        lo_amplitude [dict get $sizing headroom lo_amplitude]]
    foreach {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines ".include \"[file normalize [file join $nenmix::home $deck]]\""
    lappend lines .end
    return "[join $lines \n]\n"
}

# run one deck in its own folder; returns the output and the cpu seconds
proc nenmix::optest::simulate {folder {deck core_op.sp}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set settings {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [lmap line [split [string trim $settings] \n] {string trim $line}] \n]
    close $channel
    foreach log {output.log error.log times.log} {
        file delete [file join $folder $log]
    }

    # sh reports the child's cpu time, which ngspice does not print in an openmp build
    set script {
        cd "$1" || exit 1
        SPICE_USERINIT_DIR=. ngspice -b "$2" >output.log 2>error.log
        status=$?
        times >times.log
        exit $status
    }
    set failed [catch {exec sh -c $script sh [file normalize $folder] $deck} message]
    set output [slurp [file join $folder output.log]]
    set errors [slurp [file join $folder error.log]]
    set complaints [failures "$output\n$errors"]
    if {$failed || [llength $complaints]} {
        set reason [expr {[llength $complaints] ? [lindex $complaints 0] : $message}]
        error "ngspice failed in $folder: $reason"
    }
    return [list $output [cpu [slurp [file join $folder times.log]]]]
}

proc nenmix::optest::slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc nenmix::optest::failures {text} {
    set pattern {^\s*(error|fatal)\M|simulation\(s\) aborted|interrupted due to error|no such command|not a valid .* line|undefined parameter|unable to open|can't find model|too (few|many) parameters|doanalyses:}
    lsearch -all -inline -regexp -nocase [split $text \n] $pattern
}

# the second line of sh's times holds the children's user and system time
proc nenmix::optest::cpu {text} {
    set seconds 0.0
    foreach {- minutes fraction} [regexp -all -inline {(\d+)m([\d.]+)s} [lindex [split [string trim $text] \n] 1]] {
        set seconds [expr {$seconds + 60 * $minutes + $fraction}]
    }
    return $seconds
}

proc nenmix::optest::parse {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc nenmix::optest::value {values name} {
    variable number
    if {![dict exists $values $name]} {
        error "no line $name in the output"
    }
    set value [dict get $values $name]
    if {[string match -nocase *nan* $value]} {
        error "$name is NaN"
    }
    if {![regexp $number $value]} {
        error "$name is not a number: '$value'"
    }
    expr {double($value)}
}

# worst v_ds - v_ds,sat over every device and state; the node lines must be there too
proc nenmix::optest::judge {text limit} {
    variable devices
    variable states
    variable nodes
    set values [parse $text]
    if {[dict size $values] == 0} {
        error "the output holds no results"
    }
    set worst {}
    foreach state $states {
        foreach node $nodes {
            value $values ${node}_$state
        }
        foreach device $devices {
            set margin [value $values margin_${device}_$state]
            if {$worst eq "" || $margin < [dict get $worst margin]} {
                set worst [dict create device $device state $state margin $margin]
            }
        }
    }
    dict set worst pass [expr {[dict get $worst margin] >= $limit}]
    return $worst
}

# rows miss:core_op:CASE of the pending list, as a dict of reasons
proc nenmix::optest::misses {path} {
    variable cases
    if {![file readable $path]} {
        error "pending list $path is missing"
    }
    set found {}
    foreach line [split [slurp $path] \n] {
        if {![regexp {^\s*(miss:core_op:\S*)\s*(.*?)\s*$} $line -> key reason]} {
            continue
        }
        set name [string range $key [string length miss:core_op:] end]
        if {![dict exists $cases $name]} {
            error "$path: $key names no case of core_op"
        }
        if {$reason eq ""} {
            error "$path: $key needs a reason"
        }
        dict set found $name $reason
    }
    return $found
}

# table rows and the problems that fail the command
proc nenmix::optest::settle {results misses} {
    set rows {}
    set problems {}
    dict for {name result} $results {
        set listed [dict exists $misses $name]
        if {[dict exists $result error]} {
            lappend rows [list $name - - - ERROR]
            lappend problems "$name: [dict get $result error]"
            continue
        }
        set margin [format %.1f [expr {1000 * [dict get $result margin]}]]
        set row [list $name [dict get $result device] [dict get $result state] $margin]
        if {[dict get $result pass]} {
            lappend row pass
            if {$listed} {
                lappend problems "$name passes, so the row miss:core_op:$name must be removed from the pending list"
            }
        } elseif {$listed} {
            lappend row miss
        } else {
            lappend row FAIL
            lappend problems "$name: [dict get $result device] at [dict get $result state] has $margin mV of V_DS - V_DS,sat"
        }
        lappend rows $row
    }
    return [list $rows $problems]
}

proc nenmix::optest::table {rows times} {
    set lines [list [format "%-13s %-6s %-9s %9s %-7s %5s" case worst state margin_mv verdict cpu_s]]
    foreach row $rows {
        lassign $row name device state margin verdict
        set seconds -
        if {[dict exists $times $name]} {
            set seconds [format %.2f [dict get $times $name]]
        }
        lappend lines [format "%-13s %-6s %-9s %9s %-7s %5s" $name $device $state $margin $verdict $seconds]
    }
    join $lines \n
}

proc nenmix::command::optest {args} {
    set source [option args -sizing build/mixer.sizing.tcl]
    set netlist [option args -netlist build/netlist/mixer_core.spice]
    set output [option args -o build/optest]
    set pending [option args -pending signoff/pending]
    set only [option args -only ""]
    done $args

    set sizing [nenmix::sizing::read $source]
    if {![file readable $netlist]} {
        error "netlist $netlist is missing"
    }
    set deck [file join $nenmix::home $nenmix::optest::deck]
    if {![file readable $deck]} {
        error "deck $deck is missing"
    }
    set misses [nenmix::optest::misses $pending]
    set names [dict keys $nenmix::optest::cases]
    if {$only ne ""} {
        if {$only ni $names} {
            error "no case $only; the cases are [join $names {, }]"
        }
        set names [list $only]
        set misses [dict filter $misses key $only]
    }
    set limit [dict get $sizing headroom margin]

    set results {}
    set times {}
    foreach name $names {
        set folder [file join $output $name]
        file mkdir $folder
        set channel [open [file join $folder core_op.sp] w]
        puts -nonewline $channel [nenmix::optest::header $name $sizing $netlist]
        close $channel
        if {[catch {
            lassign [nenmix::optest::simulate $folder] text seconds
            dict set times $name $seconds
            nenmix::optest::judge $text $limit
        } result]} {
            set result [dict create error $result]
        }
        dict set results $name $result
    }

    lassign [nenmix::optest::settle $results $misses] rows problems
    set report [nenmix::optest::table $rows $times]
    if {[llength $problems]} {
        append report \n\n [join $problems \n]
    }
    puts $report
    set path [file join $output report.txt]
    set channel [open $path w]
    puts $channel $report
    close $channel
    if {[llength $problems]} {
        error "[llength $problems] problem[expr {[llength $problems] > 1 ? {s} : {}}] in $path"
    }
}
