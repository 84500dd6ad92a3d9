namespace eval nenmix::sizing {
    variable required {
        unit_width {}
        rf_pair {length fingers}
        quad {length fingers}
        tail {length fingers}
        load {model width length strips}
        bias {tail_ma mirror_fingers}
        headroom {tail_vds switch_source lo_amplitude margin}
        reference {source cascode_bias pnp unit_resistor r1_units r2_units r3_strips pair pair_load sink
            converter_pair converter_load output compensation startup_pull startup_sense startup_switch}
        top {copy_fingers replica_feed tail_strips switch_strips bias_resistor rf_coupling lo_coupling if_filter}
    }

    # reference entries that hold a device; a count stands alone
    variable reference_devices {
        source {width length fingers}
        cascode_bias {width length}
        unit_resistor {model width length}
        pair {width length fingers}
        pair_load {width length}
        sink {width length fingers}
        converter_pair {width length fingers}
        converter_load {width length}
        output {width length fingers ratio}
        compensation {width length fingers}
        startup_pull {width length}
        startup_sense {width length}
        startup_switch {width length}
    }
    variable reference_counts {r1_units r2_units r3_strips}
}

# read a sizing dict and refuse one with a missing or non-numeric entry
proc nenmix::sizing::read {path} {
    if {![file readable $path]} {
        error "sizing file $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    # a written sizing names its writer in comment lines
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        error "sizing file $path is not a Tcl dict"
    }
    check $text $path
    return $text
}

proc nenmix::sizing::check {sizing {source sizing}} {
    variable required
    dict for {group keys} $required {
        if {![dict exists $sizing $group]} {
            error "$source: $group is missing"
        }
        if {$group in {reference top}} {
            $group $sizing $source
            continue
        }
        if {[llength $keys] == 0} {
            number $sizing $group $source
            continue
        }
        foreach key $keys {
            if {![dict exists $sizing $group $key]} {
                error "$source: $group $key is missing"
            }
            if {$key ne "model"} {
                number $sizing [list $group $key] $source
            }
        }
    }
    foreach group {rf_pair quad tail} {
        set fingers [dict get $sizing $group fingers]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$source: $group fingers must be a whole number of at least 1, not $fingers"
        }
    }
    set strips [dict get $sizing load strips]
    if {![string is integer -strict $strips] || $strips < 1} {
        error "$source: load strips must be a whole number of at least 1, not $strips"
    }
}

proc nenmix::sizing::number {sizing path source} {
    set value [dict get $sizing {*}$path]
    if {![string is double -strict $value] || $value <= 0} {
        error "$source: [join $path { }] must be a positive number, not '$value'"
    }
}

# total width of a transistor group in um
proc nenmix::sizing::width {sizing group} {
    expr {[dict get $sizing unit_width] * [dict get $sizing $group fingers]}
}

# a nested group: each entry's keys present and numeric, but for names of kit devices, and
# each count whole
proc nenmix::sizing::group {sizing group entries counts source {names {model}}} {
    set values [dict get $sizing $group]
    if {[catch {dict size $values}]} {
        error "$source: $group is not a dict"
    }
    dict for {entry keys} $entries {
        foreach key $keys {
            if {![dict exists $values $entry $key]} {
                error "$source: $group $entry $key is missing"
            }
            if {$key ni $names} {
                number $sizing [list $group $entry $key] $source
            }
        }
    }
    foreach path $counts {
        if {![dict exists $values {*}$path]} {
            error "$source: $group [join $path { }] is missing"
        }
        set count [dict get $values {*}$path]
        if {![string is integer -strict $count] || $count < 1} {
            error "$source: $group [join $path { }] must be a whole number of at least 1, not '$count'"
        }
    }
}

proc nenmix::sizing::reference {sizing source} {
    variable reference_devices
    variable reference_counts
    set counts $reference_counts
    foreach entry {source pair sink converter_pair output compensation} {
        lappend counts [list $entry fingers]
    }
    lappend counts {output ratio}
    group $sizing reference [dict merge $reference_devices {pnp {small large}}] $counts $source {model small large}
}

# the top cell's entries; a capacitor may be split into equal units, one unless given
proc nenmix::sizing::top {sizing source} {
    set entries {
        replica_feed {width length input rf lo}
        bias_resistor {model width length}
        rf_coupling {width length}
        lo_coupling {width length}
        if_filter {width length}
    }
    set counts {copy_fingers tail_strips switch_strips {replica_feed input} {replica_feed rf} {replica_feed lo}}
    foreach capacitor {rf_coupling lo_coupling if_filter} {
        if {[dict exists $sizing top $capacitor units]} {
            lappend counts [list $capacitor units]
        }
    }
    group $sizing top $entries $counts $source
}
