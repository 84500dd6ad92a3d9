package require tcltest
::tcltest::configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nenmix
namespace import ::tcltest::test

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

proc shape {width height} {
    dict create width $width height $height
}

set shapes [dict create \
    coupling_rf_p [shape 20.0 40.0] coupling_rf_n [shape 20.0 40.0] \
    coupling_lo_p [shape 22.0 40.0] coupling_lo_n [shape 22.0 40.0] filter [shape 10.0 10.0]]

# arrangements
test floorplan-arrangements {every arrangement holds each capacitor once, rf capacitors at the foot} -body {
    set bad 0
    foreach columns [nenmix::top_layout::arrangements] {
        set names [lsort [lmap name [concat {*}$columns] {expr {$name eq {} ? [continue] : $name}}]]
        if {$names ne [lsort [dict keys $shapes]]} {
            incr bad
        }
        foreach column $columns {
            if {[string match coupling_rf* [lindex $column 1]]} {
                incr bad
            }
        }
    }
    list [llength [nenmix::top_layout::arrangements]] $bad
} -result {13 0}

# packing
test floorplan-pack-next {a column that does not fit its span moves to the next} -body {
    set spans {{0.0 10.0 0.0} {30.0 Inf 0.0}}
    lassign [nenmix::top_layout::pack $shapes {{coupling_rf_p {}}} $spans 0.0 100.0] placed reach
    list $placed $reach
} -result {{{30.0 coupling_rf_p {}}} 50.0}

test floorplan-pack-fits {a column just inside its span stays there} -body {
    set spans {{0.0 20.0 0.0} {30.0 Inf 0.0}}
    lindex [nenmix::top_layout::pack $shapes {{coupling_rf_p {}}} $spans 0.0 100.0] 0 0 0
} -result 0.0

test floorplan-pack-floor {a column with a foot never sits in a raised span; a short head does} -body {
    set spans {{0.0 50.0 80.0} {60.0 Inf 0.0}}
    lassign [nenmix::top_layout::pack $shapes {{coupling_rf_p {}} {{} filter}} $spans 0.0 100.0] placed
    lmap column $placed {lindex $column 0}
} -result {60.0 0.0}

test floorplan-pack-floor-edge {a head that would reach below a raised span's floor moves on} -body {
    set spans {{0.0 50.0 60.5} {60.0 Inf 0.0}}
    lindex [nenmix::top_layout::pack $shapes {{{} coupling_lo_n}} $spans 0.0 100.0] 0 0 0
} -result 60.0

test floorplan-pack-order {columns fill a span left to right with the column gap, in both orders} -body {
    set spans {{0.0 Inf 0.0}}
    set gap [nenmix::top_layout::rule column_gap]
    set one [lindex [nenmix::top_layout::pack $shapes {{coupling_rf_p {}} {{} coupling_lo_p}} $spans 0.0 100.0] 0]
    set two [lindex [nenmix::top_layout::pack $shapes {{{} coupling_lo_p} {coupling_rf_p {}}} $spans 0.0 100.0] 0]
    list [expr {[lindex $one 1 0] == 20.0 + $gap}] [expr {[lindex $two 1 0] == 22.0 + $gap}]
} -result {1 1}

test floorplan-tallest {the lo_p column counts its raise} -body {
    set raise [nenmix::top_layout::rule lo_raise]
    set gap [nenmix::top_layout::rule column_gap]
    list [expr {abs([nenmix::top_layout::tallest $shapes {{coupling_rf_n coupling_lo_n}}] - 80.0 - $gap) < 1e-9}] \
        [expr {abs([nenmix::top_layout::tallest $shapes {{coupling_rf_p coupling_lo_p}}] - 80.0 - $gap - $raise) < 1e-9}]
} -result {1 1}

# the generator's footprint against the gds that Magic wrote from it
test floorplan-area-gds {the footprint the sizer holds is the built gds's bounding box within 1 %} -body {
    set gds [file join $root build gds mixer.gds]
    set sizing [file join $root build mixer.sizing.tcl]
    foreach path [list $gds $sizing] {
        if {![file exists $path]} {
            error "$path is missing; make layout builds it"
        }
    }
    set box [exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print(box.width() * box.height())
} $gds]
    set footprint [nenmix::sizer::area [nenmix::sizing::read $sizing]]
    set error [expr {$footprint / $box - 1.0}]
    puts [format "compare %-28s %.5g against %.5g, %+.3f %% (limit 1.0 %%)" area_um2 $footprint $box [expr {100 * $error}]]
    expr {abs($error) <= 0.01}
} -result 1

::tcltest::cleanupTests
