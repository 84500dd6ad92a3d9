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
