namespace eval nenmix::spice {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # deck parameter and its place in the sizing dict
    variable sizing_parameters {
        unit_width unit_width
        rf_length {rf_pair length} rf_fingers {rf_pair fingers}
        quad_length {quad length} quad_fingers {quad fingers}
        tail_length {tail length} tail_fingers {tail fingers}
        mirror_fingers {bias mirror_fingers} tail_ma {bias tail_ma}
        tail_vds {headroom tail_vds} switch_source {headroom switch_source}
        lo_amplitude {headroom lo_amplitude}
    }
}

proc nenmix::spice::parameters {sizing} {
    variable sizing_parameters
    lmap {parameter path} $sizing_parameters {
        format ".param %s=%s" $parameter [dict get $sizing {*}$path]
    }
}

# model cards of one section, with the sections it calls written out
proc nenmix::spice::section {path name} {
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

# the kit pairs passive corners with tt only, so they are swapped into the section; a split
# gives single parameters of the passive file, named in full, the values of another corner
proc nenmix::spice::models {process passives {split {}}} {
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
    set lines [split $text \n]
    if {[dict size $split]} {
        set lines [apart $lines $passives $split]
    }
    return $lines
}

# the passive parameter file written into the deck, with the split parameters from their own corner
proc nenmix::spice::apart {lines passives split} {
    set corner [expr {$passives eq "nominal" ? "nom" : $passives}]
    set index [lsearch -regexp $lines "^\\.include .*/parameters_res_$corner\\.spice\$"]
    if {$index < 0} {
        error "the models include no parameters_res_$corner.spice to split"
    }
    set path [lindex [lindex $lines $index] 1]
    set cards [split [slurp $path] \n]
    dict for {name other} $split {
        if {$other ni {nominal high low}} {
            error "passive corner is nominal, high or low, not $other"
        }
        set other [expr {$other eq "nominal" ? "nom" : $other}]
        set source [file join [file dirname $path] parameters_res_$other.spice]
        set pattern "^\\.param\\s+$name\\s*="
        set found [lsearch -regexp -inline [split [slurp $source] \n] $pattern]
        set place [lsearch -regexp $cards $pattern]
        if {$found eq "" || $place < 0} {
            error "no parameter $name in $path and $source"
        }
        lset cards $place $found
    }
    lreplace $lines $index $index {*}$cards
}

# sh reports the child's cpu time, which ngspice does not print in an openmp build
namespace eval nenmix::spice {
    variable runner {
        cd "$1" || exit 1
        SPICE_USERINIT_DIR=. ngspice -b "$2" >output.log 2>error.log
        status=$?
        times >times.log
        exit $status
    }
    variable settings {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
}

proc nenmix::spice::prepare {folder} {
    variable settings
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [lmap line [split [string trim $settings] \n] {string trim $line}] \n]
    close $channel
    foreach log {output.log error.log times.log} {
        file delete [file join $folder $log]
    }
}

# the output and cpu seconds of a finished run, or an error naming the first complaint
proc nenmix::spice::collect {folder failed message} {
    set output [slurp [file join $folder output.log]]
    set errors [slurp [file join $folder error.log]]
    set complaints [failures "$output\n$errors"]
    if {$failed || [llength $complaints]} {
        set reason [expr {[llength $complaints] ? [lindex $complaints 0] : $message}]
        error "ngspice failed in $folder: $reason"
    }
    return [list $output [cpu [slurp [file join $folder times.log]]]]
}

# run one deck in its own folder; returns the output and the cpu seconds
proc nenmix::spice::simulate {folder deck {label ngspice}} {
    set result [dict get [simulate_many [list $folder $deck] 1 $label] $folder]
    if {[dict exists $result error]} {
        error [dict get $result error]
    }
    list [dict get $result output] [dict get $result cpu]
}

# decks given as folder and deck pairs, at most jobs at once; a dict by folder of
# {output ... cpu ...} or {error ...}, each result passed through finish, when given, as its run ends
proc nenmix::spice::simulate_many {work jobs {label ngspice} {finish {}}} {
    variable pool
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not '$jobs'"
    }
    set pool [dict create waiting $work running {} results {} label $label total [expr {[llength $work] / 2}] \
        start [clock milliseconds] names [short_names [dict keys $work]] finish $finish]
    nenmix::progress::start nenmix::spice::progress
    try {
        while {[llength [dict get $pool waiting]] || [dict size [dict get $pool running]]} {
            while {[dict size [dict get $pool running]] < $jobs && [llength [dict get $pool waiting]]} {
                launch
            }
            if {[dict size [dict get $pool running]]} {
                vwait nenmix::spice::pool
            }
        }
    } finally {
        nenmix::progress::stop
    }
    if {[dict get $pool total] > 1} {
        nenmix::progress::say [format "%s: %d runs in %s s" $label [dict get $pool total] \
            [nenmix::progress::seconds [dict get $pool start]]]
    }
    return [dict get $pool results]
}

proc nenmix::spice::launch {} {
    variable runner
    variable pool
    set waiting [lassign [dict get $pool waiting] folder deck]
    dict set pool waiting $waiting
    if {[catch {
        prepare $folder
        set channel [open |[list sh -c $runner sh [file normalize $folder] $deck 2>@1] r]
    } message]} {
        dict set pool results $folder [dict create error $message]
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list nenmix::spice::finished $channel $folder]
    dict set pool running $folder [clock milliseconds]
}

proc nenmix::spice::finished {channel folder} {
    variable pool
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    if {[catch {collect $folder $failed $message} collected]} {
        set result [dict create error $collected]
        set outcome failed
    } else {
        lassign $collected output cpu
        set result [dict create output $output cpu $cpu]
        set outcome [format "done, %.1f s cpu" $cpu]
    }
    if {[dict get $pool finish] ne "" && ![dict exists $result error]} {
        if {[catch {{*}[dict get $pool finish] $folder $result} result]} {
            set result [dict create error $result]
            set outcome failed
        }
    }
    set begun [dict get $pool running $folder]
    dict unset pool running $folder
    dict set pool results $folder $result
    if {[dict get $pool total] > 1} {
        nenmix::progress::tick [format "%s: %s %s after %s s (%d of %d)" [dict get $pool label] [dict get $pool names $folder] \
            $outcome [nenmix::progress::seconds $begun] [dict size [dict get $pool results]] [dict get $pool total]]
    }
}

# each folder without the leading part that all share
proc nenmix::spice::short_names {folders} {
    set parts [lmap folder $folders {file split $folder}]
    set shared 0
    while {[llength $folders] > 1} {
        set heads [lsort -unique [lmap part $parts {lindex $part $shared}]]
        if {[llength $heads] != 1 || [lsearch -exact [lmap part $parts {expr {[llength $part] > $shared + 1}}] 0] >= 0} {
            break
        }
        incr shared
    }
    if {[llength $folders] == 1} {
        set shared [expr {max(0, [llength [lindex $parts 0]] - 1)}]
    }
    set names {}
    foreach folder $folders part $parts {
        dict set names $folder [join [lrange $part $shared end] /]
    }
    return $names
}

# the line printed once a period while runs go on
proc nenmix::spice::progress {} {
    variable pool
    set running [lmap folder [dict keys [dict get $pool running]] {dict get $pool names $folder}]
    format "%s: %d of %d runs done after %s s, running %s" [dict get $pool label] [dict size [dict get $pool results]] \
        [dict get $pool total] [nenmix::progress::seconds [dict get $pool start]] [nenmix::progress::names $running]
}

proc nenmix::spice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc nenmix::spice::slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc nenmix::spice::failures {text} {
    set pattern {^\s*(error|fatal)\M|simulation\(s\) aborted|interrupted due to error|no such command|not a valid .* line|undefined parameter|unable to open|can't find model|too (few|many) parameters|doanalyses:}
    lsearch -all -inline -regexp -nocase [split $text \n] $pattern
}

# the second line of sh's times holds the children's user and system time
proc nenmix::spice::cpu {text} {
    set seconds 0.0
    foreach {- minutes fraction} [regexp -all -inline {(\d+)m([\d.]+)s} [lindex [split [string trim $text] \n] 1]] {
        set seconds [expr {$seconds + 60 * $minutes + $fraction}]
    }
    return $seconds
}

proc nenmix::spice::parse {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc nenmix::spice::value {values name} {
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
