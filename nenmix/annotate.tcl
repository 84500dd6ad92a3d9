namespace eval nenmix::annotate {
    # each named net of mixer: its partner, the pin across its coupling capacitor,
    # its name in mixer_core and the device whose fingers it grows with
    variable nets {
        rf_gate_p {partner rf_gate_n pin RFP core RFP serves rf_pair}
        rf_gate_n {partner rf_gate_p pin RFN core RFN serves rf_pair}
        lo_gate_p {partner lo_gate_n pin LOP core LOP serves quad}
        lo_gate_n {partner lo_gate_p pin LON core LON serves quad}
        xcore_switch_p {partner xcore_switch_n pin none core switch_p serves quad}
        xcore_switch_n {partner xcore_switch_p pin none core switch_n serves quad}
        xcore_tail {partner none pin none core tail serves rf_pair}
        IFP {partner IFN pin none core IFP serves quad}
        IFN {partner IFP pin none core IFN serves quad}
    }
    variable columns {net partner pin serves fingers c_vss_ff c_partner_ff c_pin_ff core_vss_ff core_partner_ff}
    variable values {c_vss_ff c_partner_ff c_pin_ff core_vss_ff core_partner_ff}
    variable title "# written by nenmix annotate: wiring capacitance in fF of the joined mixer and of mixer_core"

    # the command that -rounds runs with the built file as its target
    variable make make
}

# the wiring capacitors of one cell's joined netlist, each as net, net, farads
proc nenmix::annotate::capacitors {text cell} {
    set cards [nenmix::join::cards $text]
    set title [lindex $cards 0]
    if {![regexp {^\* (\S+), fingers joined by nenmix( from \S+)?$} $title -> found]} {
        error "the title line is '$title', not that of nenmix joinfingers"
    }
    if {$found ne $cell} {
        error "the netlist is of $found, not $cell"
    }
    set state before
    set capacitors {}
    foreach card [lrange $cards 1 end] {
        set words [regexp -all -inline {\S+} $card]
        set head [string tolower [lindex $words 0]]
        if {$head eq "" || [string match {\**} $head]} {
            continue
        }
        switch -glob -- $state,$head {
            before,.subckt {
                if {[lindex $words 1] ne $cell} {
                    error "the subcircuit is [lindex $words 1], not $cell"
                }
                set state inside
            }
            inside,.ends {set state after}
            inside,x* {}
            inside,c* {lappend capacitors [capacitor $words $card]}
            default {error "unexpected card [expr {$state eq "inside" ? "" : "$state the subcircuit "}]'$card'"}
        }
    }
    if {$state ne "after"} {
        error "no subcircuit $cell with .subckt and .ends"
    }
    return $capacitors
}

proc nenmix::annotate::capacitor {words card} {
    if {[llength $words] != 4 || ![regexp -nocase {^cw\d+$} [lindex $words 0]]} {
        error "'$card' is no wiring capacitor Cw<n> NET NET VALUE"
    }
    lassign $words - first second text
    if {[catch {nenmix::join::number $text} value] || $value < 0} {
        error "'$card' has no capacitance that reads as a number of at least 0"
    }
    if {$first eq $second} {
        error "'$card' joins a net to itself"
    }
    list $first $second $value
}

# one net's capacitance in farads to its partner, to its pin and to every other net;
# partner or pin "none" leaves that part at 0
proc nenmix::annotate::sums {capacitors net partner pin} {
    set present {}
    foreach capacitor $capacitors {
        dict set present [lindex $capacitor 0] 1
        dict set present [lindex $capacitor 1] 1
    }
    foreach name [list $net $partner $pin] {
        if {$name ne "none" && ![dict exists $present $name]} {
            error "no wiring capacitor touches net $name"
        }
    }
    set sums [dict create vss 0.0 partner 0.0 pin 0.0]
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {$first eq $net} {
            set other $second
        } elseif {$second eq $net} {
            set other $first
        } else {
            continue
        }
        set part [expr {$other eq $partner ? "partner" : $other eq $pin ? "pin" : "vss"}]
        dict set sums $part [expr {[dict get $sums $part] + $value}]
    }
    return $sums
}

# one row a named net: the top cell's sums, the core's sums and the finger count;
# labels name the two netlists in errors
proc nenmix::annotate::rows {top core sizing {labels {mixer mixer_core}}} {
    variable nets
    foreach device {rf_pair quad} {
        if {![dict exists $sizing $device fingers]} {
            error "the sizing has no $device fingers"
        }
        set fingers [dict get $sizing $device fingers]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$device fingers must be a whole number of at least 1, not $fingers"
        }
    }
    set rows {}
    dict for {net entry} $nets {
        set partner [dict get $entry partner]
        set core_partner [expr {$partner eq "none" ? "none" : [dict get $nets $partner core]}]
        if {[catch {sums $top $net $partner [dict get $entry pin]} total]} {
            error "[lindex $labels 0]: $total"
        }
        if {[catch {sums $core [dict get $entry core] $core_partner none} inner]} {
            error "[lindex $labels 1]: $inner"
        }
        set serves [dict get $entry serves]
        lappend rows [list $net $partner [dict get $entry pin] $serves [dict get $sizing $serves fingers] \
            {*}[lmap value [list [dict get $total vss] [dict get $total partner] [dict get $total pin] \
                [dict get $inner vss] [dict get $inner partner]] {
                format %.3f [expr {$value * 1e15}]
            }]]
    }
    return $rows
}

proc nenmix::annotate::text {rows digest} {
    variable title
    variable columns
    set lines [list $title "# joined netlist sha256 $digest" [join $columns \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    return "[join $lines \n]\n"
}

proc nenmix::annotate::bytes {path} {
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    return $data
}

proc nenmix::annotate::digest {path} {
    lindex [exec sha256sum -- $path] 0
}

# the file's text from the two joined netlists and a sizing dict
proc nenmix::annotate::build {top_path core_path sizing} {
    foreach path [list $top_path $core_path] cell {mixer mixer_core} {
        if {![file readable $path]} {
            error "$path is missing; make joined writes it"
        }
        if {[catch {capacitors [nenmix::spice::slurp $path] $cell} result]} {
            error "$path: $result"
        }
        set found($cell) $result
    }
    text [rows $found(mixer) $found(mixer_core) $sizing [list $top_path $core_path]] [digest $top_path]
}

# a dict by net of the other columns
proc nenmix::annotate::read {path} {
    variable columns
    variable values
    if {![file readable $path]} {
        error "parasitics file $path is missing; nenmix annotate writes it"
    }
    set lines [lsearch -all -inline -not -regexp [split [nenmix::spice::slurp $path] \n] {^(#|\s*$)}]
    set header [split [lindex $lines 0] \t]
    if {$header ne $columns} {
        error "$path: the header is '[join $header { }]', not '[join $columns { }]'"
    }
    set parasitics {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$path: '$line' has [llength $fields] fields, not [llength $columns]"
        }
        set row {}
        foreach name [lrange $columns 1 end] field [lrange $fields 1 end] {
            dict set row $name $field
        }
        set fingers [dict get $row fingers]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$path: fingers of [lindex $fields 0] is '$fingers', not a whole number of at least 1"
        }
        foreach name $values {
            if {![regexp {^\+?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} [dict get $row $name]]} {
                error "$path: $name of [lindex $fields 0] is '[dict get $row $name]', not a number of at least 0"
            }
        }
        if {[dict exists $parasitics [lindex $fields 0]]} {
            error "$path: net [lindex $fields 0] has two rows"
        }
        dict set parasitics [lindex $fields 0] $row
    }
    if {![dict size $parasitics]} {
        error "$path: no rows"
    }
    return $parasitics
}

# c_vss, c_partner and c_pin in farads at another finger count: the core's part
# scales with the fingers, the top cell's own wiring stays
proc nenmix::annotate::scaled {parasitics net fingers} {
    if {![dict exists $parasitics $net]} {
        error "no parasitics of net $net"
    }
    if {![string is double -strict $fingers] || !($fingers > 0 && $fingers < Inf)} {
        error "fingers must be a number over 0, not $fingers"
    }
    set row [dict get $parasitics $net]
    set ratio [expr {double($fingers) / [dict get $row fingers]}]
    set result {}
    foreach part {vss partner} {
        set total [dict get $row c_${part}_ff]
        set core [dict get $row core_${part}_ff]
        dict set result c_$part [expr {(($total - $core) + $core * $ratio) * 1e-15}]
    }
    dict set result c_pin [expr {[dict get $row c_pin_ff] * 1e-15}]
    return $result
}

# make the built file until it equals the committed one, copying it over after each round that differs
proc nenmix::annotate::rounds {count built committed} {
    variable make
    for {set round 1} {$round <= $count} {incr round} {
        puts "annotate: round $round of at most $count, [lindex $make 0] $built"
        if {[catch {exec {*}$make $built >@ stdout 2>@ stderr}]} {
            error "[lindex $make 0] $built failed in round $round"
        }
        set text [bytes $built]
        if {[file exists $committed] && [bytes $committed] eq $text} {
            puts "annotate: round $round, $built equals $committed, a fixed point after $round round[expr {$round > 1 ? "s" : ""}]"
            return $round
        }
        set channel [open $committed wb]
        puts -nonewline $channel $text
        close $channel
        puts "annotate: round $round, $built differs from $committed and was copied over it"
    }
    error "no fixed point in $count rounds; $committed holds the file of round $count"
}

proc nenmix::command::annotate {args} {
    set top [option args -top build/joined/mixer.spice]
    set core [option args -core build/joined/mixer_core.spice]
    set source [option args -sizing build/mixer.sizing.tcl]
    set output [option args -o build/annotate/mixer.parasitics.tsv]
    set rounds [option args -rounds 0]
    set committed [option args -committed design/mixer.parasitics.tsv]
    done $args
    if {![string is integer -strict $rounds] || $rounds < 0} {
        error "-rounds takes a whole number, not $rounds"
    }
    if {$rounds > 0} {
        nenmix::annotate::rounds $rounds $output $committed
        return
    }
    set text [nenmix::annotate::build $top $core [nenmix::sizing::read $source]]
    nenmix::gmid::write $output $text
    puts -nonewline $text
    puts "wrote $output"
}
