laktrim open-loop gain, bandwidth and phase margin
.include $ROOT/cells/laktrim_core.spice

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_src 0 2.0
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

* DC feedback through the inductors, signal through the capacitors. The
* input common mode sits vicm above the output's, 0 unless a run sets it.
.param vicm=0
vicp fp fpv {-vicm}
vicn fn fnv {-vicm}
lfp outn fp 1e9
lfn outp fn 1e9
rsp fpv inp 1k
rsn fnv inn 1k
cfp fp sp 1
cfn fn sn 1
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
cloadp outp 0 2p
cloadn outn 0 2p

.control
op
ac dec 40 1e3 1e10
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain_db = vdb(gain)
let phase = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1e3
meas ac ugb when gain_db=0
meas ac phase_ugb find phase when gain_db=0
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase_ugb
echo "dc_gain_db = $&dc_gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
wrdata ac.dat gain_db phase
.endc
.end
