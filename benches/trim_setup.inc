.include $ROOT/cells/laktrim_core.spice

* search state, changed by alter between operating points: the code as a
* number, the half step and cal as 0 or 1, the loop open
vcode code 0 32
vhalf half_bit 0 0
vcal cal_bit 0 1

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_src 0 2.0
rcm vcm_src vcm 100
iref 0 iref 20u

* logic inputs through kit buffers, bit k of the code from floor(code / 2^k)
bcal cal_in 0 v = v(vddd) * v(cal_bit)
bt0 t0_in 0 v = v(vddd) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1_in 0 v = v(vddd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2_in 0 v = v(vddd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3_in 0 v = v(vddd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4_in 0 v = v(vddd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5_in 0 v = v(vddd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bhalf half_in 0 v = v(vddd) * v(half_bit)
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

vvss vss 0 0
xdut vdd vddd vss inp inn outp outn vcm iref
+ cal amp_rst strobe t0 t1 t2 t3 t4 t5 half decision laktrim_core

* unity-gain loop, open during the search; the input common mode sits
* vicm above the output's, 0 unless a run sets it
.param vicm=0
rfp outn fbp 1e12
rfn outp fbn 1e12
vicp fbp inp {-vicm}
vicn fbn inn {-vicm}
cloadp outp 0 2p
cloadn outn 0 2p
