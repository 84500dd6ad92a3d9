package require Tcl 8.6
package provide nenmix 0.1

namespace eval nenmix {
    variable home [file dirname [file dirname [file normalize [info script]]]]
}
namespace eval nenmix::command {}

foreach part [lsort [glob -directory [file dirname [info script]] *.tcl]] {
    if {[file tail $part] ni {nenmix.tcl pkgIndex.tcl}} {
        source $part
    }
}
unset part
