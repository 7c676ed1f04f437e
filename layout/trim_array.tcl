# trim array: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trim_array.tcl
# from the project root; writes build/gds/trim_array.gds

# the kit's npn13G2 cell is written back as read, because Magic's own npn
# generator gives GDS that the kit's deck refuses
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# devices from the kit's generators, rsil with bar contacts off (CntB.h1)
set unit [magic::gencell_makecell sg13g2::rsil w 0.5 l 240 bar 0 guard 0 vias 0]
foreach fingers {1 2 4 8} {
    set switch($fingers) [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 0.45 nf $fingers botc 0 viagate 0]
}
set mim [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20]

cellname create trim_array
load trim_array
source [file join [file dirname [info script]] draw.tcl]


# Metal1 up to Metal4
proc stack4 {x y} {
    stack $x $y
    square m3 $x $y 0.2
    square via3 $x $y 0.15
}

proc vertical {layer x y1 y2} {
    rect $layer [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

proc horizontal {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# vertical placement, top down: vss rail, top tracks, field, bottom tracks,
# emitter lines, trim HBT row, vb bus, switch row, Widlar rows and buses
set head_y 120.2
set track_pitch 1.2
set top_tracks {b0 b1 b2 b3 b4 h r w}
set bottom_tracks {b0 b1 b2 b3 h r}
set emitter_lines {be0 be1 be2 be3 be4 be5 eh em er we}
foreach chain $top_tracks index {0 1 2 3 4 5 6 7} {
    set track_y(top,$chain) [expr {$head_y + 1.8 + $track_pitch * $index}]
}
set top_rail_y [expr {$head_y + 1.8 + $track_pitch * [llength $top_tracks] + 0.2}]
set index 0
foreach chain $bottom_tracks {
    set track_y(bottom,$chain) [expr {-$head_y - 1.8 - $track_pitch * $index}]
    incr index
}
foreach net $emitter_lines {
    set line_y($net) [expr {-$head_y - 1.8 - $track_pitch * $index}]
    incr index
}
set trim_seam_y [expr {-$head_y - 1.8 - $track_pitch * $index}]
set trim_y [expr {$trim_seam_y - 3.33}]
set vb_y [expr {$trim_y - 4.6}]
set switch_y [expr {$trim_y - 10.5}]
set widlar_y [expr {$trim_y - 20.5}]
set edge 61.0
set corridor 63.0

# rsil field: strip s at x = s * pitch for s from -69 to 69, 240 um each.
# The MSB's single unit is on the axis, the master's beside it and a dummy
# on the other side; every other chain takes strips s and -s, from the table
# for s = 2 to 68, so a linear gradient leaves every ratio as drawn. The
# table spreads each chain's pairs evenly along the half (b0 to b5 are the
# bits, h the half step, m the master, r the replica, w R_W), and the end
# strips are dummies.
set pitch 0.8
set last_strip 69
set half_table {
    h b0 h b1 h b0 h b2 h b0 r h b1 h b0 h b3
    h b0 h b1 h b0 h b2 h b0 h b1 h b0 h r b4
    w h b0 h b1 h b0 h b2 h b0 h b1 h b0 h b3
    h b0 h b1 h r b0 h b2 h b0 h b1 h b0 h
}
set strip_chain(0) b5
set strip_chain(1) m
set strip_chain(-1) dummy
set strip_chain($last_strip) dummy
set strip_chain(-$last_strip) dummy
set s 2
foreach chain $half_table {
    set strip_chain($s) $chain
    set strip_chain(-$s) $chain
    incr s
}

# trim HBT row, pitch 10 so that each switch pair fits below its HBT:
# HBT, chain, collector net, switch fingers, gates, pair offset from the
# collector rail
set trim_pitch 10.0
set trim_devices {
    QR r  x   0 {}        0
    Q0 b0 bc0 1 {t0 t0b}  0
    Q2 b2 bc2 1 {t2 t2b}  0
    Q4 b4 bc4 4 {t4 t4b}  0
    QM m  vb  0 {}        0
    Q5 b5 bc5 8 {t5 t5b} -2.6
    Q3 b3 bc3 2 {t3 t3b}  0
    Q1 b1 bc1 1 {t1 t1b}  0
    QH h  ch  1 {h hb}    0
}
array set emitter_net {b0 be0 b1 be1 b2 be2 b3 be3 b4 be4 b5 be5 h eh m em r er w we}
set column 1
foreach {name chain collector fingers gates offset} $trim_devices {
    set x [expr {($column - 5) * $trim_pitch}]
    set emitter_x($chain) [expr {$x - 1.6}]
    incr column
}
# R_W's emitter line runs out to the Widlar cell's corridor
set emitter_x(w) $corridor

# unit strips, with a Metal1 stub from each head to its track, line or rail
for {set s -$last_strip} {$s <= $last_strip} {incr s} {
    place $unit [expr {$s * $pitch}] 0
}

proc stub {s end y {via 1}} {
    set x [expr {$s * $::pitch}]
    set head [expr {$end eq "top" ? $::head_y : -$::head_y}]
    rect m1 [expr {$x - 0.15}] $head [expr {$x + 0.15}] [expr {$y + ($y > $head ? 0.15 : -0.15)}]
    if {$via} {
        square via1 $x $y 0.15
    }
}

proc track {y s1 s2} {
    rect m2 [expr {min($s1, $s2) * $::pitch - 0.3}] [expr {$y - 0.3}] \
        [expr {max($s1, $s2) * $::pitch + 0.3}] [expr {$y + 0.3}]
}

# chains: each starts at the bottom of its strip nearest its HBT and
# alternates ends, a Metal2 track joining each pair of neighbours
foreach chain {b0 b1 b2 b3 b4 b5 h m r w} {
    set strips {}
    for {set s -$last_strip} {$s <= $last_strip} {incr s} {
        if {$strip_chain($s) eq $chain} {
            lappend strips $s
        }
    }
    if {$emitter_x($chain) > [lindex $strips 0] * $pitch} {
        set strips [lreverse $strips]
    }
    set first [lindex $strips 0]
    set net $emitter_net($chain)
    stub $first bottom $line_y($net)
    rect m2 [expr {min($first * $pitch, $emitter_x($chain)) - 0.3}] [expr {$line_y($net) - 0.3}] \
        [expr {max($first * $pitch, $emitter_x($chain)) + 0.3}] [expr {$line_y($net) + 0.3}]
    pin $net m2 [expr {$first * $pitch}] $line_y($net)
    set count [llength $strips]
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [expr {$i % 2 ? "bottom" : "top"}]
        set y $track_y($end,$chain)
        set here [lindex $strips $i]
        set next [lindex $strips [expr {$i + 1}]]
        stub $here $end $y
        stub $next $end $y
        track $y $here $next
    }
    set last [lindex $strips end]
    if {$count % 2} {
        stub $last top $top_rail_y 0
    } else {
        stub $last bottom $trim_seam_y 0
    }
}
foreach s [list -$last_strip -1 $last_strip] {
    stub $s top $top_rail_y 0
    stub $s bottom $trim_seam_y 0
}

# vss: rail over the field, edge straps down to the Widlar buses
rect m1 -$edge [expr {$top_rail_y - 0.5}] $edge [expr {$top_rail_y + 0.5}]

# HBT units with the collector, base and emitter taken to rails beside
# them: left for side A, mirrored for side B
array set rail_offset {e 1.6 c 2.4 b 3.2}

proc unit {x y side} {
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
    stack $c [expr {$y + 1.13}]
    rect m1 [expr {$x + $sign * 0.6}] [expr {$y - 1.26}] [expr {$b + $sign * 0.2}] [expr {$y - 1.02}]
    stack $b [expr {$y - 1.14}]
    rect m2 [expr {$x + $sign * 0.5}] [expr {$y - 0.19}] [expr {$e + $sign * 0.2}] [expr {$y + 0.19}]
    square via2 $e $y 0.15
}

# dummies: collector, base and emitter shorted on Metal1, and held on a
# bias net apart from the substrate, as in the input pair; the collector
# bar runs out to a Metal1 to Metal3 stack at x_out
proc dummy {x y {x_out ""}} {
    place npn13G2 $x $y
    rect m1 [expr {$x - 0.35}] [expr {$y - 1.26}] [expr {$x + 0.35}] [expr {$y + 1.25}]
    set sign [expr {$x_out < $x ? -1 : 1}]
    rect m1 [expr {$x - $sign * 0.6}] [expr {$y + 1.01}] [expr {$x_out + $sign * 0.2}] [expr {$y + 1.25}]
    stack $x_out [expr {$y + 1.13}]
}

# ring segments shared by neighbouring rows carry the substrate ties
proc seam {y columns pitch} {
    rect m1 -$::edge [expr {$y - 0.25}] $::edge [expr {$y + 0.25}]
    foreach column $columns {
        set x [expr {$column * $pitch}]
        rect ptapc [expr {$x - 2.5}] [expr {$y - 0.08}] [expr {$x + 2.5}] [expr {$y + 0.08}]
    }
}

# switches: strips 0 to nf across the fingers, drains even and sources odd
proc strip_x {x fingers j} {
    return [expr {$x + ($j - $fingers / 2.0) * 0.83}]
}

proc switch {x y fingers drain_y gate} {
    place $::switch($fingers) $x $y
    set drains {}
    for {set j 0} {$j <= $fingers} {incr j 2} {
        set sx [strip_x $x $fingers $j]
        square via2 $sx $drain_y 0.15
        lappend drains $sx
    }
    horizontal m3 $drain_y [expr {[lindex $drains 0] - 0.2}] [expr {[lindex $drains end] + 0.2}]
    set first [expr {[strip_x $x $fingers 0.5] - 0.455}]
    set last [expr {[strip_x $x $fingers [expr {$fingers - 0.5}]] + 0.455}]
    rect m1 $first [expr {$y + 4.045}] $last [expr {$y + 4.205}]
    if {$gate ne ""} {
        pin $gate m1 $x [expr {$y + 4.125}]
    }
    return $drains
}

proc sources {x fingers source_y} {
    set found {}
    for {set j 1} {$j <= $fingers} {incr j 2} {
        set sx [strip_x $x $fingers $j]
        square via2 $sx $source_y 0.15
        lappend found $sx
    }
    return $found
}

# trim row: the emitter rails rise to their lines, the collector rails fall
# to the switch sources and the base rails to the vb bus
set e1_y [expr {$switch_y - 1.5}]
set e2_y [expr {$switch_y - 3.0}]
set source_y [expr {$switch_y + 3.0}]
set vb_taps {}
set e1_taps {}
set e2_taps {}
set column 1
# the row's two dummies on vb
foreach sign {-1 1} {
    set x [expr {$sign * (5 * $trim_pitch + $rail_offset(c))}]
    dummy [expr {$sign * 5 * $trim_pitch}] $trim_y $x
    vertical m3 $x [expr {$trim_y + 1.13}] [expr {$vb_y - 0.25}]
    square via3 $x $vb_y 0.15
    lappend vb_taps $x
}
foreach {name chain collector fingers gates offset} $trim_devices {
    set x [expr {($column - 5) * $trim_pitch}]
    incr column
    unit $x $trim_y A
    set e [expr {$x - $rail_offset(e)}]
    set c [expr {$x - $rail_offset(c)}]
    set b [expr {$x - $rail_offset(b)}]
    set net $emitter_net($chain)
    vertical m3 $e $trim_y [expr {$line_y($net) + 0.25}]
    square via2 $e $line_y($net) 0.15
    if {$collector ne "x"} {
        vertical m3 $b [expr {$trim_y - 1.14}] [expr {$vb_y - 0.25}]
        square via3 $b $vb_y 0.15
        lappend vb_taps $b
    }
    if {$collector eq "vb"} {
        vertical m3 $c [expr {$trim_y + 1.13}] [expr {$vb_y - 0.25}]
        square via3 $c $vb_y 0.15
        continue
    }
    vertical m3 $c [expr {$trim_y + 1.13}] [expr {$source_y - 0.2}]
    if {$collector eq "x"} {
        # replica switch, gate and drain on vsw, base of QR on its collector
        vertical m3 $b [expr {$trim_y - 1.14}] [expr {$source_y - 0.2}]
        set drains [switch $c $switch_y 1 $e1_y ""]
        set found [sources $c 1 $source_y]
        horizontal m3 $source_y [expr {$b - 0.25}] [expr {[lindex $found end] + 0.2}]
        set d [lindex $drains 0]
        rect m1 [expr {$d - 0.15}] [expr {$switch_y + 3.7}] [expr {$d + 0.15}] [expr {$switch_y + 4.205}]
        rect m1 [expr {$d - 0.15}] [expr {$switch_y + 4.045}] [expr {$c + 0.205}] [expr {$switch_y + 4.205}]
        horizontal m3 $e1_y -$corridor $d
        pin x m3 $c $source_y
        continue
    }
    set center [expr {$c + $offset}]
    set half [expr {0.415 * $fingers + 0.92}]
    lassign $gates gate1 gate2
    set drains1 [switch [expr {$center - $half}] $switch_y $fingers $e1_y $gate1]
    set drains2 [switch [expr {$center + $half}] $switch_y $fingers $e2_y $gate2]
    set found [concat [sources [expr {$center - $half}] $fingers $source_y] \
        [sources [expr {$center + $half}] $fingers $source_y]]
    horizontal m3 $source_y [expr {min([lindex $found 0], $c) - 0.2}] [expr {max([lindex $found end], $c) + 0.2}]
    pin $collector m3 $c $source_y
    set tap1 [lindex $drains1 [expr {[llength $drains1] / 2}]]
    set tap2 [lindex $drains2 [expr {[llength $drains2] / 2}]]
    square via3 $tap1 $e1_y 0.15
    square via3 $tap2 $e2_y 0.15
    lappend e1_taps $tap1
    lappend e2_taps $tap2
}
seam $trim_seam_y {-5 -4 -3 -2 -1 0 1 2 3 4 5} $trim_pitch
seam [expr {$trim_y - 2.88}] {-5 -4 -3 -2 -1 0 1 2 3 4 5} $trim_pitch

foreach net {vb e1 e2} y [list $vb_y $e1_y $e2_y] {
    set taps [lsort -real [set ${net}_taps]]
    horizontal m4 $y [expr {[lindex $taps 0] - 0.25}] [expr {[lindex $taps end] + 0.25}]
    pin $net m4 [lindex $taps 0] $y
}

# Widlar cell: 4 rows of 13 units between dummy columns, QW1's four units
# (side B) around the centre of QW2's 48 (side A)
set widlar_pitch_x 8.0
set widlar_pitch_y 6.21
proc widlar_y {row} { return [expr {$::widlar_y - $row * $::widlar_pitch_y}] }
set widlar_input {1,-2 1,2 2,-2 2,2}
set bus_top [expr {[widlar_y 3] - 2.88 - 0.75}]
foreach net {wc vbw we vss} index {0 1 2 3} {
    set bus_y($net) [expr {$bus_top - 0.9 * $index}]
    set bus_taps($net) {}
}

proc to_bus {net x y} {
    set yb $::bus_y($net)
    rect m3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$yb - 0.25}]
    square via3 $x $yb 0.15
    lappend ::bus_taps($net) $x
}

# dummy columns on vbw, each with a Metal3 rail down to the vbw bus
set dummy_x [expr {7 * $widlar_pitch_x + $rail_offset(c)}]
foreach x [list -$dummy_x $dummy_x] {
    to_bus vbw $x [expr {[widlar_y 0] + 1.33}]
}
for {set row 0} {$row < 4} {incr row} {
    set y [widlar_y $row]
    dummy [expr {-7 * $widlar_pitch_x}] $y -$dummy_x
    dummy [expr {7 * $widlar_pitch_x}] $y $dummy_x
    for {set column -6} {$column <= 6} {incr column} {
        set side [expr {"$row,$column" in $widlar_input ? "B" : "A"}]
        unit [expr {$column * $widlar_pitch_x}] $y $side
    }
}
set rail_top [expr {[widlar_y 0] + 1.6}]
for {set column -6} {$column <= 6} {incr column} {
    set x [expr {$column * $widlar_pitch_x}]
    to_bus we [expr {$x - $rail_offset(e)}] $rail_top
    to_bus wc [expr {$x - $rail_offset(c)}] $rail_top
    to_bus vbw [expr {$x - $rail_offset(b)}] $rail_top
    if {abs($column) == 2} {
        to_bus vss [expr {$x + $rail_offset(e)}] $rail_top
        to_bus vbw [expr {$x + $rail_offset(c)}] $rail_top
        to_bus vbw [expr {$x + $rail_offset(b)}] $rail_top
    }
}
set columns {}
for {set column -7} {$column <= 7} {incr column} {
    lappend columns $column
}
for {set row 0} {$row <= 4} {incr row} {
    seam [expr {[widlar_y $row] + 3.33}] $columns $widlar_pitch_x
}

# buses; we runs out to its corridor and up to R_W, vss out to the edge strap
lappend bus_taps(we) $corridor
lappend bus_taps(vss) -$edge
foreach net {wc vbw we vss} {
    set taps [lsort -real $bus_taps($net)]
    horizontal m4 $bus_y($net) [expr {[lindex $taps 0] - 0.25}] [expr {[lindex $taps end] + 0.25}]
}
pin wc m4 [lindex [lsort -real $bus_taps(wc)] 0] $bus_y(wc)
pin vbw m4 [lindex [lsort -real $bus_taps(vbw)] 0] $bus_y(vbw)
square m3 $corridor $bus_y(we) 0.2
square via3 $corridor $bus_y(we) 0.15
vertical m3 $corridor [expr {$bus_y(we) - 0.25}] [expr {$line_y(we) + 0.25}]
square via2 $corridor $line_y(we) 0.15
stack4 -$edge $bus_y(vss)

# edge straps join the vss rail, every seam and the vss bus
foreach x [list -$edge $edge] {
    rect m1 [expr {$x - 0.5}] [expr {$bus_y(vss) - 0.3}] [expr {$x + 0.5}] [expr {$top_rail_y + 0.5}]
}
pin vss m1 -$edge $top_rail_y

# CSW below the buses: bottom plate to the vss bus, top plate out on
# TopMetal1 to the vsw corridor
set mim_x [expr {-$corridor + 15.0}]
set mim_y [expr {$bus_y(vss) - 1.5 - 10.6}]
place $mim $mim_x $mim_y
vertical m4 $mim_x [expr {$mim_y + 8.0}] [expr {$bus_y(vss) + 0.25}]
foreach dy {8.4 9.0 9.6} {
    square via4 $mim_x [expr {$mim_y + $dy}] 0.15
}
rect m6 [expr {-$corridor - 1.0}] [expr {$mim_y - 1.0}] [expr {$mim_x - 9.0}] [expr {$mim_y + 1.0}]
square m5 -$corridor $mim_y 0.6
square via5 -$corridor $mim_y 0.45
square m4 -$corridor $mim_y 0.2
square via4 -$corridor $mim_y 0.15
square via3 -$corridor $mim_y 0.15
vertical m3 -$corridor [expr {$mim_y - 0.25}] [expr {$e1_y + 0.25}]
pin vsw m3 -$corridor $e1_y

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "trim_array: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]

file mkdir build/gds
gds write build/gds/trim_array.gds
quit -noprompt
