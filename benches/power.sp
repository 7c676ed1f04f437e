laktrim supply power with the search idle
.include $ROOT/cells/laktrim_core.spice

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_src 0 2.0
rcm vcm_src vcm 100
iref 0 iref 20u

* held state after done: code at mid-scale, half step on e1, and one
* strobe early on so that the latch holds a decision as it does after a search
vlow low 0 0
vstrobe strobe_in 0 pwl(0 0 0.5u 0 0.501u {vddd} 0.6u {vddd} 0.601u 0)
xb_cal cal low vddd 0 sg13g2_buf_1
xb_rst amp_rst low vddd 0 sg13g2_buf_1
xb_stb strobe strobe_in vddd 0 sg13g2_buf_1
xb_t0 t0 low vddd 0 sg13g2_buf_1
xb_t1 t1 low vddd 0 sg13g2_buf_1
xb_t2 t2 low vddd 0 sg13g2_buf_1
xb_t3 t3 low vddd 0 sg13g2_buf_1
xb_t4 t4 low vddd 0 sg13g2_buf_1
xb_t5 t5 vddd vddd 0 sg13g2_buf_1
xb_half half vddd vddd 0 sg13g2_buf_1
xdec_load dec_buf decision vddd 0 sg13g2_buf_1

xdut vdd vddd 0 inp inn outp outn vcm iref
+ cal amp_rst strobe t0 t1 t2 t3 t4 t5 half decision laktrim_core

* unity-gain loop through the source resistors
rfp outn inp 1k
rfn outp inn 1k
cloadp outp 0 2p
cloadn outn 0 2p

.control
save vdd vddd vdd#branch vddd#branch
tran 10n 3u
meas tran vdd_amps avg vdd#branch from=2u to=3u
meas tran vddd_amps avg vddd#branch from=2u to=3u
let vdd_mw = -1e3*vdd_amps*v(vdd)[0]
let vddd_mw = -1e3*vddd_amps*v(vddd)[0]
let total_mw = vdd_mw + vddd_mw
echo "vdd_mw = $&vdd_mw"
echo "vddd_mw = $&vddd_mw"
echo "total_mw = $&total_mw"
.endc
.end
