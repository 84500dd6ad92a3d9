# pull "-name value" out of an argument list
proc nenmix::command::option {argumentsName name default} {
    upvar 1 $argumentsName arguments
    set index [lsearch -exact $arguments $name]
    if {$index < 0} {
        return $default
    }
    if {$index + 1 >= [llength $arguments]} {
        error "$name needs a value"
    }
    set value [lindex $arguments $index+1]
    set arguments [lreplace $arguments $index $index+1]
    return $value
}

proc nenmix::command::done {arguments} {
    if {[llength $arguments]} {
        error "unknown arguments: $arguments"
    }
}

# the hand sizing stands where the sizer will write
proc nenmix::command::sizing {args} {
    set design [option args -design design/first_cut.sizing.tcl]
    set output [option args -o build/mixer.sizing.tcl]
    done $args
    nenmix::sizing::read $design
    file mkdir [file dirname $output]
    file copy -force $design $output
}

proc nenmix::command::netlist {args} {
    set input [option args -sizing build/mixer.sizing.tcl]
    set output [option args -o build/netlist/mixer_core.spice]
    done $args
    nenmix::netlist::write [nenmix::sizing::read $input] $output $input
}
