laktrim drawn input pair, VCE of every pair HBT under full-range input steps
.include $ROOT/cells/laktrim_core.spice

* blocks that signoff/input_pair.toml does not list, from their schematic
* netlists, which signoff keeps beside the extracted pair
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/trim_array.spice
.include $ROOT/build/netlist/cascode_load.spice
.include $ROOT/build/netlist/cmfb.spice
.include $ROOT/build/netlist/neutralise.spice
.include $ROOT/build/netlist/base_cancel.spice
.include $ROOT/build/netlist/input_switch.spice
.include $ROOT/build/netlist/output_reset.spice
.include $ROOT/build/netlist/strongarm.spice
.include $ROOT/build/netlist/level_up.spice
.include $ROOT/build/netlist/level_down.spice

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_src 0 2.0
rcm vcm_src vcm 100
iref 0 iref 20u

* held state after done: code 32, half step on e1, cal and amp_rst low
vhigh high 0 {vddd}
vlow low 0 0
xb_cal cal low vddd 0 sg13g2_buf_1
xb_rst amp_rst low vddd 0 sg13g2_buf_1
xb_stb strobe low vddd 0 sg13g2_buf_1
xb_t0 t0 low vddd 0 sg13g2_buf_1
xb_t1 t1 low vddd 0 sg13g2_buf_1
xb_t2 t2 low vddd 0 sg13g2_buf_1
xb_t3 t3 low vddd 0 sg13g2_buf_1
xb_t4 t4 low vddd 0 sg13g2_buf_1
xb_t5 t5 high vddd 0 sg13g2_buf_1
xb_half half high vddd 0 sg13g2_buf_1
xdec_load dec_buf decision vddd 0 sg13g2_buf_1

xdut vdd vddd 0 inp inn outp outn vcm iref
+ cal amp_rst strobe t0 t1 t2 t3 t4 t5 half decision laktrim_core
cloadp outp 0 2p
cloadn outn 0 2p

* loop open, each input through 50 ohm: both start at vcm, inn falls to vss
* from that operating state, then inp; then each in turn rises to vdd and
* falls back in 10 ns with the other at vss
vsp sp 0 pwl(0 2.0 0.8u 2.0 0.81u 0 1.2u 0 1.21u {vdd} 1.8u {vdd} 1.81u 0)
vsn sn 0 pwl(0 2.0 0.4u 2.0 0.41u 0 2.4u 0 2.41u {vdd} 3.0u {vdd} 3.01u 0)
rsp sp inp 50
rsn sn inn 50

.control
tran 5n 3.6u

let side1 = v(xdut.c1) - v(xdut.e1)
let side2 = v(xdut.c2) - v(xdut.e2)
let bases = abs(v(xdut.xpair.b1) - v(xdut.xpair.b2))
let q1_vce_max_v = vecmax(side1)
let q2_vce_max_v = vecmax(side2)
let clamp_vce_max_v = vecmax(bases)
let parts = vector(3)
let parts[0] = q1_vce_max_v
let parts[1] = q2_vce_max_v
let parts[2] = clamp_vce_max_v
let vce_max_v = vecmax(parts)
echo "q1_vce_max_v = $&q1_vce_max_v"
echo "q2_vce_max_v = $&q2_vce_max_v"
echo "clamp_vce_max_v = $&clamp_vce_max_v"
echo "vce_max_v = $&vce_max_v"
.endc
.end
