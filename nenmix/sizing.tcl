namespace eval nenmix::sizing {
    variable required {
        unit_width {}
        rf_pair {length fingers}
        quad {length fingers}
        tail {length fingers}
        load {model width length strips}
        bias {tail_ma mirror_fingers}
        headroom {tail_vds switch_source lo_amplitude margin}
    }
}

# read a sizing dict and refuse one with a missing or non-numeric entry
proc nenmix::sizing::read {path} {
    if {![file readable $path]} {
        error "sizing file $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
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
