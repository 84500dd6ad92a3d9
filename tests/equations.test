package require tcltest
::tcltest::configure {*}$argv
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nenmix
namespace import ::tcltest::test
namespace path nenmix::equations

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "near" : "$value against $expected"}
}

# each case against a hand calculation written out below, 2/pi = 0.636620

test equations-gain-1 {conversion gain is (2/pi) gm3 (rds1 || RL)} -body {
    # rds1 || RL = 5000 * 500 / 5500 = 454.545 ohm; 0.636620 * 0.01 * 454.545 = 2.89373
    near [conversion_gain -gm3 0.01 -rds1 5000 -rl 500] 2.89373 1e-5
} -result near

test equations-gain-2 {whole-number arguments are not divided as integers} -body {
    # 2 * 1 / 3 = 0.666667 ohm; 0.636620 * 1 * 0.666667 = 0.424413
    near [conversion_gain -gm3 1 -rds1 2 -rl 1] 0.424413 1e-5
} -result near

test equations-gain-3 {decibels of a voltage ratio} -body {
    # 20 * log10(2.89373) = 20 * 0.461458 = 9.22916
    near [decibels 2.89373] 9.22916 1e-5
} -result near

test equations-g-1 {G = 2 gm1 gm2 / (gm1 + gm2), in both orders} -body {
    # 2 * 0.004 * 0.006 / 0.010 = 0.0048
    list [near [switch_g -gm1 0.004 -gm2 0.006] 0.0048 1e-12] [near [switch_g -gm1 0.006 -gm2 0.004] 0.0048 1e-12]
} -result {near near}

test equations-nf-1 {SSB noise factor of equation 5} -body {
    # alpha/c^2 = 0.9 / 0.36 = 2.5
    # numerator: 2 (1.5 + 20 * 0.01) 0.9 * 0.01 = 0.0306; 1.2 * 0.0048 = 0.00576;
    #   4 * 30 * 0.0048^2 = 0.0027648; 1 / 500 = 0.002; sum 0.0411248
    # denominator: 50 * 0.36 * 0.01^2 = 0.0018; 0.0411248 / 0.0018 = 22.8471
    # F = 25.3471, NF = 10 log10(25.3471) = 14.0393 dB
    set arguments {-alpha 0.9 -c 0.6 -gamma3 1.5 -rg3 20 -gm3 0.01 -gamma1 1.2 -gm1 0.004 -gm2 0.006 -rg1 30 -rl 500 -rs 50}
    list [near [noise_factor_ssb {*}$arguments] 25.3471 1e-5] [near [nf_ssb_db {*}$arguments] 14.0393 1e-5]
} -result {near near}

test equations-nf-2 {a larger RF pair gm lowers the noise factor} -body {
    set arguments {-alpha 0.9 -c 0.6 -gamma3 1.5 -rg3 20 -gamma1 1.2 -gm1 0.004 -gm2 0.006 -rg1 30 -rl 500 -rs 50}
    expr {[noise_factor_ssb {*}$arguments -gm3 0.02] < [noise_factor_ssb {*}$arguments -gm3 0.01]}
} -result 1

test equations-nf-3 {DSB is 3.01 dB under SSB for equal sideband gains} -body {
    # 10 log10(10 / 2) = 6.98970
    near [dsb_from_ssb 10.0] 6.98970 1e-5
} -result near

test equations-nf-4 {an SSB figure under 3.01 dB has no DSB figure} -body {
    dsb_from_ssb 2.0
} -returnCodes error -result {dsb_from_ssb: an SSB noise figure of 2.0 dB gives a DSB noise factor under 1}

test equations-lna-1 {Q_in = 1 / (2 omega0 Cgs Rs)} -body {
    # omega0 = 2 pi 2.4 GHz = 1.50796e10; 2 * 1.50796e10 * 200 fF * 50 = 0.301593; 1 / 0.301593 = 3.31573
    near [lna_q -omega0 [expr {2 * acos(-1) * 2.4e9}] -cgs 200e-15 -rs 50] 3.31573 1e-5
} -result near

test equations-lna-2 {LNA noise factor of equation 1 with |c| = 0.55} -body {
    # chi_d = 0.8 sqrt(4 / (5 * 2)) = 0.8 * 0.632456 = 0.505964, chi_d^2 = 0.256
    # bracket: 1 - 2 * 0.55 * 0.505964 + (4 * 4 + 1) * 0.256 = 1 - 0.556561 + 4.352 = 4.795439
    # prefactor: (1.5e10 / 1.5e11) * 2 / (0.8 * 2 * 2) = 0.1 * 0.625 = 0.0625; F = 1 + 0.299715 = 1.299715
    near [lna_noise_factor -omega0 1.5e10 -omegat 1.5e11 -gamma 2 -alpha 0.8 -delta 4 -q 2] 1.299715 1e-6
} -result near

test equations-lna-3 {the correlation coefficient can be given} -body {
    # |c| = 0.4: bracket 1 - 0.404771 + 4.352 = 4.947229; F = 1 + 0.0625 * 4.947229 = 1.309202
    near [lna_noise_factor -omega0 1.5e10 -omegat 1.5e11 -gamma 2 -alpha 0.8 -delta 4 -q 2 -c 0.4] 1.309202 1e-6
} -result near

test equations-flicker-1 {switch flicker: (2/pi I / A)^2 times the gate density} -body {
    # 0.636620 * 0.8 mA / 0.57 V = 8.93502e-4; squared 7.98346e-7; times 2e-16 = 1.59669e-22 A^2/Hz
    near [switch_flicker -current 0.8e-3 -amplitude 0.57 -density 2e-16] 1.59669e-22 1e-5
} -result near

test equations-coupling-1 {coupling ratio of 1 pF into 100 fF with 20 kohm bias, 25 ohm source, 2.4 GHz} -body {
    # omega = 1.50796e10; omega R C = 20e3 * 100e-15 * 1.50796e10 = 30.1593
    # load = 20e3 / (1 + j 30.1593) = 21.9638 - j 662.409; 1 / (omega 1 pF) = 66.3146
    # total = 46.9638 - j 728.724; |load| / |total| = 662.773 / 730.236 = 0.907616
    near [coupling_ratio -frequency 2.4e9 -capacitor 1e-12 -load 100e-15 -bias 20e3 -source 25] 0.907616 1e-5
} -result near

test equations-coupling-2 {a larger coupling capacitor passes more} -body {
    set arguments {-frequency 2.4e9 -load 100e-15 -bias 20e3 -source 25}
    expr {[coupling_ratio {*}$arguments -capacitor 2e-12] > [coupling_ratio {*}$arguments -capacitor 1e-12]}
} -result 1

test equations-pole-1 {IF pole and its loss at 10 MHz} -body {
    # 1 / (2 pi 500 * 3.3 pF) = 1 / 1.03673e-8 = 96.4575 MHz
    # 1 / sqrt(1 + (10 / 96.4575)^2) = 1 / sqrt(1.010748) = 0.994669
    set pole [if_pole -resistance 500 -capacitance 3.3e-12]
    list [near $pole 96.4575e6 1e-5] [near [pole_loss -frequency 10e6 -pole $pole] 0.994669 1e-5]
} -result {near near}

# arguments that can't be used
foreach {name value} {zero 0 negative -0.01 word gain empty {} nan NaN infinite Inf} {
    test equations-argument-$name "a $name argument fails" -body {
        conversion_gain -gm3 $value -rds1 5000 -rl 500
    } -returnCodes error -result "conversion_gain: -gm3 must be a positive number, not '$value'"
}

test equations-argument-missing {a missing argument fails, naming it} -body {
    noise_factor_ssb -alpha 0.9 -c 0.6 -gamma3 1.5 -rg3 20 -gm3 0.01 -gamma1 1.2 -gm1 0.004 -gm2 0.006 -rg1 30 -rs 50
} -returnCodes error -result {noise_factor_ssb: -rl is missing}

test equations-argument-unknown {an unknown argument fails} -body {
    if_pole -resistance 500 -capacitance 3.3e-12 -inductance 1e-9
} -returnCodes error -result {if_pole: unknown argument -inductance; it takes -resistance, -capacitance}

test equations-argument-odd {an argument without a value fails} -body {
    pole_loss -frequency 10e6 -pole
} -returnCodes error -match glob -result {pole_loss: arguments come in pairs*}

test equations-argument-decibels {decibels of zero fail} -body {
    decibels 0
} -returnCodes error -result {decibels: a voltage ratio must be a positive number, not '0'}

test equations-argument-dsb {a word for the SSB figure fails} -body {
    dsb_from_ssb high
} -returnCodes error -result {dsb_from_ssb: the SSB noise figure must be a number in dB, not 'high'}

::tcltest::cleanupTests
