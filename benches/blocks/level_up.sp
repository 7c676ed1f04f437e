level_up block bench: delay, make-before-break, static current, power-up state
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
.include $ROOT/build/netlist/level_up.spice

* switch rail model: V_degen + 1.0 V, then a diode-connected hv NMOS fed 20 uA
.param vswb=1.0 isw=20u csw=3p

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* stimulus at vddd through an sg13g2_buf_2 on vddd (the logic's own drive)
Vstim s 0 PWL(0 0 2u 0 2.0002u {vddd} 2.5u {vddd} 2.5002u 0)

* A: high rail = vdd (cal, amp_rst, strobe)
Xba ina s vddd 0 sg13g2_buf_2
Vada vddd vddd_a 0
Vaha vdd vhi_a 0
XA ina vddd_a vhi_a 0 outa outba level_up
Cla1 outa 0 100f
Cla2 outba 0 100f

* B: high rail = switch rail (trim code, half step)
Isw vdd vsw {isw}
Csw vsw 0 {csw}
Vswb swb 0 {vswb}
Xdsw vsw vsw swb 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Xbb inb s vddd 0 sg13g2_buf_2
Vadb vddd vddd_b 0
Vahb vsw vhi_b 0
XB inb vddd_b vhi_b 0 outb outbb level_up
Clb1 outb 0 100f
Clb2 outbb 0 100f

* power-up with vddd absent: C vdd ramp 1 us, D vdd ramp 10 ns, E switch rail rising
Xbc inc 0 0 0 sg13g2_buf_2
Vhic vhi_c 0 PWL(0 0 1u {vdd})
XC inc 0 vhi_c 0 outc outbc level_up
Clc1 outc 0 100f
Clc2 outbc 0 100f
Xbd ind 0 0 0 sg13g2_buf_2
Vhid vhi_d 0 PWL(0 0 10n {vdd})
XD ind 0 vhi_d 0 outd outbd level_up
Cld1 outd 0 100f
Cld2 outbd 0 100f
Ise vdd vswe PWL(0 0 100n {isw})
Cse vswe 0 {csw}
Xdse vswe vswe swb 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Xbe ine 0 0 0 sg13g2_buf_2
XE ine 0 vswe 0 oute outbe level_up
Cle1 oute 0 100f
Cle2 outbe 0 100f

.option method=gear reltol=1e-4
.save v(vdd) v(vddd) v(s) v(ina) v(inb) v(outa) v(outba) v(outb) v(outbb) v(vsw) v(vswe)
+ v(outc) v(outbc) v(outd) v(outbd) v(oute) v(outbe) v(vhi_c) v(vhi_d)
+ i(Vada) i(Vaha) i(Vadb) i(Vahb)

.control
tran 10p 3u 0 2n
* rails
meas tran vswv find v(vsw) at=1.9u > /dev/null
let vddv = v(vdd)[0]
let vdddv = v(vddd)[0]
let hb = vswv/2
let ha = vddv/2
let hi = vdddv/2
* A: delays from in (at the shifter pin) to each output, both edges
meas tran ta_in_r when v(ina)=hi rise=1 > /dev/null
meas tran ta_in_f when v(ina)=hi fall=1 > /dev/null
meas tran ta_o_r when v(outa)=ha rise=1 > /dev/null
meas tran ta_ob_f when v(outba)=ha fall=1 > /dev/null
meas tran ta_o_f when v(outa)=ha fall=1 > /dev/null
meas tran ta_ob_r when v(outba)=ha rise=1 > /dev/null
meas tran tb_in_r when v(inb)=hi rise=1 > /dev/null
meas tran tb_in_f when v(inb)=hi fall=1 > /dev/null
meas tran tb_o_r when v(outb)=hb rise=1 > /dev/null
meas tran tb_ob_f when v(outbb)=hb fall=1 > /dev/null
meas tran tb_o_f when v(outb)=hb fall=1 > /dev/null
meas tran tb_ob_r when v(outbb)=hb rise=1 > /dev/null
let da = vector(4)
let da[0] = ta_o_r - ta_in_r
let da[1] = ta_ob_f - ta_in_r
let da[2] = ta_o_f - ta_in_f
let da[3] = ta_ob_r - ta_in_f
let db = vector(4)
let db[0] = tb_o_r - tb_in_r
let db[1] = tb_ob_f - tb_in_r
let db[2] = tb_o_f - tb_in_f
let db[3] = tb_ob_r - tb_in_f
* make-before-break: falling output crosses vhi/2 after the rising one
let ma = vector(2)
let ma[0] = ta_ob_f - ta_o_r
let ma[1] = ta_o_f - ta_ob_r
let mb = vector(2)
let mb[0] = tb_ob_f - tb_o_r
let mb[1] = tb_o_f - tb_ob_r
let td_vdd_ns = vecmax(da)*1e9
let td_sw_ns = vecmax(db)*1e9
let mbb_vdd_ns = vecmin(ma)*1e9
let mbb_sw_ns = vecmin(mb)*1e9
* static currents from a transient, in low (before the edges) and in high
meas tran iahl avg i(Vaha) from=1.8u to=1.95u > /dev/null
meas tran iahh avg i(Vaha) from=2.35u to=2.49u > /dev/null
meas tran ibhl avg i(Vahb) from=1.8u to=1.95u > /dev/null
meas tran ibhh avg i(Vahb) from=2.35u to=2.49u > /dev/null
meas tran iadl avg i(Vada) from=1.8u to=1.95u > /dev/null
meas tran iadh avg i(Vada) from=2.35u to=2.49u > /dev/null
meas tran ibdl avg i(Vadb) from=1.8u to=1.95u > /dev/null
meas tran ibdh avg i(Vadb) from=2.35u to=2.49u > /dev/null
meas tran iahl2 avg i(Vaha) from=2.85u to=2.99u > /dev/null
let iqa = vector(5)
let iqa[0] = abs(iahl)
let iqa[1] = abs(iahh)
let iqa[2] = abs(ibhl)
let iqa[3] = abs(ibhh)
let iqa[4] = abs(iahl2)
let iqd = vector(4)
let iqd[0] = abs(iadl)
let iqd[1] = abs(iadh)
let iqd[2] = abs(ibdl)
let iqd[3] = abs(ibdh)
let iq_vhi_na = vecmax(iqa)*1e9
let iq_vddd_na = vecmax(iqd)*1e9
* power-up state with vddd at 0 V (out low, outb high)
meas tran vc_o find v(outc) at=1.9u > /dev/null
meas tran vc_ob find v(outbc) at=1.9u > /dev/null
meas tran vd_o find v(outd) at=1.9u > /dev/null
meas tran vd_ob find v(outbd) at=1.9u > /dev/null
meas tran ve_o find v(oute) at=1.9u > /dev/null
meas tran ve_ob find v(outbe) at=1.9u > /dev/null
meas tran ve_hi find v(vswe) at=1.9u > /dev/null
let pu = vector(3)
let pu[0] = vc_o/vddv
let pu[1] = vd_o/vddv
let pu[2] = ve_o/ve_hi
let pb = vector(3)
let pb[0] = vc_ob/vddv
let pb[1] = vd_ob/vddv
let pb[2] = ve_ob/ve_hi
let pu_out_frac = vecmax(pu)
let pu_outb_frac = vecmin(pb)
let powerup_low = 0
if pu_out_frac < 0.1
  if pu_outb_frac > 0.9
    let powerup_low = 1
  end
end
echo "vsw_v = $&vswv"
echo "td_vdd_ns = $&td_vdd_ns"
echo "td_sw_ns = $&td_sw_ns"
echo "mbb_vdd_ns = $&mbb_vdd_ns"
echo "mbb_sw_ns = $&mbb_sw_ns"
echo "iq_vhi_na = $&iq_vhi_na"
echo "iq_vddd_na = $&iq_vddd_na"
echo "pu_out_frac = $&pu_out_frac"
echo "pu_outb_frac = $&pu_outb_frac"
echo "powerup_low = $&powerup_low"
echo delays A $&da
echo delays B $&db
.endc
.end
