namespace eval nenmix::split {
    variable probes {probe_saves probe_rf_gate probe_rf_current probe_if_current probe_rf_devices probe_switch_devices}
    variable agreement_db 0.05
    variable product_db 0.01
}

# the subcircuits of a netlist as a dict by lower-case name of {ports ... cards ...}
proc nenmix::split::subcircuits {text} {
    set cells {}
    set cell ""
    foreach card [nenmix::join::cards $text] {
        set words [regexp -all -inline {\S+} [string tolower $card]]
        switch -- [lindex $words 0] {
            .subckt {
                if {$cell ne ""} {
                    error "subcircuit [lindex $words 1] opens inside $cell"
                }
                set cell [lindex $words 1]
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
                dict set cells $cell [dict create ports $ports cards {}]
            }
            .ends {
                set cell ""
            }
            default {
                if {$cell ne "" && [string match x* [lindex $words 0]]} {
                    dict with cells $cell {lappend cards $card}
                }
            }
        }
    }
    if {$cell ne ""} {
        error "subcircuit $cell has no .ends"
    }
    return $cells
}

# every transistor under cell as {path drain gate source model}, with the nets of cell's
# own ports by their names and every inner net by its path
proc nenmix::split::transistors {cells cell {prefix ""} {outer {}}} {
    set found {}
    foreach card [dict get $cells $cell cards] {
        set device [nenmix::join::instance $card]
        set name [string tolower [dict get $device name]]
        set model [string tolower [dict get $device model]]
        set nets [lmap net [string tolower [dict get $device nets]] {
            expr {[dict exists $outer $net] ? [dict get $outer $net] : "$prefix$net"}
        }]
        if {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "$prefix$name has [llength $nets] nets and $model has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            lappend found {*}[transistors $cells $model $prefix$name. $inner]
        } elseif {[nenmix::join::transistor $model]} {
            lappend found [list $prefix$name {*}[lrange $nets 0 2] $model]
        }
    }
    return $found
}

# the switches, nfets with a channel terminal on either IF port, and the RF pair, nfets with one
# on a switch's other terminal, as a dict: switches by IF port and the pair by gate net, each
# device as {path model}
proc nenmix::split::roles {transistors if_p if_n} {
    set switches [dict create $if_p {} $if_n {}]
    set sources {}
    set paths {}
    foreach device $transistors {
        lassign $device path drain gate source model
        if {![string match *nfet* $model]} {
            continue
        }
        foreach {upper lower} [list $drain $source $source $drain] {
            if {$upper in [list $if_p $if_n] && $path ni $paths} {
                dict lappend switches $upper [list $path $model]
                lappend sources $lower
                lappend paths $path
            }
        }
    }
    set pair {}
    foreach device $transistors {
        lassign $device path drain gate source model
        if {[string match *nfet* $model] && $path ni $paths && ($drain in $sources || $source in $sources)} {
            dict lappend pair $gate [list $path $model]
        }
    }
    dict for {net devices} $switches {
        if {![llength $devices]} {
            error "no switch has a channel terminal on $net"
        }
    }
    if {[dict size $pair] != 2} {
        error "the RF pair under the switches has [dict size $pair] gate nets, not 2: [lsort [dict keys $pair]]"
    }
    dict create switches $switches pair [lsort -stride 2 -index 0 $pair]
}

# the ngspice expression of the first group's summed current less the second's. A device's [id]
# is its channel current in its own forward direction, whichever terminal the netlist calls the
# drain, so a device drawn source side up needs no sign of its own.
proc nenmix::split::difference {instance first second} {
    set terms {}
    foreach group [list $first $second] side {+ -} {
        foreach device $group {
            lassign $device path model
            lappend terms $side@m.$instance.$path.m$model\[id\]
        }
    }
    string trimleft [join $terms ""] +
}

# the four probe settings of the deck for the mixer that its card instance names
proc nenmix::split::settings {cells card} {
    set words [regexp -all -inline {\S+} [string tolower $card]]
    set instance [lindex $words 0]
    set nets [lrange $words 1 end-1]
    if {![dict exists $cells mixer]} {
        error "the netlist defines no mixer"
    }
    set ports [dict get $cells mixer ports]
    if {[llength $ports] != [llength $nets]} {
        error "$instance has [llength $nets] nets and mixer has [llength $ports] ports"
    }
    foreach port {ifp ifn} {
        if {$port ni $ports} {
            error "mixer has no port $port"
        }
    }
    set roles [roles [transistors $cells mixer] ifp ifn]

    # each transistor subcircuit of the PDK holds one device, named m and its model
    set saves [lmap device [concat {*}[dict values [dict get $roles switches]] {*}[dict values [dict get $roles pair]]] {
        lassign $device path model
        string cat @m.$instance.$path.m$model {[id]}
    }]
    set gates [lmap net [dict keys [dict get $roles pair]] {
        set index [lsearch -exact $ports $net]
        expr {$index < 0 ? "v($instance.$net)" : "v([lindex $nets $index])"}
    }]
    set paths [list apply {{instance devices} {
        lmap device $devices {
            lassign $device path model
            string cat m.$instance.$path.m$model
        }
    }} $instance]
    dict create probe_saves "( [join $saves] )" probe_rf_gate "\"[join $gates -]\"" \
        probe_rf_devices "( [join [{*}$paths [concat {*}[dict values [dict get $roles pair]]]]] )" \
        probe_switch_devices "( [join [{*}$paths [concat {*}[dict values [dict get $roles switches]]]]] )" \
        probe_rf_current "\"[difference $instance {*}[dict values [dict get $roles pair]]]\"" \
        probe_if_current "\"[difference $instance [dict get $roles switches ifp] [dict get $roles switches ifn]]\""
}

# the deck's lines with every probe setting taken from the netlist text
proc nenmix::split::fill {lines text} {
    variable probes
    set index [lsearch -regexp -nocase $lines {^x\S+(\s+\S+)+\s+mixer\s*$}]
    if {$index < 0} {
        error "the deck has no card of mixer"
    }
    set settings [settings [subcircuits $text] [lindex $lines $index]]
    foreach index [lsearch -all -regexp $lines {^\s*set\s+probe_\w+\s*=}] {
        regexp {^\s*set\s+(probe_\w+)} [lindex $lines $index] -> name
        if {$name ni $probes} {
            error "the deck sets $name, which is none of [join $probes {, }]"
        }
        lset lines $index "set $name = [dict get $settings $name]"
    }
    return $lines
}

# the chain's product less the gain, in dB, from the figures the deck printed
proc nenmix::split::product_error {figures} {
    set product 1.0
    foreach name {gate_over_pin gm_ms current_ratio rout_ohm} scale {1 1e-3 1 1} {
        set value [nenmix::spice::value $figures $name]
        if {$value <= 0} {
            error "$name is not positive: $value"
        }
        set product [expr {$product * $value * $scale}]
    }
    expr {20 * log10($product) - [nenmix::spice::value $figures gain_db]}
}

# the misses of a split run against the conversion gain bench's run at the same corner
proc nenmix::split::judge {split gain} {
    variable agreement_db
    variable product_db
    set misses {}
    set difference [expr {[nenmix::spice::value $split gain_db] - [nenmix::spice::value $gain gain_db]}]
    if {abs($difference) > $agreement_db} {
        lappend misses [format "gain_db %+.4f dB from the conversion gain bench, beyond %s dB" $difference $agreement_db]
    }
    set error [product_error $split]
    if {abs($error) > $product_db} {
        lappend misses [format "the chain's product %+.4f dB from gain_db, beyond %s dB" $error $product_db]
    }
    return $misses
}
