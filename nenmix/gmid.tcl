namespace eval nenmix::gmid {
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 125}

    # device, length, drain voltages, source-bulk voltages
    variable transistors {
        nfet_01v8 0.15 {0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.6 0.9 1.2 1.5} {0.0 0.2 0.4 0.6 0.8 1.0}
        nfet_01v8 0.3  {0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.6 0.9 1.2 1.5} {0.0 0.2 0.4 0.6 0.8 1.0}
        pfet_01v8 0.35 {0.2 0.9} {0.0}
    }
    variable vgs_stop 1.8
    variable vgs_step 0.01
    variable noise_frequencies {10meg 1g}

    # the model's cgg and cgs leave out the overlap capacitances, which come in beside them
    variable saved_parameters {id gm gds gmbs cgs cgg cgso cgdo cgbo vdsat}

    variable pnps {
        w0p68 sky130_fd_pr__pnp_05v5_W0p68L0p68
        w3p40 sky130_fd_pr__pnp_05v5_W3p40L3p40
    }
    # emitter current 0.1 uA times 10^(k/10), k = 0 .. 30
    variable pnp_floor 1e-7
    variable pnp_points 31

    variable columns {vgs vds vsb id_w gm_id gmb_id gds_id cgg_w cgs_w vdsat ft sid_10meg_w sid_1g_w}
    variable pnp_columns {ie vbe}

    variable folder build/tables
    variable loaded {}
}

proc nenmix::gmid::corner {process temperature} {
    variable processes
    if {$process ni $processes} {
        error "no process corner $process; the corners are [join $processes {, }]"
    }
    if {![string is integer -strict $temperature]} {
        error "temperature must be whole degrees, not '$temperature'"
    }
    string map {- m} ${process}_$temperature
}

proc nenmix::gmid::split_corner {corner} {
    variable processes
    if {![regexp {^([a-z]+)_(m?\d+)$} $corner -> process temperature] || $process ni $processes} {
        error "corner is written like tt_27 or ss_m40, not '$corner'"
    }
    list $process [string map {m -} $temperature]
}

proc nenmix::gmid::file_name {device length corner} {
    format %s_l%s_%s.tsv $device [string map {. p} [format %g $length]] $corner
}

proc nenmix::gmid::pnp_file {size corner} {
    format pnp_05v5_%s_%s.tsv $size $corner
}

proc nenmix::gmid::curves {} {
    variable transistors
    set curves {}
    foreach {device length drains sources} $transistors {
        foreach vds $drains {
            foreach vsb $sources {
                lappend curves [list $device $length $vds $vsb]
            }
        }
    }
    return $curves
}

proc nenmix::gmid::inner {device} {
    return m.x%d.msky130_fd_pr__$device
}

proc nenmix::gmid::steps {stop step} {
    set count [expr {round($stop / $step)}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.3f [expr {$index * $step}]]
    }
    return $values
}

# one deck per corner: the noise points first, each under a save list of the fingers' totals
proc nenmix::gmid::deck {process temperature width} {
    variable vgs_stop
    variable vgs_step
    variable noise_frequencies
    variable saved_parameters
    variable pnps
    variable pnp_points
    variable pnp_floor

    set lines [list "* gm/ID tables at $process, $temperature C, written by nenmix gmid"]
    lappend lines {*}[nenmix::spice::models $process nominal]
    lappend lines ".temp $temperature"
    lappend lines "vsweep sweep 0 dc 0 ac 1" "rsum sum 0 1 noisy=0"

    # every curve is one device; its drain current is copied into the noise sum
    set index 0
    foreach curve [curves] {
        incr index
        lassign $curve device length vds vsb
        set sign [expr {[string match p* $device] ? -1 : 1}]
        lappend lines "* $device l $length vds $vds vsb $vsb"
        lappend lines [format "vd%d d%d s%d dc %s" $index $index $index [expr {$sign * $vds}]]
        lappend lines [format "vs%d s%d 0 dc %s" $index $index [expr {$sign * $vsb}]]
        lappend lines [format "eg%d g%d s%d sweep 0 %d" $index $index $index $sign]
        lappend lines [format "x%d d%d g%d s%d 0 sky130_fd_pr__%s w=%s l=%s nf=1" \
            $index $index $index $index $device $width $length]
        lappend lines [format "f%d 0 sum vd%d 1" $index $index]
    }

    # pnp pairs with collector and base at ground, emitter current swept in decades
    lappend lines "vdecade decade 0 dc 0"
    foreach {size model} $pnps {
        lappend lines "bq_$size 0 e_$size i = $pnp_floor * pow(10, v(decade) / 10)"
        lappend lines "xq_$size 0 0 e_$size $model"
    }

    set contributions {}
    set saved {}
    set index 0
    foreach curve [curves] {
        incr index
        set name [format [inner [lindex $curve 0]] $index]
        lappend contributions onoise.$name
        foreach parameter $saved_parameters {
            lappend saved "@$name\[$parameter\]"
        }
    }

    lappend lines .control "set wr_singlescale" "set wr_vecnames" "set appendwrite"

    # wrdata slows with every vector of the plot, so the noise plot keeps each finger's total
    # only; a run whose integrated plot saves nothing fails, hence onoise_total
    lappend lines "save onoise_total [join $contributions { }]"
    foreach vgs [steps $vgs_stop $vgs_step] {
        lappend lines "alter vsweep dc = $vgs"
        lappend lines "noise v(sum) vsweep lin 2 [join $noise_frequencies { }] 1"
        lappend lines "setplot previous" "let gate = 0 * frequency + $vgs"
        lappend lines "wrdata noise.txt gate [join $contributions { }]" "destroy all"
    }
    lappend lines "unset appendwrite"
    # ngspice refuses a save of more than about a thousand words, and successive saves add up
    lappend lines "save v(sweep) v(decade) [join [lmap {size model} $pnps {format v(e_%s) $size}] { }]"
    for {set first 0} {$first < [llength $saved]} {incr first 400} {
        lappend lines "save [join [lrange $saved $first [expr {$first + 399}]] { }]"
    }
    lappend lines "dc vsweep 0 $vgs_stop $vgs_step" "wrdata sweep.txt [join $saved { }]" "destroy all"
    lappend lines "dc vdecade 0 [expr {$pnp_points - 1}] 1"
    lappend lines "wrdata pnp.txt [join [lmap {size model} $pnps {format v(e_%s) $size}] { }]"
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# columns of a wrdata file by the names in its header
proc nenmix::gmid::read_columns {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set blocks {}
    set names {}
    foreach line [split [nenmix::spice::slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {![string is double -strict [lindex $words 0]]} {
            set names $words
            continue
        }
        if {![llength $names] || [llength $words] != [llength $names]} {
            error "$path: a row of [llength $words] values under [llength $names] names"
        }
        foreach name $names word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path: '$word' under $name is not a number"
            }
            dict lappend blocks $name $word
        }
    }
    if {![dict size $blocks]} {
        error "$path holds no rows"
    }
    return $blocks
}

proc nenmix::gmid::column {blocks name path} {
    if {![dict exists $blocks $name]} {
        error "$path has no column $name"
    }
    dict get $blocks $name
}

# the run's three output files turned into table rows, one list per curve
proc nenmix::gmid::rows {folder width} {
    variable vgs_stop
    variable vgs_step
    variable saved_parameters
    set metres [expr {$width * 1e-6}]
    set grid [steps $vgs_stop $vgs_step]

    set path [file join $folder sweep.txt]
    set sweep [read_columns $path]
    set scale [column $sweep v-sweep $path]
    if {[llength $scale] != [llength $grid]} {
        error "$path has [llength $scale] of [llength $grid] sweep points"
    }

    set noise_path [file join $folder noise.txt]
    set noise [read_columns $noise_path]
    set gates [column $noise gate $noise_path]
    set frequencies [column $noise frequency $noise_path]
    set expected [expr {2 * [llength $grid]}]
    if {[llength $gates] != $expected} {
        error "$noise_path has [llength $gates] of $expected noise rows"
    }

    set result {}
    set index 0
    foreach curve [curves] {
        incr index
        set name [format [inner [lindex $curve 0]] $index]
        set parameters {}
        foreach parameter $saved_parameters {
            lappend parameters $parameter [column $sweep "@$name\[$parameter\]" $path]
        }

        # drain noise density by gate voltage, rounded to the sweep grid
        set densities {}
        foreach gate $gates frequency $frequencies value [column $noise onoise.$name $noise_path] {
            set key [format %.3f $gate]
            set slot [expr {$frequency < 1e8 ? 0 : 1}]
            dict set densities $key $slot [expr {$value * $value / $metres}]
        }
        lappend result $curve [curve_rows $curve $grid $parameters $densities $metres $noise_path]
    }
    return $result
}

# one curve's rows from the model's values along the gate sweep and the noise densities
proc nenmix::gmid::curve_rows {curve grid parameters densities metres noise_path} {
    lassign $curve - - vds vsb
    set rows {}
    foreach vgs $grid {*}$parameters {
        set id [expr {abs($id)}]
        set cgg [expr {$cgg + $cgso + $cgdo + $cgbo}]

        # the model's cgs is the derivative of the gate charge in the source voltage, negative
        set cgs [expr {$cgso - $cgs}]
        if {$id <= 0 || $gm <= 0 || $cgg <= 0 || $cgs <= 0} {
            error "curve $curve at vgs $vgs: id $id, gm $gm, cgg $cgg, cgs $cgs"
        }
        if {![dict exists $densities $vgs 0] || ![dict exists $densities $vgs 1]} {
            error "$noise_path has no noise at vgs $vgs for curve $curve"
        }
        lappend rows [list $vgs $vds $vsb [expr {$id / $metres}] [expr {$gm / $id}] [expr {$gmbs / $id}] \
            [expr {$gds / $id}] [expr {$cgg / $metres}] [expr {$cgs / $metres}] [expr {abs($vdsat)}] \
            [expr {$gm / (2 * acos(-1) * $cgg)}] \
            [dict get $densities $vgs 0] [dict get $densities $vgs 1]]
    }
    return $rows
}

proc nenmix::gmid::pnp_rows {folder} {
    variable pnps
    variable pnp_floor
    variable pnp_points
    set path [file join $folder pnp.txt]
    set table [read_columns $path]
    set scale [column $table v-sweep $path]
    if {[llength $scale] != $pnp_points} {
        error "$path has [llength $scale] of $pnp_points points"
    }
    set result {}
    foreach {size model} $pnps {
        set rows {}
        foreach step $scale vbe [column $table v(e_$size) $path] {
            lappend rows [list [expr {$pnp_floor * pow(10, $step / 10.0)}] $vbe]
        }
        lappend result $size $rows
    }
    return $result
}

proc nenmix::gmid::header {lines} {
    join [lmap line $lines {string cat "# " $line}] \n
}

proc nenmix::gmid::write_tables {folder output process temperature width} {
    variable transistors
    variable columns
    variable pnp_columns
    variable pnps
    set corner [corner $process $temperature]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set rows [rows $folder $width]
    set layout [join [concat {%s %s %s} [lrepeat [expr {[llength $columns] - 3}] %.6e]] \t]
    set written {}

    foreach {device length drains sources} $transistors {
        set path [file join $output [file_name $device $length $corner]]
        set text [header [list "device sky130_fd_pr__$device" "w $width um, l $length um, nf 1" \
            "corner $process, $temperature C" "models $library, section $process" \
            "written by nenmix gmid; pfet voltages and currents are magnitudes"]]
        append text \n [join $columns \t] \n
        dict for {curve curve_rows} $rows {
            if {[lindex $curve 0] ne $device || [lindex $curve 1] != $length} {
                continue
            }
            foreach row $curve_rows {
                append text [format $layout {*}$row] \n
            }
        }
        write $path $text
        lappend written $path
    }

    dict for {size pnp_rows} [pnp_rows $folder] {
        set path [file join $output [pnp_file $size $corner]]
        set text [header [list "device [dict get $pnps $size], collector and base at ground" \
            "corner $process, $temperature C" "models $library, section $process" "written by nenmix gmid"]]
        append text \n [join $pnp_columns \t] \n
        foreach row $pnp_rows {
            append text [format "%.6e\t%.6f" {*}$row] \n
        }
        write $path $text
        lappend written $path
    }
    return $written
}

proc nenmix::gmid::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# every corner's run, as many at once as there are jobs, each written out as it ends
proc nenmix::gmid::build {output runs width jobs {processes {}} {temperatures {}}} {
    if {![llength $processes]} {
        set processes $nenmix::gmid::processes
    }
    if {![llength $temperatures]} {
        set temperatures $nenmix::gmid::temperatures
    }
    set work {}
    foreach process $processes {
        foreach temperature $temperatures {
            set folder [file join $runs [corner $process $temperature]]
            file delete -force $folder
            file mkdir $folder
            write [file join $folder gmid.sp] [deck $process $temperature $width]
            lappend work $folder gmid.sp
        }
    }
    set results [nenmix::spice::simulate_many $work $jobs gmid [list nenmix::gmid::finish $output $width]]

    set written {}
    set problems {}
    set seconds 0.0
    foreach {folder deck} $work {
        set result [dict get $results $folder]
        if {[dict exists $result error]} {
            lappend problems [dict get $result error]
            continue
        }
        set seconds [expr {$seconds + [dict get $result cpu]}]
        lappend written {*}[dict get $result written]
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    list $written $seconds
}

proc nenmix::gmid::finish {output width folder result} {
    set corner [file tail $folder]
    lassign [split_corner $corner] process temperature
    if {[catch {write_tables $folder $output $process $temperature $width} paths]} {
        error "$corner: $paths"
    }
    dict set result written $paths
}

# reading tables

namespace eval nenmix::gmid {
    variable logarithmic {id_w ft sid_10meg_w sid_1g_w}
    variable units {vgs V vds V vsb V gm_id /V id_w A/m}
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

proc nenmix::gmid::folder {{path {}}} {
    variable folder
    variable loaded
    if {$path ne ""} {
        set folder $path
        set loaded {}
    }
    return $folder
}

# header and rows of a tab-separated table, every value a finite number
proc nenmix::gmid::parse {path expected} {
    variable number
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set header {}
    set rows {}
    set line_number 0
    foreach line [split [nenmix::spice::slurp $path] \n] {
        incr line_number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {![llength $header]} {
            if {$fields ne $expected} {
                error "$path: the columns are '[join $fields { }]', not '[join $expected { }]'"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $line_number: [llength $fields] values for [llength $header] columns"
        }
        foreach field $fields name $header {
            if {![regexp $number $field]} {
                error "$path line $line_number: $name '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $header]} {
        error "$path has no column line"
    }
    if {![llength $rows]} {
        error "$path has no rows"
    }
    return $rows
}

# a transistor table as its axes and one set of columns per (vds, vsb) curve
proc nenmix::gmid::load {path} {
    variable columns
    variable logarithmic
    set rows [parse $path $columns]
    set grouped {}
    set drains {}
    set sources {}
    foreach row $rows {
        lassign $row vgs vds vsb
        set key [list [expr {double($vds)}] [expr {double($vsb)}]]
        # a V_DS,sat of zero would count as headroom, so it must be positive like the logarithmic columns
        foreach name $columns value $row {
            if {($name in $logarithmic || $name eq "vdsat") && $value <= 0} {
                error "$path: $name $value at vgs $vgs vds $vds vsb $vsb is not positive"
            }
        }
        dict lappend grouped $key [lmap value $row {expr {double($value)}}]
        lappend drains [lindex $key 0]
        lappend sources [lindex $key 1]
    }
    set curves {}
    dict for {key members} $grouped {
        set index 0
        foreach name $columns {
            dict set curves $key $name [lmap row $members {lindex $row $index}]
            incr index
        }
    }
    set drains [lsort -real -unique $drains]
    set sources [lsort -real -unique $sources]

    set gates {}
    foreach vds $drains {
        foreach vsb $sources {
            if {![dict exists $curves [list $vds $vsb]]} {
                error "$path has no curve at vds $vds vsb $vsb"
            }
            set curve [dict get $curves [list $vds $vsb]]
            set values [dict get $curve vgs]
            if {![llength $gates]} {
                set gates $values
            } elseif {$values ne $gates} {
                error "$path: the curve at vds $vds vsb $vsb has [llength $values] points, not the [llength $gates] of the first curve"
            }
        }
    }
    if {[llength $gates] < 2} {
        error "$path has fewer than two gate voltages a curve"
    }
    foreach previous [lrange $gates 0 end-1] next [lrange $gates 1 end] {
        if {$next <= $previous} {
            error "$path: the gate voltages do not rise at $previous, $next"
        }
    }
    dict create path $path vds $drains vsb $sources vgs $gates curves $curves
}

proc nenmix::gmid::table {device length corner} {
    variable folder
    variable loaded
    set path [file join $folder [file_name $device $length $corner]]
    if {![dict exists $loaded $path]} {
        dict set loaded $path [load $path]
    }
    dict get $loaded $path
}

proc nenmix::gmid::unit {quantity} {
    variable units
    expr {[dict exists $units $quantity] ? [dict get $units $quantity] : ""}
}

# index below and fraction of the way to the next grid value
proc nenmix::gmid::bracket {axis value quantity where} {
    if {![string is double -strict $value]} {
        error "$where: $quantity '$value' is not a number"
    }
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set slack 1e-9
    if {$value < $low - $slack || $value > $high + $slack} {
        error "$where: $quantity $value [unit $quantity] is outside the table's $low to $high [unit $quantity]"
    }
    if {[llength $axis] == 1} {
        return [list 0 0.0]
    }
    # the last grid value under the point, by halving, since the gate axis has 181 points
    set index 0
    set top [expr {[llength $axis] - 2}]
    while {$index < $top} {
        set middle [expr {($index + $top + 1) / 2}]
        if {$value > [lindex $axis $middle]} {
            set index $middle
        } else {
            set top [expr {$middle - 1}]
        }
    }
    set a [lindex $axis $index]
    set b [lindex $axis $index+1]
    list $index [expr {min(1.0, max(0.0, ($value - $a) / ($b - $a)))}]
}

proc nenmix::gmid::blend {name a b fraction} {
    variable logarithmic
    if {$fraction == 0.0} {
        return $a
    }
    if {$name in $logarithmic} {
        return [expr {exp(log($a) + $fraction * (log($b) - log($a)))}]
    }
    expr {$a + $fraction * ($b - $a)}
}

# every column of one curve at an index and fraction along the gate axis
proc nenmix::gmid::along {curve index fraction} {
    variable columns
    set point {}
    foreach name $columns {
        set values [dict get $curve $name]
        set next [expr {min($index + 1, [llength $values] - 1)}]
        dict set point $name [blend $name [lindex $values $index] [lindex $values $next] $fraction]
    }
    return $point
}

# the place on one curve where the given quantity has its value
proc nenmix::gmid::locate {curve quantity value where} {
    set values [dict get $curve $quantity]
    set last [expr {[llength $values] - 1}]
    switch -- $quantity {
        vgs {
            return [bracket $values $value vgs $where]
        }
        id_w {
            set first 0
        }
        gm_id {
            # the strong-inversion side of the gm/ID peak, where it falls with V_GS
            set first 0
            set peak [lindex $values 0]
            for {set index 1} {$index <= $last} {incr index} {
                if {[lindex $values $index] > $peak} {
                    set peak [lindex $values $index]
                    set first $index
                }
            }
        }
        default {
            error "$where: a point is given by vgs, gm_id or id_w, not $quantity"
        }
    }
    if {![string is double -strict $value]} {
        error "$where: $quantity '$value' is not a number"
    }
    set range [lsort -real [list [lindex $values $first] [lindex $values $last]]]
    for {set index $first} {$index < $last} {incr index} {
        set a [lindex $values $index]
        set b [lindex $values $index+1]
        if {($value - $a) * ($value - $b) <= 0 && $a != $b} {
            if {$quantity eq "id_w"} {
                return [list $index [expr {(log($value) - log($a)) / (log($b) - log($a))}]]
            }
            return [list $index [expr {($value - $a) / ($b - $a)}]]
        }
    }
    error "$where: $quantity $value [unit $quantity] is outside the curve's [lindex $range 0] to [lindex $range 1] [unit $quantity]"
}

# the grid lines either side, one line twice where the point lies on it
proc nenmix::gmid::neighbours {index fraction count} {
    if {$fraction == 0.0 || $count == 1} {
        return [list [list $index $index] 0.0]
    }
    if {$fraction == 1.0} {
        return [list [list [expr {$index + 1}] [expr {$index + 1}]] 0.0]
    }
    list [list $index [expr {$index + 1}]] $fraction
}

# every column at a point: device, length, corner, -vds, -vsb and one of -vgs, -gm_id, -id_w
proc nenmix::gmid::point {device length corner args} {
    set options {}
    foreach {name value} $args {
        if {$name ni {-vds -vsb -vgs -gm_id -id_w}} {
            error "unknown option $name; a point takes -vds, -vsb and one of -vgs, -gm_id, -id_w"
        }
        dict set options [string range $name 1 end] $value
    }
    if {[llength $args] % 2} {
        error "options come in pairs: $args"
    }
    foreach needed {vds vsb} {
        if {![dict exists $options $needed]} {
            error "a point needs -$needed"
        }
    }
    set given [lsearch -all -inline -regexp [dict keys $options] {^(vgs|gm_id|id_w)$}]
    if {[llength $given] != 1} {
        error "a point is given by exactly one of -vgs, -gm_id, -id_w"
    }
    set given [lindex $given 0]
    set where "$device l $length at $corner"
    set table [table $device $length $corner]
    lassign [bracket [dict get $table vds] [dict get $options vds] vds $where] drain drain_fraction
    lassign [bracket [dict get $table vsb] [dict get $options vsb] vsb $where] source source_fraction

    # the point on each neighbouring curve, then across drain and source voltage
    set drains [dict get $table vds]
    set sources [dict get $table vsb]
    lassign [neighbours $drain $drain_fraction [llength $drains]] drain_pair drain_fraction
    lassign [neighbours $source $source_fraction [llength $sources]] source_pair source_fraction
    set corners {}
    foreach d $drain_pair {
        foreach s $source_pair {
            set curve [dict get $table curves [list [lindex $drains $d] [lindex $sources $s]]]
            set curve_where "$where, vds [lindex $drains $d] vsb [lindex $sources $s]"
            lassign [locate $curve $given [dict get $options $given] $curve_where] index fraction
            lappend corners [along $curve $index $fraction]
        }
    }
    lassign $corners low_low low_high high_low high_high
    set point {}
    foreach name $nenmix::gmid::columns {
        set low [blend $name [dict get $low_low $name] [dict get $low_high $name] $source_fraction]
        set high [blend $name [dict get $high_low $name] [dict get $high_high $name] $source_fraction]
        dict set point $name [blend $name $low $high $drain_fraction]
    }
    dict set point vds [expr {double([dict get $options vds])}]
    dict set point vsb [expr {double([dict get $options vsb])}]
    return $point
}

proc nenmix::gmid::lookup {device length corner column args} {
    variable columns
    if {$column ni $columns} {
        error "no column $column; the columns are [join $columns {, }]"
    }
    dict get [point $device $length $corner {*}$args] $column
}

# drain thermal noise factor from the 1 GHz density, and the flicker part at 10 MHz
proc nenmix::gmid::gamma {device length corner args} {
    set point [point $device $length $corner {*}$args]
    set kelvin [expr {[lindex [split_corner $corner] 1] + 273.15}]
    set gm_w [expr {[dict get $point gm_id] * [dict get $point id_w]}]
    expr {[dict get $point sid_1g_w] / (4 * 1.380649e-23 * $kelvin * $gm_w)}
}

proc nenmix::gmid::flicker {device length corner args} {
    set point [point $device $length $corner {*}$args]
    expr {[dict get $point sid_10meg_w] - [dict get $point sid_1g_w]}
}

proc nenmix::gmid::pnp_table {size corner} {
    variable folder
    variable loaded
    variable pnp_columns
    set path [file join $folder [pnp_file $size $corner]]
    if {![dict exists $loaded $path]} {
        set rows [parse $path $pnp_columns]
        set currents [lmap row $rows {lindex $row 0}]
        foreach previous [lrange $currents 0 end-1] next [lrange $currents 1 end] {
            if {$previous <= 0 || $next <= $previous} {
                error "$path: the emitter currents do not rise at $previous, $next"
            }
        }
        if {[llength $rows] < 2} {
            error "$path has fewer than two rows"
        }
        dict set loaded $path [list $currents [lmap row $rows {expr {double([lindex $row 1])}}]]
    }
    dict get $loaded $path
}

# V_BE at an emitter current, linear in log current
proc nenmix::gmid::vbe {size corner current} {
    lassign [pnp_table $size $corner] currents voltages
    set where "pnp_05v5 $size at $corner"
    if {![string is double -strict $current] || $current <= 0} {
        error "$where: ie '$current' is not a positive current"
    }
    set logs [lmap value $currents {expr {log($value)}}]
    set low [lindex $currents 0]
    set high [lindex $currents end]
    if {$current < $low * (1 - 1e-9) || $current > $high * (1 + 1e-9)} {
        error "$where: ie $current A is outside the table's $low to $high A"
    }
    lassign [bracket $logs [expr {log($current)}] ie $where] index fraction
    set a [lindex $voltages $index]
    set b [lindex $voltages [expr {min($index + 1, [llength $voltages] - 1)}]]
    expr {$a + $fraction * ($b - $a)}
}

proc nenmix::gmid::delta_vbe {corner current} {
    expr {[vbe w0p68 $corner $current] - [vbe w3p40 $corner $current]}
}

# a small copy of a table for the tests, its own command line among the comments
proc nenmix::gmid::cut {input output options command} {
    variable columns
    variable pnp_columns
    set text [nenmix::spice::slurp $input]
    if {$text eq ""} {
        error "table $input is missing or empty"
    }
    set comments [lsearch -all -inline -glob [split $text \n] #*]
    if {[file tail $input] ne [file tail $output]} {
        error "a cut keeps the name of its table: [file tail $input], not [file tail $output]"
    }
    if {[string match pnp_* [file tail $input]]} {
        set rows [parse $input $pnp_columns]
        set header $pnp_columns
        lassign [dict get $options ie] low high
        set kept [lmap row $rows {
            if {[lindex $row 0] < $low * (1 - 1e-6) || [lindex $row 0] > $high * (1 + 1e-6)} continue
            set row
        }]
    } else {
        set rows [parse $input $columns]
        set header $columns
        lassign [dict get $options vgs] low high
        set sources [dict get $options vsb]
        set kept [lmap row $rows {
            lassign $row vgs vds vsb
            if {$vgs < $low - 1e-6 || $vgs > $high + 1e-6} continue
            if {[lsearch -real $sources $vsb] < 0} continue
            set row
        }]
    }
    if {![llength $kept]} {
        error "the cut of $input keeps no rows"
    }
    lappend comments "# cut from [file tail $input] by: $command"
    write $output "[join $comments \n]\n[join $header \t]\n[join [lmap row $kept {join $row \t}] \n]\n"
}
