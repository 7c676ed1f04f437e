# types out input_pair.sch: run from the project root with
#   tclsh cells/input_pair.tcl
source [file join [file dirname [info script]] .. scripts schematic.tcl]

set units 32

schematic::start "input_pair: typed out by cells/input_pair.tcl, edit that script"

schematic::port iopin -400 -300 c1
schematic::port iopin -400 -270 c2
schematic::port iopin -400 -240 inp
schematic::port iopin -400 -210 inn
schematic::port iopin -400 -180 e1
schematic::port iopin -400 -150 e2
schematic::port iopin -400 -120 ce
schematic::port iopin -400 -90 vss

# pair units, one kit instance each
schematic::text 0 -60 "32 separate Nx=1 units a side: the kit draws one 10 % area spread per instance, so the offset sigma falls as 1/sqrt(32)"
for {set unit 0} {$unit < $units} {incr unit} {
    set x [expr {120 * ($unit % 16)}]
    set y [expr {150 * ($unit / 16)}]
    schematic::npn Q1_$unit $x $y {c1 b1 e1 vss} ""
    schematic::npn Q2_$unit $x [expr {$y + 400}] {c2 b2 e2 vss} ""
}

# input protection: the pins may sit anywhere from vss to vdd, so a full-range
# differential overload would put about 2.9 V of reverse bias on the off
# side's emitter-base junction; series base resistors limit the current and
# anti-parallel diodes hold the two bases within one diode drop
schematic::rppd RB1 -300 600 {inp b1} 4e-6 3.2e-6 vss "225 ohm typical: with the pair's input capacitance it set the second pole at 450 ohm; (3.6 V - 0.85 V) / 2 R = 6.1 mA at full overload"
schematic::rppd RB2 -300 750 {inn b2} 4e-6 3.2e-6 vss "same geometry as RB1, so base current causes no offset"
for {set unit 0} {$unit < 4} {incr unit} {
    schematic::npn QP$unit [expr {2000 + 120 * $unit}] 0 {b1 b1 b2 vss} "clamp b1 above b2: four Nx=1 units share up to 6.1 mA, 1.5 mA each"
    schematic::npn QN$unit [expr {2000 + 120 * $unit}] 200 {b2 b2 b1 vss} "clamp b2 above b1, same four units"
}

# degeneration with centre tap
schematic::rsil RD1 0 900 {e1 ce} 4e-6 10.45e-6 vss "half of R_D, 20.5 ohm: one trim step is R_D times the bit 0 current"
schematic::rsil RD2 400 900 {ce e2} 4e-6 10.45e-6 vss "other half, same geometry so that ce is the centre"

# overload clamps
schematic::npn QC1 900 900 {c1 c1 e1 vss} "diode clamp: c1 discharges into e1 when an overload falls quickly, so VCE stays below 1 V"
schematic::npn QC2 1400 900 {c2 c2 e2 vss} "same clamp for c2"
schematic::npn QE1A 1900 900 {e1 e1 b1 vss} "emitter-base clamp: when both inputs fall together faster than the tail can pull the emitters down, it holds the reverse bias to one diode drop"
schematic::npn QE1B 2100 900 {e1 e1 b1 vss} "second unit: the operating point of the whole amplifier failed at tt with one unit a side (NaN in the self-heating limiter)"
schematic::npn QE2A 2400 900 {e2 e2 b2 vss} "same clamp for Q2"
schematic::npn QE2B 2600 900 {e2 e2 b2 vss} "same clamp for Q2"

schematic::write [file join [file dirname [info script]] input_pair.sch]
