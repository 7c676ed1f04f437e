laktrim model blocks: output swing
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

* open loop, inputs 0.1 V apart about vcm, past the pair's linear range. A
* harder drive saturates the low side's input device further, and its base
* current then drags both clip levels away from the output stage's own.
vicm icm 0 2.0
vinp inp icm 0
einn icm inn_drive inp icm 1
vamn inn_drive inn 0
cloadp outp 0 2p
cloadn outn 0 2p

.control
* Each side is walked out from balance in 5 mV steps. An operating point
* found from scratch with one side of the pair cut off met a singular
* matrix at a cut-off unit at fast_hot.
dc vinp 0 0.05 0.005
let last = length(v(outp)) - 1
let vop = v(outp)
let von = v(outn)
let middle = (vop[last] + von[last]) / 2
let half = abs(vop[last] - von[last]) / 2
let high_p = middle + half
let low_p = middle - half
set high_p = "$&high_p"
set low_p = "$&low_p"
let iin = i(vinp)
let input_p = 1e6 * abs(iin[last])
set input_p = "$&input_p"

dc vinp 0 -0.05 -0.005
let last = length(v(outp)) - 1
let vop = v(outp)
let von = v(outn)
let middle = (vop[last] + von[last]) / 2
let half = abs(vop[last] - von[last]) / 2
let high_n = middle + half
let low_n = middle - half
let iin = i(vamn)
let input_n = 1e6 * abs(iin[last])

* the clip nearer vcm bounds the model's swing on both sides
let swing_low = max($low_p, low_n)
let supply = v(vdd)
let swing_top = supply[last] - min($high_p, high_n)
echo "param_check clips $low_p $&low_n $high_p $&high_n"
echo "param_check input_ua $input_p $&input_n"
echo "param swing_low $&swing_low"
echo "param swing_top $&swing_top"
.endc
.end
