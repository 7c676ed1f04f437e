.include $ROOT/cells/laktrim_core.spice

* search state, changed by alterparam between operating points
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 half=0 cal=1 rfb=1e12

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_src 0 2.0
rcm vcm_src vcm 100
iref 0 iref 20u

* logic inputs through kit buffers
vcal cal_in 0 {cal*vddd}
vt0 t0_in 0 {b0*vddd}
vt1 t1_in 0 {b1*vddd}
vt2 t2_in 0 {b2*vddd}
vt3 t3_in 0 {b3*vddd}
vt4 t4_in 0 {b4*vddd}
vt5 t5_in 0 {b5*vddd}
vhalf half_in 0 {half*vddd}
vlow low 0 0
xb_cal cal cal_in vddd 0 sg13g2_buf_1
xb_rst amp_rst low vddd 0 sg13g2_buf_1
xb_stb strobe low vddd 0 sg13g2_buf_1
xb_t0 t0 t0_in vddd 0 sg13g2_buf_1
xb_t1 t1 t1_in vddd 0 sg13g2_buf_1
xb_t2 t2 t2_in vddd 0 sg13g2_buf_1
xb_t3 t3 t3_in vddd 0 sg13g2_buf_1
xb_t4 t4 t4_in vddd 0 sg13g2_buf_1
xb_t5 t5 t5_in vddd 0 sg13g2_buf_1
xb_half half half_in vddd 0 sg13g2_buf_1
xdec_load dec_buf decision vddd 0 sg13g2_buf_1

xdut vdd vddd 0 inp inn outp outn vcm iref
+ cal amp_rst strobe t0 t1 t2 t3 t4 t5 half decision laktrim_core

* unity-gain loop, open (1e12) during the search
rfp outn inp {rfb}
rfn outp inn {rfb}
cloadp outp 0 2p
cloadn outn 0 2p

