namespace eval nenmix::pending {}

# rows miss:GROUP:NAME of the pending list, as a dict of reasons by name
proc nenmix::pending::misses {path group names} {
    if {![file readable $path]} {
        error "pending list $path is missing"
    }
    set found {}
    foreach line [split [nenmix::spice::slurp $path] \n] {
        if {![regexp "^\\s*(miss:$group:\\S*)\\s*(.*?)\\s*\$" $line -> key reason]} {
            continue
        }
        set name [string range $key [string length miss:$group:] end]
        if {$name ni $names} {
            error "$path: $key names no case of $group"
        }
        if {$reason eq ""} {
            error "$path: $key needs a reason"
        }
        dict set found $name $reason
    }
    return $found
}

# a case's verdict held against its row: a listed case must fail and an unlisted one pass
proc nenmix::pending::settle {group name passed listed detail} {
    if {$passed && !$listed} {
        return pass
    }
    if {!$passed && $listed} {
        return "listed miss"
    }
    if {$passed} {
        return "$name passes, so the row miss:$group:$name must be removed from the pending list"
    }
    return "$name fails: $detail"
}

# rows prediction:COMPARISON:FIGURE:CORNER of the pending list, as a dict of reasons by key
proc nenmix::pending::predictions {path} {
    if {![file readable $path]} {
        error "pending list $path is missing"
    }
    set found {}
    foreach line [split [nenmix::spice::slurp $path] \n] {
        if {![regexp {^\s*(prediction:\S*)\s*(.*?)\s*$} $line -> key reason]} {
            continue
        }
        if {$reason eq ""} {
            error "$path: $key needs a reason"
        }
        dict set found $key $reason
    }
    return $found
}

# the misses (details by key) held against the listed rows; verdicts holds every key that compare
# knows, as pass, miss or problem, and what fails the gate is returned
proc nenmix::pending::unsettled {path listed verdicts misses} {
    set problems {}
    dict for {key detail} $misses {
        if {![dict exists $listed $key]} {
            lappend problems "$key $detail, and $path has no row for it"
        }
    }
    dict for {key reason} $listed {
        if {![dict exists $verdicts $key]} {
            lappend problems "$path: $key names no comparison, figure and corner of compare"
        } elseif {[dict get $verdicts $key] eq "pass"} {
            lappend problems "$key passes, so its row must be removed from $path"
        }
    }
    return $problems
}
