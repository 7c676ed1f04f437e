laktrim input noise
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

* DC feedback through the inductors, signal through the capacitors
lfp outn fp 1e9
lfn outp fn 1e9
rsp fp inp 50 noisy=0
rsn fn inn 50 noisy=0
cfp fp sp 1
cfn fn sn 1
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0
cloadp outp 0 2p
cloadn outn 0 2p

.control
op
noise v(outp,outn) vsp dec 20 1e5 1e7
setplot noise1
let en_nv_1mhz = 1e9*inoise_spectrum[20]
echo "en_nv_1mhz = $&en_nv_1mhz"
setplot noise2
print all
.endc
.end
