# types out trim_array.sch: run from the project root with
#   tclsh cells/trim_array.tcl
source [file join [file dirname [info script]] .. scripts schematic.tcl]

# one rsil unit R_u, about 3.3 kohm: 0.64 V of degeneration at the
# MSB current of 32 x I0 with I0 near 6 uA at 27 C
set unit_w 0.5e-6
set unit_l 240e-6

# steering switch widths, bit 0 to 5, then the half step
set switch_w {2u 2u 2u 4u 8u 16u}

proc unit_chain {name x y top bottom count comment} {
    set previous $top
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $bottom : "${name}_$index"}]
        set column [expr {($index - 1) % 16}]
        set row [expr {($index - 1) / 16}]
        set note [expr {$index == 1 ? $comment : ""}]
        schematic::rsil R${name}_$index [expr {$x + 60 * $column}] [expr {$y + 100 * $row}] \
            [list $previous $next] $::unit_w $::unit_l vss $note
        set previous $next
    }
}

schematic::start "trim_array: typed out by cells/trim_array.tcl, edit that script"

set ports {e1 e2 vsw vss}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend ports t$bit t${bit}b
}
lappend ports h hb
set y -600
foreach port $ports {
    schematic::port iopin -600 $y $port
    incr y 30
}

# master branch and switch rail
schematic::nmos MR 0 0 {vsw vsw x vss} 20u 0.45u 2 "replica of the MSB switch: the rail sits one switch Vgs above x, so a pinched switch holds its collector near x"
schematic::rsil RX 0 250 {x vb} $unit_w [expr {$unit_l / 3}] vss "R_u/3, 0.18 V: bit collectors stay within Vbe + 0.2 V of their emitters"
schematic::npn QM 0 450 {vb vb em vss} "master, diode-connected with no beta helper, so its VCE is one Vbe"
schematic::rsil RM_1 0 650 {em vss} $unit_w $unit_l vss "one unit: master at the MSB density"
schematic::cmim CSW 300 0 {vsw vss} 20e-6 20e-6 "0.6 pF holds the rail while the code shifters switch"

# binary bits: bit k has 2^(5-k) units in series and the master's emitter
for {set bit 0} {$bit < 6} {incr bit} {
    set x [expr {800 + 1100 * ($bit % 3)}]
    set y [expr {1200 * ($bit / 3)}]
    set width [lindex $switch_w $bit]
    set units [expr {1 << (5 - $bit)}]
    schematic::nmos S1_$bit $x $y [list e1 t$bit bc$bit vss] $width 0.45u 1 \
        [expr {$bit == 5 ? "steering to e1, 55 mV at the MSB current" : ""}]
    schematic::nmos S2_$bit [expr {$x + 250}] $y [list e2 t${bit}b bc$bit vss] $width 0.45u 1 \
        [expr {$bit == 5 ? "steering to e2, same size" : ""}]
    schematic::npn Q$bit $x [expr {$y + 250}] [list bc$bit vb be$bit vss] \
        "bit $bit: same emitter as the master"
    unit_chain b$bit $x [expr {$y + 450}] be$bit vss $units "$units units"
}

# half step: 64 units, steered like a bit
set x 800
set y 2400
schematic::nmos SH1 $x $y {e1 h ch vss} 2u 0.45u 1 "half step on e1 once done"
schematic::nmos SH2 [expr {$x + 250}] $y {e2 hb ch vss} 2u 0.45u 1 "half step on e2 during the search"
schematic::npn QH $x [expr {$y + 250}] {ch vb eh vss} "half step, I0/2"
unit_chain h $x [expr {$y + 450}] eh vss 64 "64 units"

# wiring estimates
schematic::wire_load CW1 -400 1200 {e1 vss} 40f "e1 rail to seven switches"
schematic::wire_load CW2 -200 1200 {e2 vss} 40f "e2 rail to seven switches"
schematic::wire_load CW3 0 1200 {vb vss} 30f "base line to eight bases"

schematic::write [file join [file dirname [info script]] trim_array.sch]
