# picture of a drawn block for the docs, and its size:
#   tclsh scripts/layout_png.tcl build/gds/input_pair.gds input_pair doc/input_pair.png ?width?
# Magic without a display plots PNM in blank colours, so it writes the cell
# as flat CIF here and the layers are painted in Tcl

lassign $argv gds cell png width
if {$png eq ""} {
    puts stderr "usage: tclsh scripts/layout_png.tcl GDS CELL PNG ?WIDTH?"
    exit 2
}
if {$width eq ""} {
    set width 640
}
if {![file exists $gds]} {
    puts stderr "no layout $gds"
    exit 1
}

# layers painted, bottom first: colour and opacity
set palette {
    DIFF    {0 150 0 0.45}
    POLY    {210 0 0 0.55}
    POLYRES {150 40 0 0.55}
    MET1    {0 70 255 0.40}
    MET2    {200 0 200 0.40}
    MET3    {0 170 170 0.45}
    MET4    {230 130 0 0.50}
    MET5    {120 120 0 0.50}
    CONT    {30 30 30 0.80}
    VIA1    {30 30 30 0.80}
    VIA2    {30 30 30 0.80}
    VIA3    {30 30 30 0.80}
    VIA4    {30 30 30 0.80}
}

set work [file join build png $cell]
file mkdir $work
set cif [file join $work $cell.cif]
file delete $cif

# flat CIF from Magic
set script [file join $work plot.tcl]
set out [open $script w]
puts $out "gds read [file normalize $gds]
load $cell
cif flat [file normalize [file rootname $cif]]
quit -noprompt"
close $out

set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
if {[catch {exec magic -dnull -noconsole -rcfile $rc $script 2>@1} log]} {
    puts stderr $log
    exit 1
}
if {![file exists $cif]} {
    puts stderr "magic wrote no CIF of $cell"
    puts stderr $log
    exit 1
}

set in [open $cif r]
set text [read $in]
close $in

# shapes by layer, in um; the bounds take in every layer
set unit 0.01
set layer ""
set shapes [dict create]
set x1 1e9
set y1 1e9
set x2 -1e9
set y2 -1e9
foreach statement [split $text ";"] {
    set statement [string trim $statement]
    set words [regexp -all -inline {\S+} $statement]
    switch -- [lindex $words 0] {
        DS {
            set unit [expr {0.01 * [lindex $words 2] / double([lindex $words 3])}]
            continue
        }
        L {
            set layer [lindex $words 1]
            continue
        }
        B {
            lassign [lrange $words 1 4] length breadth cx cy
            if {[llength $words] > 5} {
                puts stderr "rotated box in $cif: $statement"
                exit 1
            }
            set hx [expr {0.5 * $length}]
            set hy [expr {0.5 * $breadth}]
            set points [list [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy - $hy}] \
                [expr {$cx + $hx}] [expr {$cy + $hy}] [expr {$cx - $hx}] [expr {$cy + $hy}]]
        }
        P {
            set points [lrange $words 1 end]
        }
        W - R {
            puts stderr "wire or flash in $cif, which this script does not paint: $statement"
            exit 1
        }
        default {
            continue
        }
    }
    set points [lmap value $points {expr {$value * $unit}}]
    dict lappend shapes $layer $points
    foreach {x y} $points {
        set x1 [expr {min($x1, $x)}]
        set y1 [expr {min($y1, $y)}]
        set x2 [expr {max($x2, $x)}]
        set y2 [expr {max($y2, $y)}]
    }
}
if {![dict size $shapes]} {
    puts stderr "no shapes in $cif"
    exit 1
}

# raster: pixel rows from the top, spans found at each row's centre
set scale [expr {$width / ($x2 - $x1)}]
set columns $width
set rows [expr {int(ceil(($y2 - $y1) * $scale))}]
set white [lrepeat [expr {3 * $columns}] 255]
set image [lrepeat $rows $white]

proc coverage {polygons} {
    global x1 y2 scale columns rows
    set blank [string repeat 0 $columns]
    set mask [lrepeat $rows $blank]
    foreach points $polygons {
        set edges {}
        set count [expr {[llength $points] / 2}]
        set top -1e9
        set bottom 1e9
        for {set i 0} {$i < $count} {incr i} {
            set j [expr {($i + 1) % $count}]
            set px [expr {([lindex $points [expr {2 * $i}]] - $x1) * $scale}]
            set py [expr {($y2 - [lindex $points [expr {2 * $i + 1}]]) * $scale}]
            set qx [expr {([lindex $points [expr {2 * $j}]] - $x1) * $scale}]
            set qy [expr {($y2 - [lindex $points [expr {2 * $j + 1}]]) * $scale}]
            set top [expr {max($top, $py)}]
            set bottom [expr {min($bottom, $py)}]
            if {$py != $qy} {
                lappend edges [list $px $py $qx $qy]
            }
        }
        # a shape thinner than a pixel still paints one row
        set first [expr {int(floor($bottom))}]
        set last [expr {max($first, int(ceil($top)) - 1)}]
        for {set row [expr {max($first, 0)}]} {$row <= min($last, $rows - 1)} {incr row} {
            set y [expr {min(max($row + 0.5, $bottom + 1e-6), $top - 1e-6)}]
            set crossings {}
            foreach edge $edges {
                lassign $edge px py qx qy
                if {($py <= $y) != ($qy <= $y)} {
                    lappend crossings [expr {$px + ($y - $py) * ($qx - $px) / ($qy - $py)}]
                }
            }
            set line [lindex $mask $row]
            foreach {left right} [lsort -real $crossings] {
                set from [expr {max(int(floor($left)), 0)}]
                set to [expr {min(max($from, int(ceil($right)) - 1), $columns - 1)}]
                if {$from <= $to} {
                    set line [string replace $line $from $to [string repeat 1 [expr {$to - $from + 1}]]]
                }
            }
            lset mask $row $line
        }
    }
    return $mask
}

foreach {layer colour} $palette {
    if {![dict exists $shapes $layer]} {
        continue
    }
    lassign $colour red green blue alpha
    set mask [coverage [dict get $shapes $layer]]
    for {set row 0} {$row < $rows} {incr row} {
        set line [lindex $mask $row]
        if {[string first 1 $line] < 0} {
            continue
        }
        set pixels [lindex $image $row]
        foreach run [regexp -all -indices -inline {1+} $line] {
            lassign $run from to
            for {set x $from} {$x <= $to} {incr x} {
                set i [expr {3 * $x}]
                foreach channel [list $red $green $blue] offset {0 1 2} {
                    lset pixels [expr {$i + $offset}] \
                        [expr {int([lindex $pixels [expr {$i + $offset}]] * (1 - $alpha) + $channel * $alpha)}]
                }
            }
        }
        lset image $row $pixels
    }
}

# PNG, RGB, filter 0 on every row
proc chunk {type body} {
    return [binary format I [string length $body]]$type$body[binary format I [zlib crc32 $type$body]]
}

set raw ""
foreach pixels $image {
    append raw \x00 [binary format c* $pixels]
}
set out [open $png wb]
puts -nonewline $out "\x89PNG\r\n\x1a\n"
puts -nonewline $out [chunk IHDR [binary format IIccccc $columns $rows 8 2 0 0 0]]
puts -nonewline $out [chunk tEXt "Comment\x00made by scripts/layout_png.tcl from $gds"]
puts -nonewline $out [chunk IDAT [zlib compress $raw 9]]
puts -nonewline $out [chunk IEND ""]
close $out

set block_width [expr {$x2 - $x1}]
set block_height [expr {$y2 - $y1}]
puts [format "%s: %.2f x %.2f um, %.0f um2; %s, %d x %d pixels, %d bytes" $cell \
    $block_width $block_height [expr {$block_width * $block_height}] \
    $png $columns $rows [file size $png]]
