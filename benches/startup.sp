laktrim start-up from the supply ramp
.include $ROOT/cells/laktrim_core.spice

* KLU, as in the whole-circuit deck, whose figures it did not change
* (design notes, 'CI over its CPU budget, and KLU')
.option klu

* vdd first, then vddd, vcm and iref within 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 0.3u 0 1.3u {vddd})
vcm vcm_src 0 pwl(0 0 0.6u 0 1.6u 2.0)
rcm vcm_src vcm 100
iref 0 iref pwl(0 0 1u 0 2u 20u)

* logic in reset, as the macro powers up: cal and amp_rst high, so the input
* switches hold the undriven inputs at vcm and the outputs are shorted; code
* at mid-scale, half step on e2
vlow low 0 0
xb_cal cal vddd vddd 0 sg13g2_buf_1
xb_rst amp_rst vddd vddd 0 sg13g2_buf_1
xb_stb strobe low vddd 0 sg13g2_buf_1
xb_t0 t0 low vddd 0 sg13g2_buf_1
xb_t1 t1 low vddd 0 sg13g2_buf_1
xb_t2 t2 low vddd 0 sg13g2_buf_1
xb_t3 t3 low vddd 0 sg13g2_buf_1
xb_t4 t4 low vddd 0 sg13g2_buf_1
xb_t5 t5 vddd vddd 0 sg13g2_buf_1
xb_half half low vddd 0 sg13g2_buf_1
xdec_load dec_buf decision vddd 0 sg13g2_buf_1

xdut vdd vddd 0 inp inn outp outn vcm iref
+ cal amp_rst strobe t0 t1 t2 t3 t4 t5 half decision laktrim_core

* the loop around the macro is open while done is low (operating
* conditions), so the inputs are left undriven
cloadp outp 0 2p
cloadn outn 0 2p

.control
save vdd outp outn vcm
+ @q.xdut.xtrim.xq0.qnpn13g2[ic] @q.xdut.xtrim.xq1.qnpn13g2[ic] @q.xdut.xtrim.xq2.qnpn13g2[ic]
+ @q.xdut.xtrim.xq3.qnpn13g2[ic] @q.xdut.xtrim.xq4.qnpn13g2[ic] @q.xdut.xtrim.xq5.qnpn13g2[ic]
+ @q.xdut.xtrim.xqh.qnpn13g2[ic]
tran 5n 8u 0 2n
let itail = @q.xdut.xtrim.xq0.qnpn13g2[ic] + @q.xdut.xtrim.xq1.qnpn13g2[ic]
+ + @q.xdut.xtrim.xq2.qnpn13g2[ic] + @q.xdut.xtrim.xq3.qnpn13g2[ic]
+ + @q.xdut.xtrim.xq4.qnpn13g2[ic] + @q.xdut.xtrim.xq5.qnpn13g2[ic]
+ + @q.xdut.xtrim.xqh.qnpn13g2[ic]

* output common mode against vcm at the end of the run
let cm_error = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
meas tran cm_end avg cm_error from=7u to=8u
let cm_offset_mv = abs(cm_end)
echo "cm_offset_mv = $&cm_offset_mv"

set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd outp outn vcm itail
.endc
.end
