laktrim supply and common-mode rejection
.include $ROOT/cells/laktrim_core.spice

* supplies and references
vdd vdd 0 dc {vdd} ac 0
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

* DC feedback through the inductors, signal through the capacitors
lfp outn fp 1e9
lfn outp fn 1e9
rsp fp inp 1k
rsn fn inn 1k
cfp fp sp 1
cfn fn sn 1
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
cloadp outp 0 2p
cloadn outn 0 2p

* Inputs and outputs start near vcm. With the inductors in the loop, gmin
* stepping alone found no operating point for one mismatch draw.
.nodeset v(outp)=2 v(outn)=2 v(inp)=2 v(inn)=2

.control

* differential input
ac dec 1 1e3 1e6
let adm = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
set differential = $curplot
* later operating points try Newton first and fall back to gmin stepping
option noopiter=0

* supply
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 1
ac dec 1 1e3 1e6
let avdd = mag((v(outp) - v(outn)) / v(vdd))
let avdd_cm = mag((v(outp) + v(outn)) / (2 * v(vdd)))
set supply = $curplot

* both inputs together
alter vdd acmag = 0
alter vsp acmag = 1
alter vsn acmag = 1
ac dec 1 1e3 1e6
let acm = mag((v(outp) - v(outn)) / ((v(inp) + v(inn)) / 2))

* A symmetric circuit has no path from vdd or the input common mode to
* the differential output. Both responses are floored at 1 nV/V in
* quadrature to keep the figures finite.
let floor = 1e-9
let psrr = {$differential}.adm / sqrt({$supply}.avdd^2 + floor^2)
let cmrr = {$differential}.adm / sqrt(acm^2 + floor^2)
let psrr_db = db(psrr[0])
let cmrr_db = db(cmrr[0])
let psrr_1mhz_db = db(psrr[3])
let cmrr_1mhz_db = db(cmrr[3])
let vdd_to_cm_db = db({$supply}.avdd_cm[0])
echo "psrr_db = $&psrr_db"
echo "cmrr_db = $&cmrr_db"
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "cmrr_1mhz_db = $&cmrr_1mhz_db"
echo "vdd_to_cm_db = $&vdd_to_cm_db"
.endc
.end
