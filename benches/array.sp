laktrim drawn trim array, degeneration voltage of every source at mid-scale

* the bias block is not listed in signoff/trim_array.toml, so signoff keeps
* its schematic netlist beside the extracted array
.include $ROOT/build/netlist/bias.spice

* supplies, reference and the pair's levels: ce and both emitters one Vbe
* below vcm
vdd vdd 0 {vdd}
iref 0 iref 20u
vce ce 0 1.3
ve1 e1 0 1.3
ve2 e2 0 1.3

xbias vdd 0 iref ce vgnc vbpc vsw nct vb vbw wc vdd bias

* code 32 with the half step on e1: t5, t0b to t4b and h on the switch rail,
* t0 to t4, t5b and hb at vss
xdut e1 e2 vb vsw vbw wc 0
+ 0 vsw 0 vsw 0 vsw 0 vsw 0 vsw vsw 0 vsw 0 trim_array

.control
op

let bit0_v = v(xdut.be0)
let bit1_v = v(xdut.be1)
let bit2_v = v(xdut.be2)
let bit3_v = v(xdut.be3)
let bit4_v = v(xdut.be4)
let bit5_v = v(xdut.be5)
let half_v = v(xdut.eh)
let master_v = v(xdut.em)
echo "bit0_v = $&bit0_v"
echo "bit1_v = $&bit1_v"
echo "bit2_v = $&bit2_v"
echo "bit3_v = $&bit3_v"
echo "bit4_v = $&bit4_v"
echo "bit5_v = $&bit5_v"
echo "half_v = $&half_v"
echo "master_v = $&master_v"

* smallest over the six bits and the half step
let sources = vector(7)
let sources[0] = bit0_v
let sources[1] = bit1_v
let sources[2] = bit2_v
let sources[3] = bit3_v
let sources[4] = bit4_v
let sources[5] = bit5_v
let sources[6] = half_v
let degen_min_v = vecmin(sources)
echo "degen_min_v = $&degen_min_v"
.endc
.end
