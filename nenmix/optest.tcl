namespace eval nenmix::optest {
    variable devices {rf_p rf_n sw_1 sw_2 sw_3 sw_4 tail}
    variable states {cross lop_high lon_high}
    variable nodes {v_ifp v_ifn v_switch_p v_switch_n v_tail v_lop v_lon v_rf v_bias idd_ma}
    variable deck benches/core_op.sp

    # the sign-off corners, the fast-hot crossing at the lowest supply, the slow-hot crossing
    # with low passives, and the two resistor types at opposite corners
    variable cases {
        tt            {process tt temp 27  vdd 1.80 passives nominal}
        ss_cold       {process ss temp -40 vdd 1.62 passives high}
        ss_hot        {process ss temp 125 vdd 1.62 passives high}
        ff_cold       {process ff temp -40 vdd 1.98 passives low}
        ff_hot        {process ff temp 125 vdd 1.98 passives low}
        ff_hot_1v62   {process ff temp 125 vdd 1.62 passives low}
        ss_hot_low    {process ss temp 125 vdd 1.62 passives low}
        ss_hot_split  {process ss temp 125 vdd 1.62 passives high split {sw_sky130_fd_pr__res_xhigh_po_rs low}}
        ss_cold_split {process ss temp -40 vdd 1.62 passives high split {sw_sky130_fd_pr__res_high_po_rs low}}
    }
}

proc nenmix::optest::header {name sizing netlist reference lo_gate} {
    variable cases
    variable deck
    set corner [dict get $cases $name]
    set split [expr {[dict exists $corner split] ? [dict get $corner split] : {}}]
    set lines [list "* core_op at $name"]
    lappend lines {*}[nenmix::spice::models [dict get $corner process] [dict get $corner passives] $split]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    lappend lines {*}[nenmix::spice::parameters $sizing] ".param lo_gate_amplitude=$lo_gate" {*}[replicas $sizing]
    lappend lines ".include \"[file normalize $netlist]\"" ".include \"[file normalize $reference]\""
    lappend lines ".include \"[file normalize [file join $nenmix::home $deck]]\""
    lappend lines .end
    return "[join $lines \n]\n"
}

# the top cell's replica counts and strips, with the share of the reference that each replica carries
proc nenmix::optest::replicas {sizing} {
    set counts [nenmix::top::counts $sizing]
    set top [dict get $sizing top]
    set feed [dict get $top replica_feed]
    set copy [expr {double([dict get $top copy_fingers]) / [dict get $sizing bias mirror_fingers] / [dict get $feed input]}]
    set lines [list ".param rf_replica_fingers=[dict get $counts rf_replica] lo_replica_fingers=[dict get $counts lo_replica]" \
        ".param mirror_cascode_fingers=[dict get $counts mirror_cascode]" \
        ".param rf_copy_gain=[expr {$copy * [dict get $feed rf]}] lo_copy_gain=[expr {$copy * [dict get $feed lo]}]"]
    set model [dict get $sizing load model]
    set length [dict get $sizing load length]
    foreach name {tail_strips switch_strips} {
        lappend lines ".subckt $name top bottom VSS" \
            {*}[nenmix::reference::chain strip $model $length [dict get $top $name] top bottom] ".ends $name"
    }
    return $lines
}

# worst v_ds - v_ds,sat over every device and state; the node lines must be there too
proc nenmix::optest::judge {text limit} {
    variable devices
    variable states
    variable nodes
    set values [nenmix::spice::parse $text]
    if {[dict size $values] == 0} {
        error "the output holds no results"
    }
    set worst {}
    foreach state $states {
        foreach node $nodes {
            nenmix::spice::value $values ${node}_$state
        }
        foreach device $devices {
            set margin [nenmix::spice::value $values margin_${device}_$state]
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
    nenmix::pending::misses $path core_op [dict keys $cases]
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

proc nenmix::optest::table {rows times drives} {
    set lines [list [format "%-13s %-6s %-9s %9s %-7s %6s %5s" case worst state margin_mv verdict lo_v cpu_s]]
    foreach row $rows {
        lassign $row name device state margin verdict
        set seconds -
        if {[dict exists $times $name]} {
            set seconds [format %.2f [dict get $times $name]]
        }
        set drive -
        if {[dict exists $drives $name lo_gate]} {
            set drive [format %.3f [dict get $drives $name lo_gate]]
        }
        lappend lines [format "%-13s %-6s %-9s %9s %-7s %6s %5s" $name $device $state $margin $verdict $drive $seconds]
    }
    join $lines \n
}

proc nenmix::command::optest {args} {
    set source [option args -sizing build/mixer.sizing.tcl]
    set design_path [option args -design design/mixer.tcl]
    set netlist [option args -netlist build/netlist/mixer_core.spice]
    set reference [option args -reference build/netlist/ptat_reference.spice]
    set top [option args -top build/netlist/mixer.spice]
    set output [option args -o build/optest]
    set pending [option args -pending signoff/pending]
    set only [option args -only ""]
    set jobs [option args -jobs [nenmix::spice::cores]]
    done $args

    set sizing [nenmix::sizing::read $source]
    set design [nenmix::sizer::design $design_path]
    foreach path [list $netlist $reference $top] {
        if {![file readable $path]} {
            error "netlist $path is missing"
        }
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

    # The core has no coupling network, so each case holds its gates at the amplitude that the
    # design's source gives at the top cell's gates, from an ac run of the top cell there.
    set drives [nenmix::top::gate_amplitudes $sizing $design [list $netlist $reference $top] $output $names $jobs]

    set results {}
    set times {}
    set count 0
    foreach name $names {
        nenmix::progress::say "optest: case $name ([incr count] of [llength $names])"
        set drive [dict get $drives $name]
        if {[dict exists $drive error]} {
            dict set results $name [dict create error [dict get $drive error]]
            continue
        }
        set folder [file join $output $name]
        file mkdir $folder
        set channel [open [file join $folder core_op.sp] w]
        puts -nonewline $channel [nenmix::optest::header $name $sizing $netlist $reference [dict get $drive lo_gate]]
        close $channel
        if {[catch {
            lassign [nenmix::spice::simulate $folder core_op.sp "optest $name"] text seconds
            dict set times $name $seconds
            nenmix::optest::judge $text $limit
        } result]} {
            set result [dict create error $result]
        }
        dict set results $name $result
    }

    lassign [nenmix::optest::settle $results $misses] rows problems
    set report [nenmix::optest::table $rows $times $drives]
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
