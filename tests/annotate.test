package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test
set start [pwd]
cd $root

set cases [file join $root tests cases annotate]
set scratch [file join $root build tests annotate]
file delete -force $scratch
file mkdir $scratch
set worked [file join $cases worked]
set counts {rf_pair {fingers 48} quad {fingers 36}}

::tcltest::testConstraint built [expr {[file exists build/joined/mixer.spice] && [file exists build/joined/mixer_core.spice] \
    && [file exists build/mixer.sizing.tcl]}]

# the worked case with one string of one netlist replaced, in the scratch area
proc variant {name cell from to} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach each {mixer mixer_core} {
        set text [nenmix::spice::slurp [file join $::worked $each.spice]]
        if {$each eq $cell} {
            if {[string first $from $text] < 0} {
                error "'$from' is not in the worked $cell"
            }
            set text [string map [list $from $to] $text]
        }
        nenmix::gmid::write [file join $folder $each.spice] $text
    }
    return $folder
}

proc annotated {folder {sizing {}}} {
    if {$sizing eq ""} {
        set sizing $::counts
    }
    nenmix::annotate::build [file join $folder mixer.spice] [file join $folder mixer_core.spice] $sizing
}

proc rows {text} {
    lrange [split [string trimright $text \n] \n] 3 end
}

proc written {name text} {
    set path [file join $::scratch $name.tsv]
    nenmix::gmid::write $path $text
    return $path
}

proc farads {values} {
    lmap value $values {format %.6f [expr {$value * 1e15}]}
}

# sums
test annotate-worked {sums to partner, pin and the rest on the case worked by hand, in the top cell and the core} -body {
    rows [annotated $worked]
} -result [list \
    "rf_gate_p\trf_gate_n\tRFP\trf_pair\t48\t5.000\t2.000\t10.000\t2.000\t1.000" \
    "rf_gate_n\trf_gate_p\tRFN\trf_pair\t48\t4.000\t2.000\t11.000\t2.500\t1.000" \
    "lo_gate_p\tlo_gate_n\tLOP\tquad\t36\t5.000\t1.000\t20.000\t3.000\t0.500" \
    "lo_gate_n\tlo_gate_p\tLON\tquad\t36\t6.000\t1.000\t21.000\t3.500\t0.500" \
    "xcore_switch_p\txcore_switch_n\tnone\tquad\t36\t10.000\t0.250\t0.000\t10.000\t0.250" \
    "xcore_switch_n\txcore_switch_p\tnone\tquad\t36\t10.000\t0.250\t0.000\t10.000\t0.250" \
    "xcore_tail\tnone\tnone\trf_pair\t48\t37.500\t0.000\t0.000\t30.500\t0.000" \
    "IFP\tIFN\tnone\tquad\t36\t12.000\t41.000\t0.000\t3.000\t4.000" \
    "IFN\tIFP\tnone\tquad\t36\t12.000\t41.000\t0.000\t3.000\t4.000"]

test annotate-header {comment lines name the command and the top cell's digest, then the columns} -body {
    lrange [split [annotated $worked] \n] 0 2
} -result [list "# written by nenmix annotate: wiring capacitance in fF of the joined mixer and of mixer_core" \
    "# joined netlist sha256 aa6ed27bbb2f24e56b65eab9934f5ea18c2d6ff7e0ff6454f90fe6f883c4da13" \
    "net\tpartner\tpin\tserves\tfingers\tc_vss_ff\tc_partner_ff\tc_pin_ff\tcore_vss_ff\tcore_partner_ff"]

test annotate-fingers {each row takes the finger count of the device it serves} -body {
    lmap row [rows [annotated $worked {rf_pair {fingers 64} quad {fingers 24}}]] {lrange [split $row \t] 0 4}
} -result {{rf_gate_p rf_gate_n RFP rf_pair 64} {rf_gate_n rf_gate_p RFN rf_pair 64} {lo_gate_p lo_gate_n LOP quad 24}\
    {lo_gate_n lo_gate_p LON quad 24} {xcore_switch_p xcore_switch_n none quad 24} {xcore_switch_n xcore_switch_p none quad 24}\
    {xcore_tail none none rf_pair 64} {IFP IFN none quad 24} {IFN IFP none quad 24}}

test annotate-same-bytes {two runs on the same input give the same bytes} -body {
    expr {[annotated $worked] eq [annotated $worked]}
} -result 1

test annotate-digest {one capacitor changed changes the digest and that net's sums} -body {
    set before [split [annotated $worked] \n]
    set after [split [annotated [variant digest mixer "Cw17 IFP VSS 9e-15" "Cw17 IFP VSS 9.5e-15"]] \n]
    list [expr {[lindex $before 1] ne [lindex $after 1]}] [lindex [split [lindex $after 10] \t] 5]
} -result {1 12.500}

test annotate-device-capacitors {an X line capacitor is no wiring capacitance} -body {
    lindex [split [lindex [rows [annotated $worked]] 7] \t] 6
} -result 41.000

# refused inputs
test annotate-missing-net {a named net missing from the top cell fails} -body {
    annotated [variant missing_net mixer "xcore_switch_n" "xcore_other_n"]
} -returnCodes error -match glob -result {*missing_net/mixer.spice: no wiring capacitor touches net xcore_switch_n}

test annotate-missing-core-net {a named net missing from the core fails} -body {
    annotated [variant missing_core_net mixer_core " tail" " foot"]
} -returnCodes error -match glob -result {*missing_core_net/mixer_core.spice: no wiring capacitor touches net tail}

test annotate-missing-pin {a pin that touches no wiring capacitor fails} -body {
    annotated [variant missing_pin mixer "Cw10 lo_gate_n LON 2.1e-14" "Cw10 lo_gate_n VSS 2.1e-14"]
} -returnCodes error -match glob -result {*no wiring capacitor touches net LON}

test annotate-garbled-value {a garbled value fails} -body {
    annotated [variant garbled_value mixer "Cw9 lo_gate_p VSS 5e-15" "Cw9 lo_gate_p VSS 5e-1x5"]
} -returnCodes error -match glob -result {*'Cw9 lo_gate_p VSS 5e-1x5' has no capacitance that reads as a number*}

test annotate-missing-value {a capacitor line without its value fails} -body {
    annotated [variant missing_value mixer "Cw9 lo_gate_p VSS 5e-15" "Cw9 lo_gate_p VSS"]
} -returnCodes error -match glob -result {*'Cw9 lo_gate_p VSS' is no wiring capacitor*}

test annotate-negative {a negative capacitance fails} -body {
    annotated [variant negative mixer_core "Cw1 RFP VSS 2e-15" "Cw1 RFP VSS -2e-15"]
} -returnCodes error -match glob -result {*mixer_core.spice: 'Cw1 RFP VSS -2e-15' has no capacitance*}

test annotate-zero {a capacitance of 0 is kept} -body {
    lindex [split [lindex [rows [annotated [variant zero mixer_core "Cw1 RFP VSS 2e-15" "Cw1 RFP VSS 0"]]] 0] \t] 8
} -result 0.000

test annotate-other-capacitor {a capacitor not named Cw fails} -body {
    annotated [variant other_capacitor mixer "Cw9 lo_gate_p" "C9 lo_gate_p"]
} -returnCodes error -match glob -result {*'C9 lo_gate_p VSS 5e-15' is no wiring capacitor*}

test annotate-other-card {a card of another kind, a resistor here, fails} -body {
    annotated [variant other_card mixer "Cw9 lo_gate_p VSS 5e-15" "Cw9 lo_gate_p VSS 5e-15\nR0 lo_gate_p lo_gate_p_1 10"]
} -returnCodes error -match glob -result {*unexpected card 'R0 lo_gate_p lo_gate_p_1 10'}

test annotate-magic-title {a netlist not written by joinfingers fails} -body {
    annotated [variant magic_title mixer "* mixer, fingers joined by nenmix from build/extracted/mixer.spice\n" ""]
} -returnCodes error -match glob -result {*the title line is '\* mixer, extracted by Magic', not that of nenmix joinfingers}

test annotate-swapped {the core's netlist in place of the top cell's fails} -body {
    nenmix::annotate::build [file join $worked mixer_core.spice] [file join $worked mixer.spice] $counts
} -returnCodes error -match glob -result {*the netlist is of mixer_core, not mixer}

test annotate-no-ends {a netlist cut before .ends fails} -body {
    annotated [variant no_ends mixer_core ".ends mixer_core" ""]
} -returnCodes error -match glob -result {*no subcircuit mixer_core with .subckt and .ends}

test annotate-missing-file {a missing netlist fails} -body {
    nenmix::annotate::build [file join $scratch none.spice] [file join $worked mixer_core.spice] $counts
} -returnCodes error -match glob -result {*none.spice is missing; make joined writes it}

test annotate-no-counts {a sizing without the quad's finger count fails} -body {
    annotated $worked {rf_pair {fingers 48} quad {length 0.15}}
} -returnCodes error -result {the sizing has no quad fingers}

test annotate-bad-count {a finger count that is not a whole number fails} -body {
    annotated $worked {rf_pair {fingers 47.5} quad {fingers 36}}
} -returnCodes error -result {rf_pair fingers must be a whole number of at least 1, not 47.5}

# reader and scaling
test annotate-read {the reader gives every column by net} -body {
    set parasitics [nenmix::annotate::read [written read [annotated $worked]]]
    list [dict keys $parasitics] [dict get $parasitics IFN]
} -result {{rf_gate_p rf_gate_n lo_gate_p lo_gate_n xcore_switch_p xcore_switch_n xcore_tail IFP IFN}\
    {partner IFP pin none serves quad fingers 36 c_vss_ff 12.000 c_partner_ff 41.000 c_pin_ff 0.000 core_vss_ff 3.000 core_partner_ff 4.000}}

test annotate-scaled-drawn {at the file's finger count the totals come back, in farads} -body {
    set parasitics [nenmix::annotate::read [written scaled [annotated $worked]]]
    set scaled [nenmix::annotate::scaled $parasitics rf_gate_p 48]
    list [dict keys $scaled] [farads [dict values $scaled]]
} -result {{c_vss c_partner c_pin} {5.000000 2.000000 10.000000}}

test annotate-scaled-twice {at twice the count the core's part is added once more and the pin's kept} -body {
    set parasitics [nenmix::annotate::read [written scaled [annotated $worked]]]
    list [farads [dict values [nenmix::annotate::scaled $parasitics rf_gate_p 96]]] \
        [farads [dict values [nenmix::annotate::scaled $parasitics IFP 72]]] \
        [farads [dict values [nenmix::annotate::scaled $parasitics xcore_tail 96]]]
} -result {{7.000000 3.000000 10.000000} {15.000000 45.000000 0.000000} {68.000000 0.000000 0.000000}}

test annotate-scaled-half {at half the count the core's part is halved} -body {
    set parasitics [nenmix::annotate::read [written scaled [annotated $worked]]]
    farads [dict values [nenmix::annotate::scaled $parasitics IFN 18]]
} -result {10.500000 39.000000 0.000000}

test annotate-scaled-unknown {an unknown net fails} -body {
    nenmix::annotate::scaled [nenmix::annotate::read [written scaled [annotated $worked]]] bias 48
} -returnCodes error -result {no parasitics of net bias}

test annotate-scaled-zero {a finger count of 0 fails} -body {
    nenmix::annotate::scaled [nenmix::annotate::read [written scaled [annotated $worked]]] IFP 0
} -returnCodes error -result {fingers must be a number over 0, not 0}

test annotate-read-header {a wrong header fails} -body {
    nenmix::annotate::read [written header [string map {c_pin_ff c_pins_ff} [annotated $worked]]]
} -returnCodes error -match glob -result {*header.tsv: the header is '* c_pins_ff *', not '* c_pin_ff *'}

test annotate-read-number {a value that is no number fails} -body {
    nenmix::annotate::read [written number [string map {41.000 41.0o0} [annotated $worked]]]
} -returnCodes error -match glob -result {*number.tsv: c_partner_ff of IFP is '41.0o0', not a number of at least 0}

test annotate-read-nan {nan is no number} -body {
    nenmix::annotate::read [written nan [string map {37.500 nan} [annotated $worked]]]
} -returnCodes error -match glob -result {*c_vss_ff of xcore_tail is 'nan', not a number*}

test annotate-read-fields {a row with a field missing fails} -body {
    nenmix::annotate::read [written fields [string map {"\t30.500\t0.000" "\t30.500"} [annotated $worked]]]
} -returnCodes error -match glob -result {*'xcore_tail*' has 9 fields, not 10}

test annotate-read-fingers {a row without a whole finger count fails} -body {
    nenmix::annotate::read [written fingers [string map {"\trf_pair\t48\t5.000" "\trf_pair\tmany\t5.000"} [annotated $worked]]]
} -returnCodes error -match glob -result {*fingers of rf_gate_p is 'many', not a whole number of at least 1}

test annotate-read-twice {a net with two rows fails} -body {
    set text [annotated $worked]
    nenmix::annotate::read [written twice "$text[lindex [rows $text] 0]\n"]
} -returnCodes error -match glob -result {*net rf_gate_p has two rows}

test annotate-read-empty {a file with the header and no rows fails} -body {
    nenmix::annotate::read [written empty [join [lrange [split [annotated $worked] \n] 0 2] \n]\n]
} -returnCodes error -match glob -result {*empty.tsv: no rows}

test annotate-read-missing {a missing file fails} -body {
    nenmix::annotate::read [file join $scratch none.tsv]
} -returnCodes error -match glob -result {parasitics file * is missing; nenmix annotate writes it}

# rounds, with a small makefile whose built file is copied from a source
proc rounds {name source committed} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    nenmix::gmid::write [file join $folder Makefile] ".PHONY: built\nbuilt:\n\t@cp $source built\n"
    nenmix::gmid::write [file join $folder committed] $committed
    set saved $nenmix::annotate::make
    set nenmix::annotate::make [list make -s -C $folder]
    try {
        cd $folder
        list [nenmix::annotate::rounds 3 built committed] [nenmix::spice::slurp committed]
    } finally {
        set nenmix::annotate::make $saved
        cd $::root
    }
}

test annotate-rounds-fixed {a committed file that already equals the built one ends the first round} -body {
    rounds fixed /dev/null ""
} -output {*round 1, built equals committed*} -match glob -result {1 {}}

test annotate-rounds-copied {a differing committed file is replaced, and the second round finds the fixed point} -body {
    nenmix::gmid::write [file join $scratch copied_source] "a\n"
    rounds copied [file join $scratch copied_source] "b\n"
} -output {*round 1, built differs from committed and was copied over it*round 2, built equals committed*} -match glob \
    -result [list 2 "a\n"]

test annotate-rounds-none {a built file that changes every round fails after three rounds} -body {
    set folder [file join $scratch none]
    file mkdir $folder
    nenmix::gmid::write [file join $folder Makefile] ".PHONY: built\nbuilt:\n\t@echo round >> count && cp count built\n"
    nenmix::gmid::write [file join $folder committed] ""
    set saved $nenmix::annotate::make
    set nenmix::annotate::make [list make -s -C $folder]
    try {
        cd $folder
        nenmix::annotate::rounds 3 built committed
    } finally {
        set nenmix::annotate::make $saved
        cd $root
    }
} -output {*round 3, built differs*} -match glob -returnCodes error -result {no fixed point in 3 rounds; committed holds the file of round 3}

test annotate-rounds-failed-make {a make that fails stops the rounds} -body {
    set folder [file join $scratch failed]
    file mkdir $folder
    nenmix::gmid::write [file join $folder Makefile] ".PHONY: built\nbuilt:\n\t@false\n"
    set saved $nenmix::annotate::make
    set nenmix::annotate::make [list make -s -C $folder]
    try {
        nenmix::annotate::rounds 3 built committed
    } finally {
        set nenmix::annotate::make $saved
    }
} -output {*round 1 of at most 3*} -match glob -returnCodes error -result {make built failed in round 1}

# the real build
test annotate-built-twice {two nenmix annotate runs on the built netlists write the same bytes} -constraints built -body {
    foreach name {first second} {
        exec tclsh bin/nenmix annotate -o [file join $scratch built_$name.tsv]
    }
    expr {[nenmix::annotate::bytes [file join $scratch built_first.tsv]] eq [nenmix::annotate::bytes [file join $scratch built_second.tsv]]}
} -result 1

cd $start
::tcltest::cleanupTests
