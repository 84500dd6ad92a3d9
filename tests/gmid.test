package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test

set cases [file join $root tests cases gmid]
set scratch [file join $root build tests gmid]
file delete -force $scratch
file mkdir $scratch

proc use {folder} {
    nenmix::gmid::folder $folder
}

# a copy of the cut tables with one file changed by a string map or a line filter
proc altered {name change} {
    set folder [file join $::scratch altered]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $::cases *.tsv] {
        file copy $path $folder
    }
    set path [file join $folder $name]
    set text [nenmix::spice::slurp $path]
    set channel [open $path w]
    puts -nonewline $channel [apply [list text $change] $text]
    close $channel
    use $folder
    return $path
}

# the committed row of the cut at a gate, drain and source voltage, as a dict
proc row {vgs vds vsb} {
    set lines [split [nenmix::spice::slurp [file join $::cases nfet_01v8_l0p15_tt_27.tsv]] \n]
    foreach line $lines {
        set fields [split $line \t]
        if {[lrange $fields 0 2] eq [list $vgs $vds $vsb]} {
            set row {}
            foreach name $nenmix::gmid::columns value $fields {
                dict set row $name [expr {double($value)}]
            }
            return $row
        }
    }
    error "no row $vgs $vds $vsb"
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b) ? "near" : "$a against $b"}
}

proc cut {args} {
    nenmix::gmid::point nfet_01v8 0.15 tt_27 {*}$args
}

use $cases

# names

test gmid-name-1 {table names write the length's point as p and a minus as m} -body {
    list [nenmix::gmid::file_name nfet_01v8 0.15 [nenmix::gmid::corner ss -40]] \
        [nenmix::gmid::file_name nfet_01v8 0.3 [nenmix::gmid::corner tt 27]] \
        [nenmix::gmid::file_name pfet_01v8 0.35 [nenmix::gmid::corner ff 125]] \
        [nenmix::gmid::pnp_file w3p40 fs_m40]
} -result {nfet_01v8_l0p15_ss_m40.tsv nfet_01v8_l0p3_tt_27.tsv pfet_01v8_l0p35_ff_125.tsv pnp_05v5_w3p40_fs_m40.tsv}

test gmid-name-2 {an unknown process corner fails} -body {
    nenmix::gmid::corner nokit 27
} -returnCodes error -result {no process corner nokit; the corners are tt, ss, ff, sf, fs}

test gmid-name-3 {a corner name splits into process and temperature} -body {
    list [nenmix::gmid::split_corner ss_m40] [nenmix::gmid::split_corner ff_125]
} -result {{ss -40} {ff 125}}

# lookups on the cut

test gmid-lookup-1 {a grid point returns its row} -body {
    set point [cut -vds 0.9 -vsb 0.2 -vgs 0.5]
    set expected [row 0.500 0.9 0.2]
    lmap name $nenmix::gmid::columns {expr {abs([dict get $point $name] - [dict get $expected $name]) <= 1e-12 * abs([dict get $expected $name])}}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test gmid-lookup-2 {halfway along V_GS, I_D/W is the geometric mean and gm/I_D the mean} -body {
    set point [cut -vds 0.9 -vsb 0.0 -vgs 0.705]
    set low [row 0.700 0.9 0.0]
    set high [row 0.710 0.9 0.0]
    list [near [dict get $point id_w] [expr {sqrt([dict get $low id_w] * [dict get $high id_w])}] 1e-9] \
        [near [dict get $point gm_id] [expr {([dict get $low gm_id] + [dict get $high gm_id]) / 2}] 1e-9]
} -result {near near}

test gmid-lookup-3 {halfway between two source-bulk voltages gm/I_D is the mean of both curves} -body {
    set point [cut -vds 0.2 -vsb 0.1 -vgs 0.6]
    near [dict get $point gm_id] [expr {([dict get [row 0.600 0.2 0.0] gm_id] + [dict get [row 0.600 0.2 0.2] gm_id]) / 2}] 1e-9
} -result near

test gmid-lookup-7 {gmb/I_D, C_gs/W and V_DS,sat are the means halfway along V_GS and halfway between two drain voltages} -body {
    set along [cut -vds 0.15 -vsb 0.2 -vgs 0.705]
    set low [row 0.700 0.15 0.2]
    set high [row 0.710 0.15 0.2]
    set across [cut -vds 0.125 -vsb 0.2 -vgs 0.7]
    set first [row 0.700 0.1 0.2]
    lmap name {gmb_id cgs_w vdsat} {
        list [near [dict get $along $name] [expr {([dict get $low $name] + [dict get $high $name]) / 2}] 1e-9] \
            [near [dict get $across $name] [expr {([dict get $first $name] + [dict get $low $name]) / 2}] 1e-9]
    }
} -result {{near near} {near near} {near near}}

test gmid-lookup-4 {a point given by I_D/W of a row lands on that row} -body {
    set expected [row 0.650 0.9 0.2]
    set point [cut -vds 0.9 -vsb 0.2 -id_w [dict get $expected id_w]]
    list [format %.6f [dict get $point vgs]] [near [dict get $point gm_id] [dict get $expected gm_id] 1e-9]
} -result {0.650000 near}

test gmid-lookup-5 {a point given by gm/I_D of a row lands on that row} -body {
    set expected [row 0.800 0.2 0.0]
    set point [cut -vds 0.2 -vsb 0.0 -gm_id [dict get $expected gm_id]]
    list [format %.6f [dict get $point vgs]] [near [dict get $point id_w] [dict get $expected id_w] 1e-9]
} -result {0.800000 near}

test gmid-lookup-6 {one column by name} -body {
    use $cases
    near [nenmix::gmid::lookup nfet_01v8 0.15 tt_27 ft -vds 0.9 -vsb 0.0 -vgs 0.8] [dict get [row 0.800 0.9 0.0] ft] 1e-12
} -result near

# gm/I_D peaks at low V_GS; the lookup takes the falling side, wherever the peak is
test gmid-peak-1 {the peak first, then falling} -body {
    nenmix::gmid::locate {gm_id {25.0 20.0 15.0 10.0}} gm_id 22.0 test
} -result {0 0.6}

test gmid-peak-2 {a rise to the peak, then falling} -body {
    nenmix::gmid::locate {gm_id {20.0 25.0 15.0 10.0}} gm_id 22.0 test
} -result {1 0.3}

test gmid-peak-3 {a value above the peak fails} -body {
    nenmix::gmid::locate {gm_id {20.0 25.0 15.0 10.0}} gm_id 25.5 test
} -returnCodes error -result {test: gm_id 25.5 /V is outside the curve's 10.0 to 25.0 /V}

# edges of the grid
test gmid-edge-1 {the last source-bulk voltage of the grid is inside} -body {
    format %.4f [dict get [cut -vds 0.9 -vsb 0.2 -vgs 0.6] vsb]
} -result 0.2000

test gmid-edge-2 {just past the last source-bulk voltage fails, naming V_SB} -body {
    cut -vds 0.9 -vsb 0.200001 -vgs 0.6
} -returnCodes error -result {nfet_01v8 l 0.15 at tt_27: vsb 0.200001 V is outside the table's 0.0 to 0.2 V}

test gmid-edge-3 {just below the first source-bulk voltage fails} -body {
    cut -vds 0.9 -vsb -0.000001 -vgs 0.6
} -returnCodes error -match glob -result {*vsb -0.000001 V is outside the table's 0.0 to 0.2 V}

test gmid-edge-4 {just under the lowest drain voltage fails, naming V_DS} -body {
    cut -vds 0.099999 -vsb 0.0 -vgs 0.6
} -returnCodes error -match glob -result {*vds 0.099999 V is outside the table's 0.1 to 1.5 V}

test gmid-edge-5 {the highest drain voltage is inside, just over it fails} -body {
    list [format %.4f [dict get [cut -vds 1.5 -vsb 0.0 -vgs 0.6] vds]] [catch {cut -vds 1.500001 -vsb 0.0 -vgs 0.6} message] $message
} -result {1.5000 1 {nfet_01v8 l 0.15 at tt_27: vds 1.500001 V is outside the table's 0.1 to 1.5 V}}

test gmid-edge-6 {both ends of the gate axis are inside, just past either fails} -body {
    list [format %.3f [dict get [cut -vds 0.9 -vsb 0.0 -vgs 0.3] vgs]] \
        [format %.3f [dict get [cut -vds 0.9 -vsb 0.0 -vgs 0.9] vgs]] \
        [catch {cut -vds 0.9 -vsb 0.0 -vgs 0.900001} message] $message \
        [catch {cut -vds 0.9 -vsb 0.0 -vgs 0.299999}]
} -result {0.300 0.900 1 {nfet_01v8 l 0.15 at tt_27, vds 0.9 vsb 0.0: vgs 0.900001 V is outside the table's 0.3 to 0.9 V} 1}

test gmid-edge-7 {a current density past the curve fails, naming I_D/W} -body {
    set top [dict get [row 0.900 0.2 0.0] id_w]
    list [near [dict get [cut -vds 0.2 -vsb 0.0 -id_w $top] id_w] $top 1e-9] \
        [catch {cut -vds 0.2 -vsb 0.0 -id_w [expr {$top * 1.000001}]} message] [string match {*id_w * A/m is outside the curve's*} $message]
} -result {near 1 1}

test gmid-edge-8 {a gm/I_D below the curve's lowest fails, naming gm/I_D} -body {
    cut -vds 0.2 -vsb 0.0 -gm_id 1.0
} -returnCodes error -match glob -result {*gm_id 1.0 /V is outside the curve's*}

# calls that can't be answered
test gmid-call-1 {a missing drain voltage fails} -body {
    cut -vsb 0.0 -vgs 0.6
} -returnCodes error -result {a point needs -vds}

test gmid-call-2 {two ways of giving the point fail} -body {
    cut -vds 0.9 -vsb 0.0 -vgs 0.6 -id_w 1.0
} -returnCodes error -result {a point is given by exactly one of -vgs, -gm_id, -id_w}

test gmid-call-3 {an unknown option fails} -body {
    cut -vds 0.9 -vsb 0.0 -vgs 0.6 -vbs 0.1
} -returnCodes error -match glob -result {unknown option -vbs*}

test gmid-call-4 {an unknown column fails} -body {
    use $cases
    nenmix::gmid::lookup nfet_01v8 0.15 tt_27 gm -vds 0.9 -vsb 0.0 -vgs 0.6
} -returnCodes error -match glob -result {no column gm; *}

test gmid-call-5 {a word for a voltage fails} -body {
    cut -vds 0.9 -vsb low -vgs 0.6
} -returnCodes error -result {nfet_01v8 l 0.15 at tt_27: vsb 'low' is not a number}

test gmid-call-6 {a missing corner fails, naming the table} -body {
    use $cases
    nenmix::gmid::point nfet_01v8 0.15 ss_m40 -vds 0.9 -vsb 0.0 -vgs 0.6
} -returnCodes error -match glob -result {table */nfet_01v8_l0p15_ss_m40.tsv is missing}

# tables that can't be read
test gmid-table-1 {a garbled number fails, naming the line and column} -body {
    altered nfet_01v8_l0p15_tt_27.tsv {string map {2.561172e+01 2.56ll72e+01} $text}
    cut -vds 0.9 -vsb 0.0 -vgs 0.6
} -cleanup {use $cases} -returnCodes error -match glob -result {*nfet_01v8_l0p15_tt_27.tsv line 8: gm_id '2.56ll72e+01' is not a number}

test gmid-table-2 {a file cut off inside a row fails} -body {
    altered nfet_01v8_l0p15_tt_27.tsv {string range $text 0 [string last \t [string trimright $text]]-1}
    cut -vds 0.9 -vsb 0.0 -vgs 0.6
} -cleanup {use $cases} -returnCodes error -match glob -result {*line 1349: 12 values for 13 columns}

test gmid-table-3 {a file cut off between rows leaves its last curve short} -body {
    altered nfet_01v8_l0p15_tt_27.tsv {join [lrange [split $text \n] 0 end-20] \n}
    cut -vds 0.9 -vsb 0.0 -vgs 0.6
} -cleanup {use $cases} -returnCodes error -match glob -result {*the curve at vds 1.5 vsb 0.2 has 42 points, not the 61 of the first curve}

test gmid-table-4 {a file without a whole curve fails} -body {
    altered nfet_01v8_l0p15_tt_27.tsv {join [lsearch -all -inline -not -glob [split $text \n] "*\t0.2\t0.2\t*"] \n}
    cut -vds 0.9 -vsb 0.0 -vgs 0.6
} -cleanup {use $cases} -returnCodes error -match glob -result {*has no curve at vds 0.2 vsb 0.2}

test gmid-table-5 {a wrong column line fails} -body {
    altered nfet_01v8_l0p15_tt_27.tsv {string map [list "\tgm_id\tgmb_id" "\tgmb_id\tgm_id"] $text}
    cut -vds 0.9 -vsb 0.0 -vgs 0.6
} -cleanup {use $cases} -returnCodes error -match glob -result {*the columns are 'vgs vds vsb id_w gmb_id gm_id *', not 'vgs vds vsb id_w gm_id gmb_id *'}

test gmid-table-6 {an empty file fails} -body {
    altered nfet_01v8_l0p15_tt_27.tsv {string cat}
    cut -vds 0.9 -vsb 0.0 -vgs 0.6
} -cleanup {use $cases} -returnCodes error -match glob -result {*has no column line}

test gmid-table-7 {a current density that is not positive fails} -body {
    altered nfet_01v8_l0p15_tt_27.tsv {string map {"\t1.378748e-04\t" "\t-1.378748e-04\t"} $text}
    cut -vds 0.9 -vsb 0.0 -vgs 0.6
} -cleanup {use $cases} -returnCodes error -match glob -result {*id_w -1.378748e-04 at vgs 0.300 vds 0.2 vsb 0.0 is not positive}

test gmid-table-8 {a table written before gmb_id, cgs_w and vdsat fails, naming its columns} -body {
    altered nfet_01v8_l0p15_tt_27.tsv {
        join [lmap line [split $text \n] {
            if {[string match #* $line] || $line eq ""} {
                set line
            } else {
                join [lreplace [lreplace [split $line \t] 8 9] 5 5] \t
            }
        }] \n
    }
    cut -vds 0.9 -vsb 0.0 -vgs 0.6
} -cleanup {use $cases} -returnCodes error -match glob -result {*the columns are 'vgs vds vsb id_w gm_id gds_id cgg_w ft sid_10meg_w sid_1g_w', not *}

test gmid-table-9 {a table written before vdsat fails, naming its columns} -body {
    altered nfet_01v8_l0p15_tt_27.tsv {
        join [lmap line [split $text \n] {
            if {[string match #* $line] || $line eq ""} {
                set line
            } else {
                join [lreplace [split $line \t] 9 9] \t
            }
        }] \n
    }
    cut -vds 0.9 -vsb 0.0 -vgs 0.6
} -cleanup {use $cases} -returnCodes error -match glob -result {*the columns are 'vgs vds vsb id_w gm_id gmb_id gds_id cgg_w cgs_w ft sid_10meg_w sid_1g_w', not *}

test gmid-table-10 {a V_DS,sat of zero fails} -body {
    altered nfet_01v8_l0p15_tt_27.tsv {string map {"\t9.139199e-02\t" "\t0.000000e+00\t"} $text}
    cut -vds 0.9 -vsb 0.0 -vgs 0.6
} -cleanup {use $cases} -returnCodes error -match glob -result {*vdsat 0.000000e+00 at vgs 0.800 vds 0.9 vsb 0.0 is not positive}

# pnp
test gmid-pnp-1 {V_BE at a row of the table and halfway in log current} -body {
    use $cases
    set low [nenmix::gmid::vbe w0p68 tt_27 2.511886e-06]
    set high [nenmix::gmid::vbe w0p68 tt_27 3.162278e-06]
    set middle [nenmix::gmid::vbe w0p68 tt_27 [expr {sqrt(2.511886e-06 * 3.162278e-06)}]]
    list [format %.6f $low] [near $middle [expr {($low + $high) / 2}] 1e-9]
} -result {0.768798 near}

test gmid-pnp-2 {delta V_BE is the small device less the large one} -body {
    use $cases
    format %.6f [nenmix::gmid::delta_vbe tt_27 1e-6]
} -result [format %.6f [expr {0.742539 - 0.679573}]]

test gmid-pnp-3 {a current just past the table fails, naming ie} -body {
    use $cases
    list [format %.6f [nenmix::gmid::vbe w3p40 tt_27 1e-5]] \
        [catch {nenmix::gmid::vbe w3p40 tt_27 1.00001e-5} message] $message \
        [catch {nenmix::gmid::vbe w3p40 tt_27 0.99999e-6}]
} -result {0.740293 1 {pnp_05v5 w3p40 at tt_27: ie 1.00001e-5 A is outside the table's 1.000000e-06 to 1.000000e-05 A} 1}

test gmid-pnp-4 {a garbled pnp table fails} -body {
    altered pnp_05v5_w3p40_tt_27.tsv {string map {0.709780 0.7O9780} $text}
    nenmix::gmid::vbe w3p40 tt_27 3e-6
} -cleanup {use $cases} -returnCodes error -match glob -result {*line 12: vbe '0.7O9780' is not a number}

test gmid-pnp-5 {a missing pnp table fails} -body {
    use $cases
    nenmix::gmid::delta_vbe ss_m40 3e-6
} -returnCodes error -match glob -result {table */pnp_05v5_w0p68_ss_m40.tsv is missing}

# derived noise figures against a hand calculation from the row at vgs 0.8, vds 0.9, vsb 0.0
test gmid-noise-1 {gamma is the 1 GHz density over 4kT gm} -body {
    use $cases
    set row [row 0.800 0.9 0.0]
    set gm_w [expr {[dict get $row gm_id] * [dict get $row id_w]}]
    near [nenmix::gmid::gamma nfet_01v8 0.15 tt_27 -vds 0.9 -vsb 0.0 -vgs 0.8] \
        [expr {[dict get $row sid_1g_w] / (4 * 1.380649e-23 * 300.15 * $gm_w)}] 1e-9
} -result near

test gmid-noise-2 {the flicker part is the 10 MHz density less the 1 GHz one} -body {
    use $cases
    set row [row 0.800 0.9 0.0]
    near [nenmix::gmid::flicker nfet_01v8 0.15 tt_27 -vds 0.9 -vsb 0.0 -vgs 0.8] \
        [expr {[dict get $row sid_10meg_w] - [dict get $row sid_1g_w]}] 1e-9
} -result near

# reading a run's output
proc output {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test gmid-output-1 {wrdata columns are read by their names, headers repeated} -body {
    nenmix::gmid::read_columns [output good.txt " frequency gate x\n 1e7 0.1 2.0\n frequency gate x\n 1e9 0.1 3.0\n"]
} -result {frequency {1e7 1e9} gate {0.1 0.1} x {2.0 3.0}}

test gmid-output-2 {a NaN in a run's output fails} -body {
    nenmix::gmid::read_columns [output nan.txt " frequency gate x\n 1e7 0.1 nan\n"]
} -returnCodes error -match glob -result {*'nan' under x is not a number}

test gmid-output-3 {a short row fails} -body {
    nenmix::gmid::read_columns [output short.txt " frequency gate x\n 1e7 0.1\n"]
} -returnCodes error -match glob -result {*a row of 2 values under 3 names}

test gmid-output-4 {a missing or empty output fails} -body {
    list [catch {nenmix::gmid::read_columns [file join $scratch none.txt]} message] [string match {*none.txt is missing} $message] \
        [catch {nenmix::gmid::read_columns [output empty.txt ""]} message] [string match {*holds no rows} $message]
} -result {1 1 1 1}

::tcltest::cleanupTests
