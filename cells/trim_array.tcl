# types out trim_array.sch: run from the project root with
#   tclsh cells/trim_array.tcl
source [file join [file dirname [info script]] .. scripts schematic.tcl]

# one rsil unit R_u, about 3.3 kohm: 0.64 V of degeneration at the
# MSB current of 32 x I0 with I0 near 6 uA at 27 C
set unit_w 0.5e-6
set unit_l 240e-6

# steering switch widths, bit 0 to 5: wide for a low Vgs, so that the switch
# rail leaves its own source 0.3 V of margin at 3.0 V and 100 C
set switch_w {8u 8u 8u 16u 32u 64u}

# fingers of 8u each, as drawn
set switch_ng {1 1 1 2 4 8}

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

set ports {e1 e2 vb vsw vbw wc vss}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend ports t$bit t${bit}b
}
lappend ports h hb
set y -600
foreach port $ports {
    schematic::port iopin -600 $y $port
    incr y 30
}

# Widlar cell: the master current is near PTAT over R_rsil
for {set unit 0} {$unit < 4} {incr unit} {
    schematic::npn QW1_$unit [expr {-1400 + 120 * $unit}] 0 {vbw vbw vss vss} \
        [expr {$unit == 0 ? "input diode, four units: the area spread of the input side sets most of the V_degen spread" : ""}]
}
for {set unit 0} {$unit < 48} {incr unit} {
    schematic::npn QW2_$unit [expr {-1400 + 120 * ($unit % 12)}] [expr {250 + 150 * ($unit / 12)}] \
        {wc vbw we vss} [expr {$unit == 0 ? "48 units against 4: VT ln(12 x 24 uA / 12 uA) across R_W" : ""}]
}
unit_chain w -1400 800 we vss 2 "R_W, two trim units: V_degen is 8 VT ln(ratio), near PTAT and free of the rsil corner"

# master, fed at vb so that its mirror keeps about 1.5 V at 3.0 V
schematic::npn QM 0 450 {vb vb em vss} "master, diode-connected with no beta helper, so its VCE is one Vbe"
schematic::rsil RM_1 0 650 {em vss} $unit_w $unit_l vss "one unit: master at the MSB density"

# switch rail: own branch at 4 x I0, back to vss through its own replica
schematic::nmos MR 0 0 {vsw vsw x vss} 8u 0.45u 1 "replica of the bit 2 switch at its current density, 4 x I0"
schematic::npn QR 0 200 {x x er vss} "x = Vbe + 3/4 V_degen, so a conducting bit keeps about Vbe - V_degen/4"
unit_chain r 300 200 er vss 6 "six units at I_M/8: three quarters of V_degen"
schematic::cmim CSW 300 0 {vsw vss} 20e-6 20e-6 "0.6 pF holds the rail while the code shifters switch"

# binary bits: bit k has 2^(5-k) units in series and the master's emitter
for {set bit 0} {$bit < 6} {incr bit} {
    set x [expr {800 + 1100 * ($bit % 3)}]
    set y [expr {1200 * ($bit / 3)}]
    set width [lindex $switch_w $bit]
    set fingers [lindex $switch_ng $bit]
    set units [expr {1 << (5 - $bit)}]
    schematic::nmos S1_$bit $x $y [list e1 t$bit bc$bit vss] $width 0.45u $fingers \
        [expr {$bit == 5 ? "steering to e1, doubles as the bit's cascode" : ""}]
    schematic::nmos S2_$bit [expr {$x + 250}] $y [list e2 t${bit}b bc$bit vss] $width 0.45u $fingers \
        [expr {$bit == 5 ? "steering to e2, same size" : ""}]
    schematic::npn Q$bit $x [expr {$y + 250}] [list bc$bit vb be$bit vss] \
        "bit $bit: same emitter as the master"
    unit_chain b$bit $x [expr {$y + 450}] be$bit vss $units "$units units"
}

# half step: 64 units, steered like a bit
set x 800
set y 2400
schematic::nmos SH1 $x $y {e1 h ch vss} 8u 0.45u 1 "half step on e1 once done"
schematic::nmos SH2 [expr {$x + 250}] $y {e2 hb ch vss} 8u 0.45u 1 "half step on e2 during the search"
schematic::npn QH $x [expr {$y + 250}] {ch vb eh vss} "half step, I0/2"
unit_chain h $x [expr {$y + 450}] eh vss 64 "64 units"

schematic::write [file join [file dirname [info script]] trim_array.sch]
