set usage {usage: tclsh scripts/layout_rules.tcl ?-top CELL? ?-check lu_b|wide_metal? FILE.gds ...

Measures latch-up rule LU.b and the wide-metal spacing rules of IHP SG13G2 on
the flattened top cell of each file (the cell no other cell references, or
CELL). Prints one line per violation and a summary line per file. Exits 0 when
every file is clean, 1 on a violation and 2 when a file cannot be measured.
-check may be given twice; both checks run by default.}

namespace eval gds {
    # code: name, data type (0 none, 1 bits, 2 int16, 3 int32, 5 real8, 6 string)
    variable records {
        0 {HEADER 2} 1 {BGNLIB 2} 2 {LIBNAME 6} 3 {UNITS 5} 4 {ENDLIB 0}
        5 {BGNSTR 2} 6 {STRNAME 6} 7 {ENDSTR 0} 8 {BOUNDARY 0} 9 {PATH 0}
        10 {SREF 0} 11 {AREF 0} 12 {TEXT 0} 13 {LAYER 2} 14 {DATATYPE 2}
        15 {WIDTH 3} 16 {XY 3} 17 {ENDEL 0} 18 {SNAME 6} 19 {COLROW 2}
        21 {NODE 0} 22 {TEXTTYPE 2} 23 {PRESENTATION 1} 25 {STRING 6}
        26 {STRANS 1} 27 {MAG 5} 28 {ANGLE 5} 31 {REFLIBS 6} 32 {FONTS 6}
        33 {PATHTYPE 2} 34 {GENERATIONS 2} 35 {ATTRTABLE 6} 38 {ELFLAGS 1}
        42 {NODETYPE 2} 43 {PROPATTR 2} 44 {PROPVALUE 6} 45 {BOX 0}
        46 {BOXTYPE 2} 47 {PLEX 3} 48 {BGNEXTN 3} 49 {ENDEXTN 3}
        50 {TAPENUM 2} 51 {TAPECODE 2} 52 {STRCLASS 1} 54 {FORMAT 2}
        55 {MASK 6} 56 {ENDMASKS 0} 57 {LIBDIRSIZE 2} 58 {SRFNAME 6}
        59 {LIBSECUR 2}
    }
    variable library_records {HEADER BGNLIB LIBNAME REFLIBS FONTS ATTRTABLE
        GENERATIONS FORMAT MASK ENDMASKS UNITS LIBDIRSIZE SRFNAME LIBSECUR
        TAPENUM TAPECODE}
    variable element_records {
        BOUNDARY {LAYER DATATYPE XY}
        PATH {LAYER DATATYPE PATHTYPE WIDTH BGNEXTN ENDEXTN XY}
        BOX {LAYER BOXTYPE XY}
        SREF {SNAME STRANS MAG ANGLE XY}
        AREF {SNAME STRANS MAG ANGLE COLROW XY}
        TEXT {LAYER TEXTTYPE PRESENTATION PATHTYPE WIDTH STRANS MAG ANGLE XY STRING}
        NODE {LAYER NODETYPE XY}
    }
}

proc gds::real8 {bytes} {
    set values {}
    binary scan $bytes cu* octets
    foreach {b0 b1 b2 b3 b4 b5 b6 b7} $octets {
        set mantissa 0
        foreach byte [list $b1 $b2 $b3 $b4 $b5 $b6 $b7] {
            set mantissa [expr {$mantissa * 256 + $byte}]
        }
        set value [expr {double($mantissa) * pow(16, ($b0 & 0x7f) - 64 - 14)}]
        lappend values [expr {$b0 & 0x80 ? -$value : $value}]
    }
    return $values
}

# cells: name -> {shapes {LAYER/DATATYPE {polygon ...}} refs {ref ...}}
# ref: {sref name a b c d x y} or {aref name a b c d cols rows x0 y0 x1 y1 x2 y2}
proc gds::read {path} {
    variable records
    variable library_records
    variable element_records

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        error "$path: empty file"
    }

    set cells [dict create]
    set units {}
    set in_cell 0
    set element ""
    set ended 0
    set first 1
    set position 0
    while {$position < $size} {
        if {$ended} {
            if {[string trim [string range $data $position end] \x00] ne ""} {
                error "$path: data after ENDLIB at byte $position"
            }
            break
        }
        if {$position + 4 > $size} {
            error "$path: truncated record header at byte $position"
        }
        binary scan $data "@${position}Sucucu" length code type
        if {$length < 4 || $length % 2} {
            error "$path: record of length $length at byte $position"
        }
        if {$position + $length > $size} {
            error "$path: truncated record at byte $position (length $length, file $size bytes)"
        }
        if {![dict exists $records $code]} {
            error "$path: unknown record type [format 0x%02x $code] at byte $position"
        }
        lassign [dict get $records $code] name expected
        if {$type != $expected} {
            error "$path: $name record with data type $type at byte $position"
        }
        set start [expr {$position + 4}]
        set count [expr {$length - 4}]
        set here $position
        incr position $length
        set unit [lindex {1 2 2 4 4 8 1} $type]
        if {($type == 0 && $count) || ($type != 0 && ($count == 0 || $count % $unit))
                || ($type == 1 && $count != 2)} {
            error "$path: $name record of $count data bytes at byte $here"
        }
        switch $type {
            0 {set value {}}
            1 {binary scan $data "@${start}Su" value}
            2 {binary scan $data "@${start}S[expr {$count / 2}]" value}
            3 {binary scan $data "@${start}I[expr {$count / 4}]" value}
            5 {set value [real8 [string range $data $start [expr {$start + $count - 1}]]]}
            6 {set value [string trimright [string range $data $start [expr {$start + $count - 1}]] \x00]}
        }
        if {$first} {
            if {$name ne "HEADER"} {
                error "$path: not a GDSII file (first record is $name)"
            }
            set first 0
        }

        # inside an element
        if {$element ne ""} {
            set kind [dict get $fields kind]
            if {$name eq "ENDEL"} {
                set item [element $path $kind $fields $here]
                if {$item ne ""} {
                    lassign $item class key content
                    if {$class eq "shape"} {
                        dict lappend shapes $key {*}$content
                    } else {
                        lappend refs $content
                    }
                }
                set element ""
            } elseif {$name in [dict get $element_records $kind]} {
                dict set fields $name $value
            } elseif {$name ni {ELFLAGS PLEX PROPATTR PROPVALUE}} {
                error "$path: $name record inside $kind at byte $here"
            }
            continue
        }

        # inside a cell
        if {$in_cell} {
            if {$name eq "STRNAME"} {
                if {$cell ne ""} {
                    error "$path: second STRNAME in cell $cell at byte $here"
                }
                if {$value eq "" || [dict exists $cells $value]} {
                    error "$path: cell name {$value} empty or used twice at byte $here"
                }
                set cell $value
            } elseif {[dict exists $element_records $name] && $cell ne ""} {
                set element $name
                set fields [dict create kind $name at $here]
            } elseif {$name eq "ENDSTR" && $cell ne ""} {
                dict set cells $cell [dict create shapes $shapes refs $refs]
                set in_cell 0
            } elseif {$name ne "STRCLASS"} {
                error "$path: $name record inside cell {$cell} at byte $here"
            }
            continue
        }

        # library level
        if {$name eq "BGNSTR"} {
            if {$units eq ""} {
                error "$path: cell before UNITS at byte $here"
            }
            set in_cell 1
            set cell ""
            set shapes [dict create]
            set refs {}
        } elseif {$name eq "ENDLIB"} {
            set ended 1
        } elseif {$name eq "UNITS"} {
            if {[llength $value] != 2 || [lindex $value 1] <= 0} {
                error "$path: UNITS record {$value} at byte $here"
            }
            set units $value
        } elseif {$name ni $library_records} {
            error "$path: $name record outside a cell at byte $here"
        }
    }
    if {!$ended} {
        error "$path: truncated, no ENDLIB"
    }
    if {[dict size $cells] == 0} {
        error "$path: no cells"
    }
    return [dict create path $path units $units cells $cells]
}

# one element to a shape {shape LAYER/DATATYPE polygons} or a reference
proc gds::element {path kind fields at} {
    if {$kind in {TEXT NODE}} {
        return {}
    }
    if {![dict exists $fields XY]} {
        error "$path: $kind without XY at byte $at"
    }
    set xy [dict get $fields XY]
    if {$kind in {SREF AREF}} {
        if {![dict exists $fields SNAME]} {
            error "$path: $kind without SNAME at byte $at"
        }
        set matrix [strans $path $fields $at]
        if {$kind eq "SREF"} {
            if {[llength $xy] != 2} {
                error "$path: SREF with [expr {[llength $xy] / 2}] points at byte $at"
            }
            lassign $matrix a b c d
            return [list ref {} [list sref [dict get $fields SNAME] $a $b $c $d {*}$xy]]
        }
        if {![dict exists $fields COLROW] || [llength $xy] != 6} {
            error "$path: AREF without COLROW or three points at byte $at"
        }
        lassign [dict get $fields COLROW] columns rows
        if {$columns < 1 || $rows < 1} {
            error "$path: AREF of $columns x $rows at byte $at"
        }
        return [list ref {} [list aref [dict get $fields SNAME] {*}$matrix $columns $rows {*}$xy]]
    }

    if {![dict exists $fields LAYER]} {
        error "$path: $kind without LAYER at byte $at"
    }
    set layer [expr {[dict get $fields LAYER] & 0xffff}]
    if {$kind eq "BOX"} {
        if {![dict exists $fields BOXTYPE]} {
            error "$path: BOX without BOXTYPE at byte $at"
        }
        set datatype [expr {[dict get $fields BOXTYPE] & 0xffff}]
    } else {
        if {![dict exists $fields DATATYPE]} {
            error "$path: $kind without DATATYPE at byte $at"
        }
        set datatype [expr {[dict get $fields DATATYPE] & 0xffff}]
    }
    if {$kind eq "PATH"} {
        set polygons [path_polygons $path $fields $xy $at]
    } else {
        if {[lrange $xy 0 1] eq [lrange $xy end-1 end]} {
            set xy [lrange $xy 0 end-2]
        }
        if {[llength $xy] < 6} {
            error "$path: $kind with fewer than three points at byte $at"
        }
        set polygons [list $xy]
    }
    return [list shape $layer/$datatype $polygons]
}

# linear part of an SREF or AREF placement
proc gds::strans {path fields at} {
    set bits [expr {[dict exists $fields STRANS] ? [dict get $fields STRANS] : 0}]
    if {$bits & 0x0006} {
        error "$path: absolute magnification or angle at byte $at"
    }
    set magnification [expr {[dict exists $fields MAG] ? [dict get $fields MAG] : 1.0}]
    set angle [expr {[dict exists $fields ANGLE] ? [dict get $fields ANGLE] : 0.0}]
    if {$magnification <= 0} {
        error "$path: magnification $magnification at byte $at"
    }
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) < 1e-9} {
        set cos [lindex {1 0 -1 0} [expr {round($quarter) % 4}]]
        set sin [lindex {0 1 0 -1} [expr {round($quarter) % 4}]]
    } else {
        set cos [expr {cos($angle * acos(-1) / 180.0)}]
        set sin [expr {sin($angle * acos(-1) / 180.0)}]
    }
    if {$magnification != 1.0} {
        set cos [expr {$magnification * $cos}]
        set sin [expr {$magnification * $sin}]
    }
    if {$bits & 0x8000} {
        return [list $cos $sin $sin [expr {-$cos}]]
    }
    return [list $cos [expr {-$sin}] $sin $cos]
}

# a path as segment rectangles and mitred joints, which overlap where they meet
proc gds::path_polygons {path fields xy at} {
    set width [expr {[dict exists $fields WIDTH] ? [dict get $fields WIDTH] : 0}]
    set type [expr {[dict exists $fields PATHTYPE] ? [dict get $fields PATHTYPE] : 0}]
    if {$width < 0} {
        error "$path: PATH with absolute width at byte $at"
    }
    switch $type {
        0 {set begin 0; set end 0}
        2 {set begin [expr {$width / 2.0}]; set end $begin}
        4 {
            set begin [expr {[dict exists $fields BGNEXTN] ? [dict get $fields BGNEXTN] : 0}]
            set end [expr {[dict exists $fields ENDEXTN] ? [dict get $fields ENDEXTN] : 0}]
        }
        1 {error "$path: PATH with round ends at byte $at, which is not measured"}
        default {error "$path: PATHTYPE $type at byte $at"}
    }
    if {$width == 0} {
        return {}
    }
    set half [expr {$width / 2.0}]

    # repeated points dropped
    set points {}
    foreach {x y} $xy {
        if {[llength $points] == 0 || $x != [lindex $points end-1] || $y != [lindex $points end]} {
            lappend points $x $y
        }
    }
    if {[llength $points] == 2} {
        lassign $points x y
        if {$begin + $end <= 0} {
            return {}
        }
        set x1 [expr {$x - $begin}]
        set x2 [expr {$x + $end}]
        return [list [list $x1 [expr {$y - $half}] $x2 [expr {$y - $half}] $x2 [expr {$y + $half}] $x1 [expr {$y + $half}]]]
    }

    set directions {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
        lappend directions [list [expr {($x2 - $x1) / $length}] [expr {($y2 - $y1) / $length}]]
    }
    set last [expr {[llength $directions] - 1}]
    set polygons {}
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        lassign [lindex $directions $i] ux uy
        if {$i == 0} {
            set x1 [expr {$x1 - $begin * $ux}]
            set y1 [expr {$y1 - $begin * $uy}]
        }
        if {$i == $last} {
            set x2 [expr {$x2 + $end * $ux}]
            set y2 [expr {$y2 + $end * $uy}]
        }
        set nx [expr {-$uy * $half}]
        set ny [expr {$ux * $half}]
        lappend polygons [list [expr {$x1 - $nx}] [expr {$y1 - $ny}] [expr {$x2 - $nx}] [expr {$y2 - $ny}] \
            [expr {$x2 + $nx}] [expr {$y2 + $ny}] [expr {$x1 + $nx}] [expr {$y1 + $ny}]]
    }
    for {set i 1} {$i <= $last} {incr i} {
        lassign [lindex $directions [expr {$i - 1}]] ux1 uy1
        lassign [lindex $directions $i] ux2 uy2
        set cross [expr {$ux1 * $uy2 - $uy1 * $ux2}]
        set dot [expr {$ux1 * $ux2 + $uy1 * $uy2}]
        if {abs($cross) < 1e-12 && $dot > 0} {
            continue
        }
        if {$dot < -1e-9} {
            lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x y
            error "$path: PATH turns by more than 90 degrees at ($x, $y), byte $at"
        }
        # outer side of the bend
        set side [expr {$cross > 0 ? -1.0 : 1.0}]
        set n1x [expr {-$uy1 * $side}]
        set n1y [expr {$ux1 * $side}]
        set n2x [expr {-$uy2 * $side}]
        set n2y [expr {$ux2 * $side}]
        set scale [expr {$half / (1.0 + $n1x * $n2x + $n1y * $n2y)}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x y
        lappend polygons [list $x $y [expr {$x + $half * $n1x}] [expr {$y + $half * $n1y}] \
            [expr {$x + $scale * ($n1x + $n2x)}] [expr {$y + $scale * ($n1y + $n2y)}] \
            [expr {$x + $half * $n2x}] [expr {$y + $half * $n2y}]]
    }
    return $polygons
}

proc gds::top_cell {library name} {
    set cells [dict get $library cells]
    set path [dict get $library path]
    if {$name ne ""} {
        if {![dict exists $cells $name]} {
            error "$path: no cell $name"
        }
        return $name
    }
    set used [dict create]
    dict for {cell content} $cells {
        foreach ref [dict get $content refs] {
            set child [lindex $ref 1]
            if {![dict exists $cells $child]} {
                error "$path: cell $cell references $child, which is not in the file"
            }
            dict set used $child 1
        }
    }
    set tops {}
    foreach cell [dict keys $cells] {
        if {![dict exists $used $cell]} {
            lappend tops $cell
        }
    }
    if {[llength $tops] == 0} {
        error "$path: no top cell (every cell is referenced)"
    }
    if {[llength $tops] > 1} {
        error "$path: [llength $tops] top cells ([join [lsort $tops] {, }]), name one with -top"
    }
    return [lindex $tops 0]
}

# polygons of the given LAYER/DATATYPE keys in the top cell's coordinates
proc gds::flatten {library top keys} {
    variable flat
    variable wanted
    variable holds
    set flat [dict create]
    foreach key $keys {
        dict set flat $key {}
    }
    set wanted $keys
    set holds [dict create]
    place $library $top {1 0 0 1 0 0} {}
    return $flat
}

proc gds::holds {library cell trail} {
    variable holds
    variable wanted
    if {[dict exists $holds $cell]} {
        return [dict get $holds $cell]
    }
    if {$cell in $trail} {
        error "[dict get $library path]: cell $cell references itself through [join $trail { > }]"
    }
    set content [dict get $library cells $cell]
    set result 0
    foreach key $wanted {
        if {[dict exists $content shapes $key]} {
            set result 1
            break
        }
    }
    foreach ref [dict get $content refs] {
        set child [lindex $ref 1]
        if {![dict exists $library cells $child]} {
            error "[dict get $library path]: cell $cell references $child, which is not in the file"
        }
        if {[holds $library $child [linsert $trail end $cell]]} {
            set result 1
        }
    }
    dict set holds $cell $result
    return $result
}

proc gds::place {library cell matrix trail} {
    variable flat
    variable wanted
    if {![holds $library $cell $trail]} {
        return
    }
    set content [dict get $library cells $cell]
    lassign $matrix a b c d e f
    set shapes [dict get $content shapes]
    foreach key $wanted {
        if {![dict exists $shapes $key]} {
            continue
        }
        set polygons [dict get $flat $key]
        dict set flat $key {}
        if {$matrix eq {1 0 0 1 0 0}} {
            lappend polygons {*}[dict get $shapes $key]
        } else {
            foreach polygon [dict get $shapes $key] {
                set points {}
                foreach {x y} $polygon {
                    lappend points [expr {$a * $x + $b * $y + $e}] [expr {$c * $x + $d * $y + $f}]
                }
                lappend polygons $points
            }
        }
        dict set flat $key $polygons
    }

    set trail [linsert $trail end $cell]
    foreach ref [dict get $content refs] {
        if {[lindex $ref 0] eq "aref"} {
            lassign $ref - child la lb lc ld columns rows x0 y0 x1 y1 x2 y2
            set column_x [step [expr {$x1 - $x0}] $columns]
            set column_y [step [expr {$y1 - $y0}] $columns]
            set row_x [step [expr {$x2 - $x0}] $rows]
            set row_y [step [expr {$y2 - $y0}] $rows]
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    set x [expr {$x0 + $column * $column_x + $row * $row_x}]
                    set y [expr {$y0 + $column * $column_y + $row * $row_y}]
                    place $library $child [compose $matrix [list $la $lb $lc $ld $x $y]] $trail
                }
            }
        } else {
            lassign $ref - child la lb lc ld x y
            place $library $child [compose $matrix [list $la $lb $lc $ld $x $y]] $trail
        }
    }
}

proc gds::step {span count} {
    if {$span % $count == 0} {
        return [expr {$span / $count}]
    }
    return [expr {double($span) / $count}]
}

proc gds::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
        [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}] \
        [expr {$a * $t + $b * $u + $e}] [expr {$c * $t + $d * $u + $f}]]
}

namespace eval region {}

# Scan-line boolean of polygon layers. Each expression is a Tcl expression over
# the variables l0, l1, ... (1 where that layer covers). Returns one list of
# trapezoids {ylow yhigh xleft_low xright_low xleft_high xright_high} for each
# expression, merged upwards where the sides continue.
proc region::sweep {layers expressions} {
    set names {}
    for {set k 0} {$k < [llength $layers]} {incr k} {
        lappend names l$k
    }
    set lambdas [lmap expression $expressions {list $names [list expr $expression]}]
    set outputs [llength $expressions]
    set simple [expr {[llength $layers] == 1 && [lindex $expressions 0] eq {$l0}}]

    # edges {ylow yhigh xlow xhigh weight layer}, polygons counter-clockwise
    set edges {}
    set k 0
    foreach polygons $layers {
        foreach polygon $polygons {
            set xp [lindex $polygon end-1]
            set yp [lindex $polygon end]
            set area 0
            foreach {x y} $polygon {
                set area [expr {$area + $xp * $y - $x * $yp}]
                set xp $x
                set yp $y
            }
            if {$area == 0} {
                continue
            }
            set sense [expr {$area > 0 ? 1 : -1}]
            set xp [lindex $polygon end-1]
            set yp [lindex $polygon end]
            foreach {x y} $polygon {
                if {$y > $yp} {
                    lappend edges [list $yp $y $xp $x [expr {-$sense}] $k]
                } elseif {$y < $yp} {
                    lappend edges [list $y $yp $x $xp $sense $k]
                }
                set xp $x
                set yp $y
            }
        }
        incr k
    }
    if {[llength $edges] == 0} {
        return [lrepeat $outputs {}]
    }
    for {set q 0} {$q < $outputs} {incr q} {
        set results($q) {}
    }
    set edges [lsort -real -index 0 $edges]
    set levels {}
    set manhattan 1
    foreach edge $edges {
        lassign $edge ylow yhigh xlow xhigh
        lappend levels $ylow $yhigh
        if {$xlow != $xhigh} {
            set manhattan 0
        }
    }
    set levels [lsort -real -unique $levels]

    # vertical edges only: the active list is kept in the slab's item form
    # {x x x weight layer ylow yhigh}, sorted by x
    if {$manhattan} {
        set edges [lmap edge $edges {
            lassign $edge ylow yhigh x - weight layer
            list $x $x $x $weight $layer $ylow $yhigh
        }]
    }

    set open [lrepeat $outputs {}]
    set open_top ""
    set active {}
    set next 0
    set count [llength $edges]
    foreach y0 [lrange $levels 0 end-1] y1 [lrange $levels 1 end] {
        if {$manhattan} {
            set active [lsearch -all -inline -not -exact -real -index 6 $active $y0]
            set added 0
            while {$next < $count && [lindex $edges $next 5] <= $y0} {
                lappend active [lindex $edges $next]
                incr next
                set added 1
            }
            if {$added} {
                set active [lsort -real -index 1 $active]
            }
        } else {
            set kept {}
            foreach edge $active {
                if {[lindex $edge 1] > $y0} {
                    lappend kept $edge
                }
            }
            set active $kept
            while {$next < $count && [lindex $edges $next 0] <= $y0} {
                lappend active [lindex $edges $next]
                incr next
            }
        }
        if {[llength $active] == 0} {
            continue
        }

        set bottom $y0
        while {$bottom < $y1} {
            if {$manhattan} {
                set top $y1
                set items $active
            } else {
                lassign [slab $active $bottom $y1] top items
            }
            if {$simple} {
                set intervals [list [walk_union $items $bottom]]
            } else {
                set intervals [walk $items $k $lambdas $bottom]
            }

            # continue the trapezoids of the slab below, close the rest
            for {set q 0} {$q < $outputs} {incr q} {
                set previous [lindex $open $q]
                set current {}
                if {$open_top != $bottom} {
                    set finished [dict values $previous]
                    set previous {}
                } else {
                    set finished {}
                }
                foreach interval [lindex $intervals $q] {
                    lassign $interval xlb xlt xrb xrt
                    set key "$xlb $xrb"
                    if {[dict exists $previous $key]} {
                        lassign [dict get $previous $key] ylow - plb prb plt prt
                        set rise [expr {$bottom - $ylow}]
                        set height [expr {$top - $bottom}]
                        if {abs(($plt - $plb) * $height - ($xlt - $xlb) * $rise) <= 1e-9 * $rise * $height
                                && abs(($prt - $prb) * $height - ($xrt - $xrb) * $rise) <= 1e-9 * $rise * $height} {
                            dict unset previous $key
                            dict set current "$xlt $xrt" [list $ylow $top $plb $prb $xlt $xrt]
                            continue
                        }
                    }
                    dict set current "$xlt $xrt" [list $bottom $top $xlb $xrb $xlt $xrt]
                }
                lappend results($q) {*}$finished {*}[dict values $previous]
                lset open $q $current
            }
            set open_top $top
            set bottom $top
        }
    }
    set trapezoids {}
    for {set q 0} {$q < $outputs} {incr q} {
        lappend trapezoids [concat $results($q) [dict values [lindex $open $q]]]
    }
    return $trapezoids
}

# Edge positions at the bottom and top of a slab, cut below the first
# crossing. Positions computed at a crossing differ in the last bits, so the
# order at the bottom is taken to 1e-3 units and then by the top.
proc region::slab {active bottom top} {
    while 1 {
        set items {}
        set sloped 0
        foreach edge $active {
            lassign $edge ylow yhigh xlow xhigh weight layer
            if {$xlow == $xhigh} {
                lappend items [list $xlow $xlow $xlow $weight $layer]
            } else {
                set rise [expr {double($yhigh - $ylow)}]
                set xb [expr {$xlow + ($xhigh - $xlow) * ($bottom - $ylow) / $rise}]
                lappend items [list [expr {round($xb * 1000.0)}] $xb \
                    [expr {$xlow + ($xhigh - $xlow) * ($top - $ylow) / $rise}] $weight $layer]
                set sloped 1
            }
        }
        if {!$sloped} {
            return [list $top [lsort -real -index 0 $items]]
        }
        set items [lsort -real -index 0 [lsort -real -index 2 [lmap item $items {
            lset item 0 [expr {round([lindex $item 1] * 1000.0)}]
        }]]]
        set first $top
        set previous ""
        foreach item $items {
            if {$previous ne ""} {
                lassign $previous - pb pt
                lassign $item - xb xt
                if {$xt < $pt - 1e-7} {
                    set fraction [expr {($xb - $pb) / double(($xb - $pb) - ($xt - $pt))}]
                    set crossing [expr {$bottom + $fraction * ($top - $bottom)}]
                    if {$crossing > $bottom + 1e-7 && $crossing < $first} {
                        set first $crossing
                    }
                }
            }
            set previous $item
        }
        if {$first >= $top} {
            return [list $top $items]
        }
        set top $first
    }
}

# the same for one layer alone
proc region::walk_union {items y} {
    set count 0
    set intervals {}
    foreach item $items {
        lassign $item - xb xt weight
        if {$count == 0} {
            set last [lindex $intervals end]
            if {$last ne "" && abs([lindex $last 2] - $xb) < 1e-6 && abs([lindex $last 3] - $xt) < 1e-6} {
                set start [lrange $last 0 1]
                set intervals [lrange $intervals 0 end-1]
            } else {
                set start [list $xb $xt]
            }
        }
        incr count $weight
        if {$count == 0} {
            lassign $start sb st
            if {abs($sb - $xb) >= 1e-6 || abs($st - $xt) >= 1e-6} {
                lappend intervals [list $sb $st $xb $xt]
            }
        } elseif {$count < 0} {
            error "self-intersecting polygon near ([um $xb], [um $y]) um"
        }
    }
    return $intervals
}

# intervals {xleft_bottom xleft_top xright_bottom xright_top} of each expression
proc region::walk {items layers lambdas y} {
    set counts [lrepeat $layers 0]
    set outputs [llength $lambdas]
    set states [lrepeat $outputs 0]
    set starts [lrepeat $outputs {}]
    set intervals [lrepeat $outputs {}]
    set total [llength $items]
    for {set j 0} {$j < $total} {incr j} {
        lassign [lindex $items $j] - xb xt weight layer
        lset counts $layer [expr {[lindex $counts $layer] + $weight}]
        if {$j + 1 < $total} {
            lassign [lindex $items [expr {$j + 1}]] - nb nt
            if {abs($nb - $xb) < 1e-6 && abs($nt - $xt) < 1e-6} {
                continue
            }
        }
        set flags {}
        foreach count $counts {
            if {$count < 0} {
                error "self-intersecting polygon near ([um $xb], [um $y]) um"
            }
            lappend flags [expr {$count > 0}]
        }
        for {set q 0} {$q < $outputs} {incr q} {
            set value [apply [lindex $lambdas $q] {*}$flags]
            if {$value != [lindex $states $q]} {
                lset states $q $value
                if {$value} {
                    set last [lindex $intervals $q end]
                    if {$last ne "" && abs([lindex $last 2] - $xb) < 1e-6 && abs([lindex $last 3] - $xt) < 1e-6} {
                        lset starts $q [lrange $last 0 1]
                        lset intervals $q [lrange [lindex $intervals $q] 0 end-1]
                    } else {
                        lset starts $q [list $xb $xt]
                    }
                } else {
                    lassign [lindex $starts $q] sb st
                    if {abs($sb - $xb) >= 1e-6 || abs($st - $xt) >= 1e-6} {
                        set list [lindex $intervals $q]
                        lappend list [list $sb $st $xb $xt]
                        lset intervals $q $list
                    }
                }
            }
        }
    }
    return $intervals
}

proc region::area {trapezoids} {
    set area 0.0
    foreach trapezoid $trapezoids {
        lassign $trapezoid ylow yhigh xlb xrb xlt xrt
        set area [expr {$area + 0.5 * (($xrb - $xlb) + ($xrt - $xlt)) * ($yhigh - $ylow)}]
    }
    return $area
}

# rectangles {x1 y1 x2 y2} as one merged set, cut in rows with the widest runs
proc region::union {rectangles} {
    set polygons [lmap r $rectangles {
        lassign $r x1 y1 x2 y2
        list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2
    }]
    return [lmap t [lindex [sweep [list $polygons] {$l0}] 0] {
        lassign $t ylow yhigh xlb xrb
        list $xlb $ylow $xrb $yhigh
    }]
}

proc region::transpose {rectangles} {
    return [lmap r $rectangles {
        lassign $r x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }]
}

# coordinates are kept in database units; um converts for messages
proc region::um {value} {
    return [format %.3f [expr {$value * $::rules::um_per_unit}]]
}

namespace eval rules {
    variable um_per_unit 0.001

    # LU.b (layout rules, section 7.2 Latch-up), with the kit's KLayout deck
    # derivations: N+ is Activ not pSD and not nSD:block, a tie is Activ and
    # pSD, and both count only in PWell, which is everything outside NWell and
    # PWell:block. The deck also cuts a 1 nm band at DigiSub's edge out of
    # PWell, which moves no distance and is left out.
    # The deck grows the ties by 20 um with square corners and flags only N+
    # areas that touch no grown tie. Here every point of N+ must lie within
    # 20 um in a straight line, so an area reached only in part, or only
    # across a tie's corner, fails.
    variable lu_b_reach 20.0
    variable latchup_layers {activ 1/0 psd 14/0 nsd_block 7/21 nwell 31/0 pwell_block 46/21}

    # M1.e and M1.f (section 5.16 Metal1), Mn.e and Mn.f (5.17 Metaln),
    # TM2.bR (5.25 TopMetal2): rule, layer, key, width, run, space. A wide
    # line is what survives the deck's sizing down and back up by half the
    # width, and the run is its projection limit, so both must be exceeded.
    # The deck's separation check is shielded, and the wide part's own edges
    # shield a neighbour that is wide too, so it reports no gap between two
    # wide lines. Every facing pair counts here.
    variable spacing_rules {
        M1.e Metal1 8/0 0.3 1.0 0.22
        M1.f Metal1 8/0 10.0 10.0 0.6
        M2.e Metal2 10/0 0.39 1.0 0.24
        M2.f Metal2 10/0 10.0 10.0 0.6
        M3.e Metal3 30/0 0.39 1.0 0.24
        M3.f Metal3 30/0 10.0 10.0 0.6
        M4.e Metal4 50/0 0.39 1.0 0.24
        M4.f Metal4 50/0 10.0 10.0 0.6
        M5.e Metal5 67/0 0.39 1.0 0.24
        M5.f Metal5 67/0 10.0 10.0 0.6
        TM2.bR TopMetal2 134/0 5.0 50.0 5.0
    }

    # TM2.bR leaves inductors out of the wide part
    variable inductor 27/0
}

proc rules::units {library} {
    variable um_per_unit
    set meters [lindex [dict get $library units] 1]
    set um_per_unit [expr {$meters * 1e6}]
    return [expr {1.0 / $um_per_unit}]
}

# database units of a length in um, exact where the grid allows
proc rules::length {value per_um} {
    set units [expr {$value * $per_um}]
    if {abs($units - round($units)) < 1e-6} {
        return [expr {round($units)}]
    }
    return $units
}

proc rules::latchup {flat per_um} {
    variable latchup_layers
    variable lu_b_reach
    set layers [lmap {name key} $latchup_layers {dict get $flat $key}]
    if {[llength [lindex $layers 0]] == 0} {
        error "LU.b: no Activ (1/0) in the layout"
    }
    lassign [region::sweep $layers {
        {$l0 && !$l1 && !$l2 && !$l3 && !$l4}
        {$l0 && $l1 && !$l3 && !$l4}
    }] nplus ties
    if {[llength $nplus] == 0} {
        error "LU.b: no N+ Activ outside NWell and PWell:block in the layout"
    }
    set reach [length $lu_b_reach $per_um]
    set resolution [length 0.001 $per_um]

    # ties in bins of the reach
    set bins [dict create]
    set index 0
    foreach tie $ties {
        lassign [bounds $tie] x1 y1 x2 y2
        for {set i [expr {int(floor($x1 / $reach))}]} {$i <= int(floor($x2 / $reach))} {incr i} {
            for {set j [expr {int(floor($y1 / $reach))}]} {$j <= int(floor($y2 / $reach))} {incr j} {
                dict lappend bins "$i $j" $index
            }
        }
        incr index
    }

    set violations {}
    set areas [connected $nplus]
    foreach area $areas {
        set worst {}
        foreach piece $area {
            set found [uncovered $piece $ties $bins $reach $resolution]
            if {$found ne "" && ($worst eq "" || [lindex $found 2] > [lindex $worst 2])} {
                set worst $found
            }
        }
        if {$worst ne ""} {
            lassign $worst x y distance
            if {$distance eq "Inf"} {
                set text "no substrate tie in the layout"
            } else {
                set text "[region::um $distance] um from the nearest substrate tie"
            }
            lappend violations [list LU.b "N+ Activ" $x $y "$text, limit [format %g $lu_b_reach]"]
        }
    }
    return [list $violations "LU.b on [count [llength $areas] {N+ area}] and [count [llength $ties] {tie piece}]"]
}

proc rules::count {number noun} {
    return "$number $noun[expr {$number == 1 ? {} : {s}}]"
}

proc rules::bounds {trapezoid} {
    lassign $trapezoid ylow yhigh xlb xrb xlt xrt
    return [list [expr {min($xlb, $xlt)}] $ylow [expr {max($xrb, $xrt)}] $yhigh]
}

# trapezoids grouped into areas that share an edge
proc rules::connected {trapezoids} {
    set count [llength $trapezoids]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set bottoms [dict create]
    set tops [dict create]
    set i 0
    foreach t $trapezoids {
        dict lappend bottoms [lindex $t 0] $i
        dict lappend tops [lindex $t 1] $i
        incr i
    }
    dict for {y uppers} $bottoms {
        if {![dict exists $tops $y]} {
            continue
        }
        foreach upper $uppers {
            lassign [lindex $trapezoids $upper] - - ulow uhigh
            foreach lower [dict get $tops $y] {
                lassign [lindex $trapezoids $lower] - - - - llow lhigh
                if {min($uhigh, $lhigh) > max($ulow, $llow)} {
                    set a [root parent $upper]
                    set b [root parent $lower]
                    if {$a != $b} {
                        lset parent $a $b
                    }
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root parent $i] [lindex $trapezoids $i]
    }
    return [dict values $groups]
}

proc rules::root {parent_name i} {
    upvar 1 $parent_name parent
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# A point of the piece farther than reach from every tie {x y distance}, or
# empty. A piece whose corners all lie within reach of one convex tie piece
# lies wholly within it; others are halved down to the resolution.
proc rules::uncovered {piece ties bins reach resolution} {
    set stack [list $piece]
    set pieces 0
    set worst {}
    while {[llength $stack]} {
        set piece [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {[incr pieces] > 200000} {
            lassign $piece ylow - xlb
            error "LU.b: undecided near ([region::um $xlb], [region::um $ylow]) um after $pieces pieces"
        }
        lassign $piece ylow yhigh xlb xrb xlt xrt
        set corners [list $xlb $ylow $xrb $ylow $xrt $yhigh $xlt $yhigh]
        set x1 [expr {min($xlb, $xlt) - $reach}]
        set x2 [expr {max($xrb, $xrt) + $reach}]
        set candidates [dict create]
        for {set i [expr {int(floor($x1 / $reach))}]} {$i <= int(floor($x2 / $reach))} {incr i} {
            for {set j [expr {int(floor(($ylow - $reach) / $reach))}]} {$j <= int(floor(($yhigh + $reach) / $reach))} {incr j} {
                if {[dict exists $bins "$i $j"]} {
                    foreach index [dict get $bins "$i $j"] {
                        dict set candidates $index 1
                    }
                }
            }
        }

        set nearest [lrepeat 4 Inf]
        set covered 0
        foreach index [dict keys $candidates] {
            set tie [lindex $ties $index]
            set inside 1
            set c 0
            foreach {x y} $corners {
                set distance [distance $x $y $tie]
                if {$distance < [lindex $nearest $c]} {
                    lset nearest $c $distance
                }
                if {$distance > $reach + 1e-6} {
                    set inside 0
                }
                incr c
            }
            if {$inside} {
                set covered 1
                break
            }
        }
        if {$covered} {
            continue
        }
        # corners out of reach, measured to every tie for the report
        set c 0
        foreach {x y} $corners {
            if {[lindex $nearest $c] > $reach + 1e-6} {
                set distance [nearest $x $y $ties]
                if {$worst eq "" || $distance > [lindex $worst 2]} {
                    set worst [list $x $y $distance]
                }
            }
            incr c
        }
        if {$worst ne ""} {
            return $worst
        }

        # halve across the longer side
        set width [expr {max($xrb - $xlb, $xrt - $xlt)}]
        set height [expr {$yhigh - $ylow}]
        if {max($width, $height) <= $resolution} {
            continue
        }
        if {$width > $height} {
            set cb [expr {($xlb + $xrb) / 2.0}]
            set ct [expr {($xlt + $xrt) / 2.0}]
            lappend stack [list $ylow $yhigh $xlb $cb $xlt $ct] [list $ylow $yhigh $cb $xrb $ct $xrt]
        } else {
            set ym [expr {($ylow + $yhigh) / 2.0}]
            set xlm [expr {($xlb + $xlt) / 2.0}]
            set xrm [expr {($xrb + $xrt) / 2.0}]
            lappend stack [list $ylow $ym $xlb $xrb $xlm $xrm] [list $ym $yhigh $xlm $xrm $xlt $xrt]
        }
    }
    return $worst
}

proc rules::nearest {x y ties} {
    set best Inf
    foreach tie $ties {
        set distance [distance $x $y $tie]
        if {$distance < $best} {
            set best $distance
        }
    }
    return $best
}

proc rules::distance {x y trapezoid} {
    lassign $trapezoid ylow yhigh xlb xrb xlt xrt
    if {$y >= $ylow && $y <= $yhigh} {
        set t [expr {$yhigh > $ylow ? ($y - $ylow) / double($yhigh - $ylow) : 0.0}]
        if {$x >= $xlb + $t * ($xlt - $xlb) && $x <= $xrb + $t * ($xrt - $xrb)} {
            return 0.0
        }
    }
    set best Inf
    foreach {ax ay bx by} [list $xlb $ylow $xrb $ylow $xrb $ylow $xrt $yhigh \
            $xrt $yhigh $xlt $yhigh $xlt $yhigh $xlb $ylow] {
        set dx [expr {$bx - $ax}]
        set dy [expr {$by - $ay}]
        set square [expr {$dx * $dx + $dy * $dy}]
        if {$square == 0} {
            set t 0.0
        } else {
            set t [expr {max(0.0, min(1.0, (($x - $ax) * $dx + ($y - $ay) * $dy) / double($square)))}]
        }
        set distance [expr {hypot($x - $ax - $t * $dx, $y - $ay - $t * $dy)}]
        if {$distance < $best} {
            set best $distance
        }
    }
    return $best
}

proc rules::wide_metal {flat per_um} {
    variable spacing_rules
    variable inductor
    set violations {}
    set measured {}
    set merged [dict create]
    foreach {rule layer key width run space} $spacing_rules {
        set polygons [dict get $flat $key]
        if {[llength $polygons] == 0} {
            continue
        }
        if {![dict exists $merged $key]} {
            set metal [rectangles [lindex [region::sweep [list $polygons] {$l0}] 0] $layer]
            dict set merged $key [list $metal [edges $metal]]
            lappend measured $layer
        }
        lassign [dict get $merged $key] metal metal_edges
        set base $metal
        if {$rule eq "TM2.bR" && [llength [dict get $flat $inductor]]} {
            set base [rectangles [lindex [region::sweep [list $polygons [dict get $flat $inductor]] {{$l0 && !$l1}}] 0] $layer]
        }
        set wide [opening $base [expr {[length $width $per_um] / 2.0}]]
        foreach found [facing [edges $wide] $metal_edges [length $space $per_um] [length $run $per_um]] {
            lassign $found x y gap overlap
            lappend violations [list $rule $layer $x $y \
                "space [region::um $gap] um over a [region::um $overlap] um run beside a line wider than [format %g $width] um, limit [format %g $space]"]
        }
    }
    if {[llength $measured] == 0} {
        error "wide-metal spacing: no Metal1 to Metal5 or TopMetal2 in the layout"
    }
    return [list $violations "wide-metal spacing on [join $measured {, }]"]
}

proc rules::rectangles {trapezoids layer} {
    return [lmap t $trapezoids {
        lassign $t ylow yhigh xlb xrb xlt xrt
        if {$xlb != $xlt || $xrb != $xrt} {
            error "wide-metal spacing: $layer has a non-Manhattan edge near ([region::um $xlb], [region::um $ylow]) um, which is not measured"
        }
        list $xlb $ylow $xrb $yhigh
    }]
}

# square opening: parts of the merged rectangles strictly wider than 2 half
proc rules::opening {rectangles half} {
    set rows {}
    foreach r $rectangles {
        lassign $r x1 y1 x2 y2
        if {$x2 - $x1 > 2 * $half + 1e-6} {
            lappend rows [list [expr {$x1 + $half}] $y1 [expr {$x2 - $half}] $y2]
        }
    }
    set core {}
    foreach r [region::transpose [region::union [region::transpose $rows]]] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 2 * $half + 1e-6} {
            lappend core [list [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2]
        }
    }
    if {[llength $core] == 0} {
        return {}
    }
    return [region::union $core]
}

# boundary of a merged rectangle set: left right bottom top, each {position low high}
proc rules::edges {rectangles} {
    set left {}
    set right {}
    set bottoms [dict create]
    set tops [dict create]
    foreach r $rectangles {
        lassign $r x1 y1 x2 y2
        lappend left [list $x1 $y1 $y2]
        lappend right [list $x2 $y1 $y2]
        dict lappend bottoms $y1 [list $x1 $x2]
        dict lappend tops $y2 [list $x1 $x2]
    }
    set bottom {}
    set top {}
    foreach y [lsort -real -unique [concat [dict keys $bottoms] [dict keys $tops]]] {
        set above [expr {[dict exists $bottoms $y] ? [lsort -real -index 0 [dict get $bottoms $y]] : {}}]
        set below [expr {[dict exists $tops $y] ? [lsort -real -index 0 [dict get $tops $y]] : {}}]
        foreach interval [difference $above $below] {
            lappend bottom [list $y {*}$interval]
        }
        foreach interval [difference $below $above] {
            lappend top [list $y {*}$interval]
        }
    }
    return [list [join_edges $left] [join_edges $right] [join_edges $bottom] [join_edges $top]]
}

# sorted disjoint intervals a minus b
proc rules::difference {a b} {
    set result {}
    set j 0
    set count [llength $b]
    foreach interval $a {
        lassign $interval low high
        while {$j < $count && [lindex $b $j 1] <= $low} {
            incr j
        }
        set k $j
        while {$k < $count && [lindex $b $k 0] < $high} {
            lassign [lindex $b $k] blow bhigh
            if {$blow > $low} {
                lappend result [list $low $blow]
            }
            set low [expr {max($low, $bhigh)}]
            incr k
        }
        if {$high > $low} {
            lappend result [list $low $high]
        }
    }
    return $result
}

# collinear pieces that touch become one edge
proc rules::join_edges {pieces} {
    set result {}
    foreach piece [lsort -real -index 0 [lsort -real -index 1 $pieces]] {
        lassign $piece position low high
        if {[llength $result]} {
            lassign [lindex $result end] p l h
            if {$p == $position && $low <= $h} {
                lset result end [list $p $l [expr {max($h, $high)}]]
                continue
            }
        }
        lappend result $piece
    }
    return $result
}

# wide edges facing metal edges closer than space over more than run
proc rules::facing {wide metal space run} {
    lassign $wide wide_left wide_right wide_bottom wide_top
    lassign $metal metal_left metal_right metal_bottom metal_top
    set found {}
    foreach {edges others sign across} [list \
            $wide_right $metal_left 1 x $wide_left $metal_right -1 x \
            $wide_top $metal_bottom 1 y $wide_bottom $metal_top -1 y] {
        foreach edge $edges {
            lassign $edge a p q
            # others sorted by position: first index past a in the facing direction
            set i [lsearch -sorted -real -bisect -index 0 $others $a]
            if {$sign > 0} {
                incr i
                set indices {}
                while {$i < [llength $others] && [lindex $others $i 0] < $a + $space - 1e-6} {
                    lappend indices $i
                    incr i
                }
            } else {
                while {$i >= 0 && [lindex $others $i 0] >= $a} {
                    incr i -1
                }
                set indices {}
                while {$i >= 0 && [lindex $others $i 0] > $a - $space + 1e-6} {
                    lappend indices $i
                    incr i -1
                }
            }
            foreach i $indices {
                lassign [lindex $others $i] b r t
                if {$b == $a} {
                    continue
                }
                set overlap [expr {min($q, $t) - max($p, $r)}]
                if {$overlap > $run + 1e-6} {
                    set middle [expr {(max($p, $r) + min($q, $t)) / 2.0}]
                    set gap [expr {abs($b - $a)}]
                    if {$across eq "x"} {
                        lappend found [list [expr {($a + $b) / 2.0}] $middle $gap $overlap]
                    } else {
                        lappend found [list $middle [expr {($a + $b) / 2.0}] $gap $overlap]
                    }
                }
            }
        }
    }
    return $found
}

# violations and a summary of one file
proc rules::check {path top checks} {
    variable latchup_layers
    variable spacing_rules
    variable inductor
    set library [gds::read $path]
    set per_um [units $library]
    set cell [gds::top_cell $library $top]
    set keys {}
    foreach {name key} $latchup_layers {
        lappend keys $key
    }
    foreach {rule layer key width run space} $spacing_rules {
        lappend keys $key
    }
    lappend keys $inductor
    set flat [gds::flatten $library $cell [lsort -unique $keys]]

    set violations {}
    set notes {}
    if {"lu_b" in $checks} {
        lassign [latchup $flat $per_um] found note
        lappend violations {*}$found
        lappend notes $note
    }
    if {"wide_metal" in $checks} {
        lassign [wide_metal $flat $per_um] found note
        lappend violations {*}$found
        lappend notes $note
    }
    set violations [lsort -real -index 2 [lsort -real -index 3 $violations]]
    # a gap between two wide lines is found from both sides
    set lines {}
    foreach v [lsort -index 0 $violations] {
        lassign $v rule layer x y text
        set line [format "%s %s at (%s, %s) um: %s" $rule $layer [region::um $x] [region::um $y] $text]
        if {$line ne [lindex $lines end]} {
            lappend lines $line
        }
    }
    return [list $lines "cell $cell, [join $notes {; }]"]
}

proc main {arguments} {
    global usage
    set top ""
    set checks {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -top {set top $value}
            -check {
                if {$value ni {lu_b wide_metal}} {
                    error $usage
                }
                lappend checks $value
            }
            default {error $usage}
        }
        if {$value eq ""} {
            error $usage
        }
    }
    if {[llength $arguments] == 0} {
        error $usage
    }
    if {[llength $checks] == 0} {
        set checks {lu_b wide_metal}
    }

    set status 0
    foreach path $arguments {
        if {[catch {rules::check $path $top $checks} result]} {
            puts stderr "$path: error: $result"
            puts "$path: not measured: $result"
            set status 2
            continue
        }
        lassign $result lines summary
        foreach line $lines {
            puts $line
        }
        if {[llength $lines]} {
            puts "$path: [rules::count [llength $lines] violation] ($summary)"
            set status [expr {max($status, 1)}]
        } else {
            puts "$path: clean ($summary)"
        }
    }
    return $status
}

# the tests source this file for its procs, so main runs only as the script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
