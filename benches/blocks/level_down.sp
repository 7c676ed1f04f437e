level_down block bench: delay, static current, output never above vddd
* Corner lines: tt here. slow_cold = mos_ss, res/cap/hbt wcs, vdd 3.0, vddd 1.08,
* temp 0; fast_hot = mos_ff, res/cap/hbt bcs, vdd 3.6, vddd 1.32, temp 100.
.param vdd=3.3 vddd=1.2
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/netlist/level_down.spice

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* vdd-level input through 1 kohm with 500 ps edges (the StrongARM's NAND drives
* it in the macro); a second copy sees 100 ps edges for the overshoot check
Vstim s 0 PWL(0 0 100n 0 100.5n {vdd} 300n {vdd} 300.5n 0)
Rs s in 1k
Vdl vddd vddd_l 0
XL in vddd_l 0 out level_down
* real next stage: an sg13g2_buf_1 on vddd with a small wire load
Xb q out vddd 0 sg13g2_buf_1
Cq q 0 5f

Vstim2 s2 0 PWL(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
XL2 s2 vddd 0 out2 level_down
Xb2 q2 out2 vddd 0 sg13g2_buf_1
Cq2 q2 0 5f

.option method=gear reltol=1e-4
.save v(vdd) v(vddd) v(in) v(out) v(q) v(out2) v(xl.n1) v(xl2.n1) i(Vdl)

.control
tran 10p 500n 0 1n
let vddv = v(vdd)[0]
let vdddv = v(vddd)[0]
let hin = vddv/2
let hout = vdddv/2
meas tran t_in_r when v(in)=hin rise=1 > /dev/null
meas tran t_in_f when v(in)=hin fall=1 > /dev/null
meas tran t_o_r when v(out)=hout rise=1 > /dev/null
meas tran t_o_f when v(out)=hout fall=1 > /dev/null
let td = vector(2)
let td[0] = t_o_r - t_in_r
let td[1] = t_o_f - t_in_f
let td_ns = vecmax(td)*1e9
let tdr_ns = td[0]*1e9
let tdf_ns = td[1]*1e9
* static current from vddd into the translator, in low and in high
meas tran iql avg i(Vdl) from=50n to=95n > /dev/null
meas tran iqh avg i(Vdl) from=250n to=295n > /dev/null
meas tran iql2 avg i(Vdl) from=450n to=495n > /dev/null
let iq = vector(3)
let iq[0] = abs(iql)
let iq[1] = abs(iqh)
let iq[2] = abs(iql2)
let iq_vddd_na = vecmax(iq)*1e9
* highest voltage on the output (the buf_1 gate) above vddd, both edge rates
meas tran omax max v(out) > /dev/null
meas tran omax2 max v(out2) > /dev/null
let over = vector(2)
let over[0] = omax - vdddv
let over[1] = omax2 - vdddv
let out_over_vddd_mv = vecmax(over)*1e3
meas tran omin min v(out) > /dev/null
meas tran omin2 min v(out2) > /dev/null
let under = vector(2)
let under[0] = omin
let under[1] = omin2
let out_under_vss_mv = vecmin(under)*1e3
echo "td_ns = $&td_ns"
echo "tdr_ns = $&tdr_ns"
echo "tdf_ns = $&tdf_ns"
echo "iq_vddd_na = $&iq_vddd_na"
echo "out_over_vddd_mv = $&out_over_vddd_mv"
echo "out_under_vss_mv = $&out_under_vss_mv"
.endc
.end
