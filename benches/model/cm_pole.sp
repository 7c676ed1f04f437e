laktrim model blocks: common-mode loop pole
.include $ROOT/cells/laktrim_core.spice

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_src 0 dc 2.0 ac 1
rcm vcm_src vcm 100
iref 0 iref 20u

* calibration idle, code at mid-scale
vlow low 0 0
vhigh high 0 {vddd}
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

* differential DC feedback through the inductors, inputs grounded for ac
lfp outn inp 1e9
lfn outp inn 1e9
chp inp 0 1
chn inn 0 1
cloadp outp 0 2p
cloadn outn 0 2p

.control
op
let vout_cm = (v(outp) + v(outn)) / 2
echo "param_check vout_cm $&vout_cm"

* output common mode against vcm. The sense capacitors make a doublet
* below 1 MHz that lifts the band above it by a few dB, so the pole is
* read 3 dB under the band's peak, not under the DC gain.
ac dec 100 1e4 1e9
let transfer = (v(outp) + v(outn)) / 2 / v(vcm)
let level = vdb(transfer)
meas ac band_db max level
let below = level - band_db + 3
meas ac cm_pole_hz when below = 0 fall=1
echo "param_check band_db $&band_db"
echo "param cm_pole_hz $&cm_pole_hz"
.endc
.end
