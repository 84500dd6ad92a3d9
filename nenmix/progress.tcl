namespace eval nenmix::progress {
    variable channel stderr
    variable period 10000
    variable last 0
    variable beat ""
    variable state
}

proc nenmix::progress::say {text} {
    variable channel
    variable last
    puts $channel $text
    flush $channel
    set last [clock milliseconds]
}

# a line at most once a period, for loops that do their own work
proc nenmix::progress::tick {text} {
    variable period
    variable last
    if {[clock milliseconds] - $last >= $period} {
        say $text
    }
}

proc nenmix::progress::seconds {start} {
    format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]
}

# the first few names in full
proc nenmix::progress::names {names {shown 3}} {
    set text [join [lrange $names 0 $shown-1] {, }]
    if {[llength $names] > $shown} {
        append text " and [expr {[llength $names] - $shown}] more"
    }
    return $text
}

# while an event loop waits, the script's text is printed once a period
proc nenmix::progress::start {script} {
    variable beat
    variable period
    set beat [after $period [list nenmix::progress::beat $script]]
}

proc nenmix::progress::beat {script} {
    say [uplevel #0 $script]
    start $script
}

proc nenmix::progress::stop {} {
    variable beat
    after cancel $beat
    set beat ""
}

# an outside program given as an exec list, with a line once a period while it runs;
# returns what it printed on the pipe
proc nenmix::progress::run {label command} {
    variable state
    set begun [clock milliseconds]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set state($channel) running
    fileevent $channel readable [list set nenmix::progress::state($channel) read]
    start [list apply {{label begun} {
        return "$label: still running after [nenmix::progress::seconds $begun] s"
    }} $label $begun]
    set text ""
    try {
        while {$state($channel) ne "ended"} {
            vwait nenmix::progress::state($channel)
            append text [read $channel]
            set state($channel) [expr {[eof $channel] ? "ended" : "running"}]
        }
    } finally {
        stop
        unset state($channel)
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        error "$label failed: [string trim [expr {[string trim $text] ne {} ? $text : $message}]]"
    }
    return $text
}
