package provide measure 1.0

namespace eval measure {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# the whole text of a file, or an error naming it when there is none
proc measure::read_file {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# names are folded to lower case, because ngspice vector names are not case sensitive
proc measure::read_table {path} {
    variable number
    set text [read_file $path]

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path: empty file"
    }
    set names [string tolower [lindex $lines 0]]
    if {[catch {llength $names}] || [llength $names] == 0} {
        error "$path: unreadable header"
    }
    foreach name $names {
        if {[regexp "^$number\$" $name]} {
            error "$path: header holds a number ($name), not vector names (set wr_vecnames)"
        }
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] == 0} {
        error "$path: header but no rows"
    }

    # check every row before any value is used
    set width [llength $names]
    set pattern "^\\s*(?:$number\\s+)*\$"
    set count 1
    foreach row $rows {
        incr count
        if {![regexp $pattern "$row "]} {
            error "$path line $count: field that is not a number: [string trim $row]"
        }
        if {[llength $row] != $width} {
            error "$path line $count: [llength $row] fields, header has $width"
        }
    }

    # a name written twice (as by 'wrdata file x all') must hold the same data
    set table [dict create]
    set index 0
    foreach name $names {
        set values [lmap row $rows {lindex $row $index}]
        if {[dict exists $table $name]} {
            if {[dict get $table $name] != $values} {
                error "$path: column $name appears twice with different data"
            }
        } else {
            dict set table $name $values
        }
        incr index
    }
    return $table
}

proc measure::check_lists {args} {
    set length [llength [lindex $args 0]]
    if {$length == 0} {
        error "empty input"
    }
    foreach list $args {
        if {[llength $list] != $length} {
            error "lists of unequal length ($length and [llength $list])"
        }
    }
}

proc measure::crossings {t y level direction} {
    check_lists $t $y
    if {$direction ni {rise fall both}} {
        error "direction must be rise, fall or both, not $direction"
    }

    # a sample exactly at the level counts as above it, so a touch is a rise and a fall
    set times {}
    for {set i 1} {$i < [llength $t]} {incr i} {
        set y0 [lindex $y $i-1]
        set y1 [lindex $y $i]
        set rise [expr {$y0 < $level && $y1 >= $level}]
        set fall [expr {$y0 >= $level && $y1 < $level}]
        if {($rise && $direction ne "fall") || ($fall && $direction ne "rise")} {
            set t0 [lindex $t $i-1]
            set t1 [lindex $t $i]
            lappend times [expr {$t0 + ($level - $y0) / double($y1 - $y0) * ($t1 - $t0)}]
        }
    }
    return $times
}

proc measure::count_rising {t y level t_from t_to} {
    set count 0
    foreach time [crossings $t $y $level rise] {
        if {$time > $t_from && $time <= $t_to} {
            incr count
        }
    }
    return $count
}

# columns, targets and tolerances are lists with one entry per signal. A target
# is either one number or a list with one value per time point.
proc measure::settle_time {t columns targets tolerances t_start} {
    check_lists $t
    if {[llength $columns] == 0} {
        error "no columns to settle"
    }
    if {[llength $targets] != [llength $columns] || [llength $tolerances] != [llength $columns]} {
        error "columns, targets and tolerances differ in number"
    }
    set length [llength $t]
    set settled $t_start

    foreach y $columns target $targets tolerance $tolerances {
        check_lists $t $y
        if {[llength $target] == 1} {
            set target [lrepeat $length $target]
        }
        check_lists $t $target

        # last sample outside the band
        set last -1
        for {set i [expr {$length - 1}]} {$i >= 0} {incr i -1} {
            if {abs([lindex $y $i] - [lindex $target $i]) > $tolerance} {
                set last $i
                break
            }
        }
        if {$last == $length - 1} {
            error "never settled: last sample at [lindex $t end] is outside the band"
        }
        if {$last < 0} {
            continue
        }

        # time where the deviation enters the band after that sample
        set d0 [expr {[lindex $y $last] - [lindex $target $last]}]
        set d1 [expr {[lindex $y $last+1] - [lindex $target $last+1]}]
        set edge [expr {$d0 > 0 ? $tolerance : -$tolerance}]
        set t0 [lindex $t $last]
        set t1 [lindex $t $last+1]
        set time [expr {$t0 + ($d0 - $edge) / ($d0 - $d1) * ($t1 - $t0)}]
        if {$time > $settled} {
            set settled $time
        }
    }
    return $settled
}

proc measure::ramp_end {t y tolerance} {
    check_lists $t $y
    set final [lindex $y end]
    if {$final == 0} {
        error "ramp ends at zero"
    }
    set band [expr {abs($final) * $tolerance}]
    for {set i 0} {abs([lindex $y $i] - $final) > $band} {incr i} {}
    if {$i == 0} {
        return [lindex $t 0]
    }
    set d0 [expr {[lindex $y $i-1] - $final}]
    set d1 [expr {[lindex $y $i] - $final}]
    set edge [expr {$d0 > 0 ? $band : -$band}]
    set t0 [lindex $t $i-1]
    set t1 [lindex $t $i]
    return [expr {$t0 + ($d0 - $edge) / ($d0 - $d1) * ($t1 - $t0)}]
}

# returns the largest a - b and the first time it occurs
proc measure::max_difference {t a b} {
    check_lists $t $a $b
    set worst {}
    foreach time $t x $a y $b {
        set difference [expr {$x - $y}]
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
            set at $time
        }
    }
    return [list $worst $at]
}

# HBTs as listed by hbt_nodes.tcl: one "instance collector emitter" a line
proc measure::read_pairs {path} {
    set text [read_file $path]

    set pairs {}
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] != 3} {
            error "$path line $count: expected instance collector emitter, got: $line"
        }
        lappend pairs $words
    }
    if {[llength $pairs] == 0} {
        error "$path: no HBTs listed"
    }
    return $pairs
}

# ngspice names a saved node xdut.x1.n, or v(xdut.x1.n) where wrdata was given that
proc measure::node_voltage {table node file} {
    if {$node eq "0"} {
        return [lrepeat [llength [dict get $table time]] 0.0]
    }
    foreach name [list v($node) $node] {
        if {[dict exists $table $name]} {
            return [dict get $table $name]
        }
    }
    error "$file has no column for node $node"
}

# largest collector-to-emitter voltage of any listed HBT: value, instance, time
proc measure::worst_vce {table pairs file} {
    set worst {}
    foreach pair $pairs {
        lassign $pair instance collector emitter
        lassign [max_difference [dict get $table time] \
            [node_voltage $table $collector $file] [node_voltage $table $emitter $file]] vce at
        if {$worst eq "" || $vce > $worst} {
            set worst $vce
            set worst_instance $instance
            set worst_time $at
        }
    }
    return [list $worst $worst_instance $worst_time]
}
