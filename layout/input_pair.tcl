# input pair: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/input_pair.tcl
# from the project root; writes build/gds/input_pair.gds

# the kit's npn13G2 cell is written back as read, because Magic's own npn
# generator gives GDS that the kit's deck refuses
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# resistors from the kit's generator, with bar contacts off (CntB.h1)
set rsil [magic::gencell_makecell sg13g2::rsil w 4 l 10.45 bar 0 guard 0]
set rppd [magic::gencell_makecell sg13g2::rppd w 4 l 3.2 bar 0 guard 0]

# the generator leaves EXTBlock off rppd, so it is added over the pSD
load $rppd
property MASKHINTS_EXTBLOCK "-2.18um -2.21um 2.18um 2.21um"

cellname create input_pair
load input_pair
source [file join [file dirname [info script]] draw.tcl]


# grid: pair units in rows and columns 0 to 7, dummies in rows and columns
# -1 and 8, clamps in row -2. Rings of neighbouring rows share one segment,
# which carries the substrate tie.
set pitch_x 8.0
set pitch_y 6.21
proc column_x {column} { return [expr {($column - 3.5) * $::pitch_x}] }
proc row_y {row} { return [expr {($row - 3.5) * $::pitch_y}] }
proc seam_y {row} { return [expr {[row_y $row] + 3.33}] }

set left [expr {[column_x -1] - 4.4}]
set right [expr {-$left}]

# rails beside each column, offsets from the unit centre: the emitter rail
# runs between collector and base, so that it screens the base from the
# collector it would otherwise couple to as Miller capacitance. The
# collector rails run a layer lower, on Metal2, which keeps their coupling
# to the emitter rails small: 64 fF of it across each side, in parallel with
# a pair that a full-range overload drives deep into saturation, stopped
# every whole-circuit run there on 'timestep too small'.
array set rail_offset {b 1.6 e 2.4 c 3.4}

# buses over the bottom dummy row, top to bottom
set bus_nets {c1 c2 b1 b2 e1 e2}
foreach net $bus_nets index {0 1 2 3 4 5} {
    set bus_y($net) [expr {[seam_y -1] - 0.75 - 0.9 * $index}]
    set bus_taps($net) {}
}

# a vertical Metal3 run down or up to its bus, ending in a via
proc to_bus {net x y} {
    set yb $::bus_y($net)
    rect m3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$yb + ($y > $yb ? -0.25 : 0.25)}]
    square via3 $x $yb 0.15
    lappend ::bus_taps($net) $x
}

# pair units: A (Q1) where row + column is even, B (Q2) mirrored
proc pair_unit {x y side} {
    if {$side eq "A"} {
        set sign -1
        place npn13G2 $x $y
    } else {
        set sign 1
        place npn13G2 $x $y h
    }
    set c [expr {$x + $sign * $::rail_offset(c)}]
    set b [expr {$x + $sign * $::rail_offset(b)}]
    set e [expr {$x + $sign * $::rail_offset(e)}]
    rect m1 [expr {$x + $sign * 0.6}] [expr {$y + 1.01}] [expr {$c + $sign * 0.2}] [expr {$y + 1.25}]
    square m1 $c [expr {$y + 1.13}] 0.2
    square m2 $c [expr {$y + 1.13}] 0.2
    square via1 $c [expr {$y + 1.13}] 0.15
    rect m1 [expr {$x + $sign * 0.6}] [expr {$y - 1.26}] [expr {$b + $sign * 0.2}] [expr {$y - 1.02}]
    stack $b [expr {$y - 1.14}]
    rect m2 [expr {$x + $sign * 0.5}] [expr {$y - 0.19}] [expr {$e + $sign * 0.2}] [expr {$y + 0.19}]
    square via2 $e $y 0.15
}

for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        pair_unit [column_x $column] [row_y $row] [expr {($row + $column) % 2 ? "B" : "A"}]
    }
}

# rails of both sides beside every column, from the top row to the buses
set rail_top [expr {[row_y 7] + 1.6}]
for {set column 0} {$column < 8} {incr column} {
    set x [column_x $column]
    foreach kind {b e} {
        to_bus ${kind}1 [expr {$x - $rail_offset($kind)}] $rail_top
        to_bus ${kind}2 [expr {$x + $rail_offset($kind)}] $rail_top
    }
    foreach net {c1 c2} sign {-1 1} {
        set xc [expr {$x + $sign * $rail_offset(c)}]
        set yb $bus_y($net)
        rect m2 [expr {$xc - 0.25}] $rail_top [expr {$xc + 0.25}] [expr {$yb - 0.25}]
        square via2 $xc $yb 0.15
        square m3 $xc $yb 0.25
        square via3 $xc $yb 0.15
        lappend bus_taps($net) $xc
    }
}

# dummies: collector, base and emitter shorted on Metal1 and held on ce,
# apart from the substrate. With every terminal on vss, each dummy met
# singular matrices in its self-heating model whenever an operating point
# started from the initial junction voltages.
proc dummy {x y} {
    place npn13G2 $x $y
    rect m1 [expr {$x - 0.35}] [expr {$y - 1.26}] [expr {$x + 0.35}] [expr {$y + 1.25}]
}

for {set column -1} {$column <= 8} {incr column} {
    if {$column ni {2 3 4 5}} {
        dummy [column_x $column] [row_y -1]
    }
    dummy [column_x $column] [row_y 8]
}
for {set row 0} {$row < 8} {incr row} {
    dummy [column_x -1] [row_y $row]
    dummy [column_x 8] [row_y $row]
}

# dummy ring on ce: a Metal1 bar along the collectors of the top row and of
# each end of the bottom row, one out from each side dummy, and a Metal2
# rail down each side
set ring_x [expr {[column_x 8] + 3.4}]
proc ring_bar {row x1 x2} {
    set y [row_y $row]
    rect m1 $x1 [expr {$y + 1.01}] $x2 [expr {$y + 1.25}]
}
ring_bar 8 [expr {-$ring_x - 0.2}] [expr {$ring_x + 0.2}]
ring_bar -1 [expr {-$ring_x - 0.2}] [expr {[column_x 1] + 0.925}]
ring_bar -1 [expr {[column_x 6] - 0.925}] [expr {$ring_x + 0.2}]
for {set row 0} {$row < 8} {incr row} {
    ring_bar $row [expr {-$ring_x - 0.2}] [column_x -1]
    ring_bar $row [column_x 8] [expr {$ring_x + 0.2}]
}
foreach x [list -$ring_x $ring_x] {
    for {set row -1} {$row <= 8} {incr row} {
        set y [expr {[row_y $row] + 1.13}]
        square m1 $x $y 0.2
        square m2 $x $y 0.2
        square via1 $x $y 0.15
    }
}

# diode-connected clamps, collector and base joined on Metal1 and each
# terminal straight up or down to its bus, the right half mirrored
proc clamp {x y sign joined emitter} {
    if {$sign < 0} {
        place npn13G2 $x $y
    } else {
        place npn13G2 $x $y h
    }
    set inner [expr {$x + $sign * 1.0}]
    set outer [expr {$x + $sign * 1.3}]
    rect m1 $inner [expr {$y - 1.26}] $outer [expr {$y + 1.25}]
    rect m1 [expr {$x + $sign * 0.6}] [expr {$y + 1.01}] $outer [expr {$y + 1.25}]
    rect m1 [expr {$x + $sign * 0.6}] [expr {$y - 1.26}] $outer [expr {$y - 1.02}]
    rect m1 [expr {$x + $sign * 0.6}] [expr {$y + 1.01}] $inner [expr {$y + 1.9}]
    set tap [expr {$x + $sign * 0.8}]
    stack $tap [expr {$y + 1.7}]
    to_bus $joined $tap [expr {$y + 1.7 + ($::bus_y($joined) > $y + 1.7 ? -0.2 : 0.2)}]
    square via2 $x $y 0.15
    to_bus $emitter $x [expr {$y + ($::bus_y($emitter) > $y ? -0.15 : 0.15)}]
}

set clamp_y [row_y -2]
clamp [column_x 3] $clamp_y -1 c1 e1
clamp [column_x 4] $clamp_y 1 c2 e2

# emitter-base clamps, two units a side, in the four middle places of the
# bottom dummy row, the same cell as the dummies they replace, so the array's
# edge stays alike; each faces the other way from the clamp below it, so that
# their runs to the buses take different tracks. The outer two cross sides,
# because the base clamp below each ends its emitter run on the bus of the
# other base, right under the clamp's own emitter.
clamp [column_x 3] [row_y -1] 1 e1 b1
clamp [column_x 4] [row_y -1] -1 e2 b2
clamp [column_x 2] [row_y -1] 1 e2 b2
clamp [column_x 5] [row_y -1] -1 e1 b1
foreach column {2 1 0 -1} mirror {5 6 7 8} {
    clamp [column_x $column] $clamp_y -1 b1 b2
    clamp [column_x $mirror] $clamp_y 1 b2 b1
}

# substrate ties on every shared ring segment, joined at both edges
for {set row -3} {$row <= 8} {incr row} {
    set y [seam_y $row]
    rect m1 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    for {set column -1} {$column <= 8} {incr column} {
        set x [column_x $column]
        rect ptapc [expr {$x - 2.5}] [expr {$y - 0.08}] [expr {$x + 2.5}] [expr {$y + 0.08}]
    }
}
foreach x [list $left $right] {
    rect m1 [expr {$x - 0.5 * ($x > 0 ? 1 : -1)}] [expr {[seam_y -3] - 0.25}] $x [expr {[seam_y 8] + 0.25}]
}
pin vss m1 [expr {$left + 0.25}] [seam_y 3]

# R_D: two halves end to end across the axis with ce between them. The e1
# and e2 pins sit on the resistors' own terminals and the emitter buses come
# down to them there, so no rail metal lies in series between a trim tap and
# R_D, which a capacitance-only extraction would not show.
set passive_y [expr {[seam_y -3] - 3.3}]
set half_x 6.255
place $rsil -$half_x $passive_y 90
place $rsil $half_x $passive_y 90
rect m2 -0.975 [expr {$passive_y - 1.93}] 0.975 [expr {$passive_y + 1.93}]
pin ce m2 0 $passive_y
foreach sign {-1 1} net {e1 e2} {
    set terminal [expr {$sign * ($half_x + 5.425)}]
    set corridor [expr {$sign * 16.0}]
    rect m2 [expr {$terminal - $sign * 0.145}] [expr {$passive_y - 0.5}] [expr {$corridor + $sign * 0.25}] [expr {$passive_y + 0.5}]
    square via2 $corridor $passive_y 0.15
    to_bus $net $corridor [expr {$passive_y - 0.15}]
    pin $net m2 $terminal $passive_y
}

# the ring's rails come down beside the base resistors and join ce on a
# Metal4 line across R_D
foreach x [list -$ring_x $ring_x 0] {
    square m3 $x $passive_y 0.2
    square via2 $x $passive_y 0.15
    square via3 $x $passive_y 0.15
}
foreach x [list -$ring_x $ring_x] {
    rect m2 [expr {$x - 0.25}] [expr {$passive_y - 0.25}] [expr {$x + 0.25}] [expr {[row_y 8] + 1.38}]
}
rect m4 [expr {-$ring_x - 0.25}] [expr {$passive_y - 0.25}] [expr {$ring_x + 0.25}] [expr {$passive_y + 0.25}]

# base resistors, inputs at the bottom
foreach sign {-1 1} input {inp inn} net {b1 b2} {
    set x [expr {$sign * 32.0}]
    place $rppd $x $passive_y
    rect m2 [expr {$x - 0.5}] [expr {$passive_y + 1.655}] [expr {$x + 0.5}] [expr {$passive_y + 2.6}]
    square via2 $x [expr {$passive_y + 2.3}] 0.15
    to_bus $net $x [expr {$passive_y + 2.15}]
    rect m2 [expr {$x - 0.5}] [expr {$passive_y - 2.6}] [expr {$x + 0.5}] [expr {$passive_y - 1.655}]
    pin $input m2 $x [expr {$passive_y - 2.2}]
}

# buses, each across its own taps
foreach net $bus_nets {
    set taps [lsort -real $bus_taps($net)]
    set y $bus_y($net)
    rect m4 [expr {[lindex $taps 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $taps end] + 0.25}] [expr {$y + 0.25}]
}
foreach net {c1 c2 b1 b2} sign {-1 1 -1 1} {
    set taps [lsort -real $bus_taps($net)]
    pin $net m4 [lindex $taps [expr {$sign < 0 ? 0 : "end"}]] $bus_y($net)
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "input_pair: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]

file mkdir build/gds
gds write build/gds/input_pair.gds
quit -noprompt
