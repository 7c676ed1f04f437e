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
* input common mode sits vicm above the output's, 0 unless a run sets it,
* and vstep moves the two inputs apart for the slope of the DC transfer.
.param vicm=0
vicp fp fpv {-vicm}
vicn fn fnv {-vicm}
vstep step 0 0
estepp fps fpv step 0 0.5
estepn fns fnv step 0 -0.5
lfp outn fp 1e9
lfn outp fn 1e9
rsp fps inp 1k
rsn fns inn 1k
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
meas ac dc_gain_ac_db find gain_db at=1e3
meas ac ugb when gain_db=0
meas ac phase_ugb find phase when gain_db=0
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase_ugb
echo "dc_gain_ac_db = $&dc_gain_ac_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
wrdata ac.dat gain_db phase
set gain_ac = "$&dc_gain_ac_db"

* With the HBTs' self-heating the .ac gain reads 0.3 to 0.5 dB above the
* slope of the DC transfer at zero output, so the lower of the two is the
* gain. The slope is taken over +/-10 mV of differential output, where the
* inputs move by a few microvolts, so reltol and vntol are tightened.
option reltol=1e-7 vntol=1e-9
dc vstep -0.01 0.01 0.01
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
if length(vod) = 3
  let dc_gain_slope_db = db((vod[2] - vod[0]) / (vid[2] - vid[0]))
  let dc_gain_db = $gain_ac
  if dc_gain_slope_db < dc_gain_db
    let dc_gain_db = dc_gain_slope_db
  end
  echo "dc_gain_slope_db = $&dc_gain_slope_db"
  echo "dc_gain_db = $&dc_gain_db"
end
.endc
.end
