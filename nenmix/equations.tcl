namespace eval nenmix::equations {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]
}

# named arguments, every one given and a positive number
proc nenmix::equations::arguments {procedure names given {defaults {}}} {
    if {[llength $given] % 2} {
        error "$procedure: arguments come in pairs: $given"
    }
    set values $defaults
    foreach {option value} $given {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || $name ni $names} {
            error "$procedure: unknown argument $option; it takes [join [lmap name $names {string cat - $name}] {, }]"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$procedure: -$name is missing"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "$procedure: -$name must be a positive number, not '$value'"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc nenmix::equations::parallel {a b} {
    expr {double($a) * $b / ($a + $b)}
}

# "A 5.2GHz RF Front-End", section III-B, equation 6, as a magnitude
proc nenmix::equations::conversion_gain {args} {
    variable pi
    set v [arguments conversion_gain {gm3 rds1 rl} $args]
    expr {2.0 / $pi * [dict get $v gm3] * [parallel [dict get $v rds1] [dict get $v rl]]}
}

proc nenmix::equations::decibels {ratio} {
    if {![string is double -strict $ratio] || !($ratio > 0 && $ratio < Inf)} {
        error "decibels: a voltage ratio must be a positive number, not '$ratio'"
    }
    expr {20.0 * log10($ratio)}
}

proc nenmix::equations::switch_g {args} {
    set v [arguments switch_g {gm1 gm2} $args]
    set gm1 [dict get $v gm1]
    set gm2 [dict get $v gm2]
    expr {2.0 * $gm1 * $gm2 / ($gm1 + $gm2)}
}

# section III-B, equation 5, as printed there; the noise factor, not in dB
proc nenmix::equations::noise_factor_ssb {args} {
    set v [arguments noise_factor_ssb {alpha c gamma3 rg3 gm3 gamma1 gm1 gm2 rg1 rl rs} $args]
    dict with v {}
    set g [switch_g -gm1 $gm1 -gm2 $gm2]
    set numerator [expr {2.0 * ($gamma3 + $rg3 * $gm3) * $alpha * $gm3 + $gamma1 * $g + 4.0 * $rg1 * $g * $g + 1.0 / $rl}]
    expr {$alpha / ($c * $c) + $numerator / ($rs * $c * $c * $gm3 * $gm3)}
}

proc nenmix::equations::nf_ssb_db {args} {
    expr {10.0 * log10([noise_factor_ssb {*}$args])}
}

# equal gains in both sidebands double the signal against the same output noise
proc nenmix::equations::dsb_from_ssb {nf_ssb_db} {
    if {![string is double -strict $nf_ssb_db] || !(abs($nf_ssb_db) < Inf)} {
        error "dsb_from_ssb: the SSB noise figure must be a number in dB, not '$nf_ssb_db'"
    }
    set factor [expr {pow(10.0, $nf_ssb_db / 10.0) / 2.0}]
    if {$factor < 1.0} {
        error "dsb_from_ssb: an SSB noise figure of $nf_ssb_db dB gives a DSB noise factor under 1"
    }
    expr {10.0 * log10($factor)}
}

# section III-A, equation 2
proc nenmix::equations::lna_q {args} {
    set v [arguments lna_q {omega0 cgs rs} $args]
    expr {1.0 / (2.0 * [dict get $v omega0] * [dict get $v cgs] * [dict get $v rs])}
}

# section III-A, equation 1, with |c| = 0.55 for c = -j0.55 unless given
proc nenmix::equations::lna_noise_factor {args} {
    set v [arguments lna_noise_factor {omega0 omegat gamma alpha delta q c} $args {c 0.55}]
    dict with v {}
    set chi [expr {$alpha * sqrt($delta / (5.0 * $gamma))}]
    expr {1.0 + $omega0 / $omegat * $gamma / ($alpha * 2.0 * $q) \
        * (1.0 - 2.0 * $c * $chi + (4.0 * $q * $q + 1.0) * $chi * $chi)}
}

# extensions

# Darabi and Abidi: a switching pair carrying current, driven by a sine of the given peak
# differential amplitude, turns the differential gate noise density (V^2/Hz) into output current
# density (A^2/Hz) of (2/pi * I / A)^2 times that density
proc nenmix::equations::switch_flicker {args} {
    variable pi
    set v [arguments switch_flicker {current amplitude density} $args]
    set transfer [expr {2.0 / $pi * [dict get $v current] / [dict get $v amplitude]}]
    expr {$transfer * $transfer * [dict get $v density]}
}

# |v_gate / v_emf| of a coupling capacitor from a source resistance into a gate
# capacitance with its bias resistor to an ac ground
proc nenmix::equations::coupling_ratio {args} {
    variable pi
    set v [arguments coupling_ratio {frequency capacitor load bias source} $args]
    dict with v {}
    set omega [expr {2.0 * $pi * $frequency}]

    # load: bias / (1 + j omega bias load)
    set denominator [expr {1.0 + pow($omega * $bias * $load, 2)}]
    set load_re [expr {$bias / $denominator}]
    set load_im [expr {-$omega * $bias * $bias * $load / $denominator}]
    set total_re [expr {$load_re + $source}]
    set total_im [expr {$load_im - 1.0 / ($omega * $capacitor)}]
    expr {hypot($load_re, $load_im) / hypot($total_re, $total_im)}
}

proc nenmix::equations::if_pole {args} {
    variable pi
    set v [arguments if_pole {resistance capacitance} $args]
    expr {1.0 / (2.0 * $pi * [dict get $v resistance] * [dict get $v capacitance])}
}

proc nenmix::equations::pole_loss {args} {
    set v [arguments pole_loss {frequency pole} $args]
    expr {1.0 / sqrt(1.0 + pow([dict get $v frequency] / [dict get $v pole], 2))}
}
