strongarm block bench: decision delay, kickback, static current, offset sigma
* Corner lines: tt here. slow_cold = mos_ss, res/cap/hbt wcs, vdd 3.0, vddd 1.08,
* temp 0; fast_hot = mos_ff, res/cap/hbt bcs, vdd 3.6, vddd 1.32, temp 100.
* The hv models are the mismatch section: the offset loop draws seeds 1..20,
* then every mismatch parameter is set to 0 for the nominal figures.
.param vdd=3.3 vddd=1.2
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/netlist/strongarm.spice
.include $ROOT/build/netlist/level_up.spice
.include $ROOT/build/netlist/level_down.spice

.param vcm=2.0 vd=1m

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* strobe: logic at vddd through sg13g2_buf_2 and the strobe's level_up on vdd
Vstim s 0 PWL(0 0 20n 0 20.2n {vddd} 50n {vddd} 50.2n 0 120n 0 120.2n {vddd}
+ 150n {vddd} 150.2n 0 220n 0 220.2n {vddd} 250n {vddd} 250.2n 0
+ 320n 0 320.2n {vddd} 520n {vddd} 520.2n 0)
Xbs ss s vddd 0 sg13g2_buf_2
XU ss vddd vdd 0 clk clkb level_up
Cclkb clkb 0 100f

* inputs: OTA outputs as 1 kohm sources into 2 pF, +1 mV, -1 mV, +1 mV, -1 mV;
* Vbp/Vbn carry the offset search (0 for the nominal run)
Vcm cm 0 {vcm}
Vbp bp cm 0
Vbn bn cm 0
Vpp sp bp PWL(0 {vd/2} 80n {vd/2} 80.5n {-vd/2} 180n {-vd/2} 180.5n {vd/2}
+ 280n {vd/2} 280.5n {-vd/2})
Vpn sn bn PWL(0 {-vd/2} 80n {-vd/2} 80.5n {vd/2} 180n {vd/2} 180.5n {-vd/2}
+ 280n {-vd/2} 280.5n {vd/2})
Rp sp inp 1k
Rn sn inn 1k
Cp inp 0 2p
Cn inn 0 2p

Vsa vdd vdd_sa 0
XS vdd_sa 0 clk inp inn outp outn strongarm
* real next stage: a level_down each, into an sg13g2_buf_1 on vddd
XLp outp vddd 0 dp level_down
XLn outn vddd 0 dn level_down
Xbp qp dp vddd 0 sg13g2_buf_1
Xbn qn dn vddd 0 sg13g2_buf_1
Cqp qp 0 5f
Cqn qn 0 5f

.option method=gear reltol=1e-4 noopiter
.save v(vdd) v(vddd) v(clk) v(sp) v(sn) v(inp) v(inn) v(outp) v(outn) v(dp) v(dn)
+ i(Vsa)

.control
* ---- offset: seeds 1..20, bisect the input difference that flips the decision
let nseed = 20
let os = vector(20)
let s = 1
while s <= nseed
  setseed $&s
  reset
  * total input difference at the first strobe = vd + x, x = v(bp) - v(bn)
  let lo = -21m
  let hi = 19m
  let k = 0
  while k < 11
    let x = (lo + hi)/2
    let xp = x/2
    let xn = -x/2
    alter vbp dc = $&xp
    alter vbn dc = $&xn
    tran 50p 46n 0 1n > /dev/null
    let dec = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    if dec > 0
      let hi = x
    else
      let lo = x
    end
    destroy all
    let k = k + 1
  end
  let os[s-1] = ((lo + hi)/2 + 1m)
  let s = s + 1
end
alter vbp dc = 0
alter vbn dc = 0
let os_mean = mean(os)
let os_sigma = sqrt(mean((os - os_mean)^2)*nseed/(nseed-1))
let os_sigma_mv = os_sigma*1e3
let os_mean_mv = os_mean*1e3
let os_abs_max_mv = vecmax(abs(os))*1e3
let os_bracket = vecmax(abs(os))
* ---- nominal: every mismatch parameter to 0
alterparam sg13g2_hv_nmos_delvto_mm=0
alterparam sg13g2_hv_nmos_factuo_mm=0
alterparam sg13g2_hv_nmos_dw_mm=0
alterparam sg13g2_hv_nmos_dl_mm=0
alterparam sg13g2_hv_pmos_delvto_mm=0
alterparam sg13g2_hv_pmos_factuo_mm=0
alterparam sg13g2_hv_pmos_dw_mm=0
alterparam sg13g2_hv_pmos_dl_mm=0
reset
* systematic offset of the nominal circuit, same search as above
let lo = -21m
let hi = 19m
let k = 0
while k < 11
  let x = (lo + hi)/2
  let xp = x/2
  let xn = -x/2
  alter vbp dc = $&xp
  alter vbn dc = $&xn
  tran 50p 46n 0 1n > /dev/null
  let dec = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  if dec > 0
    let hi = x
  else
    let lo = x
  end
  destroy all
  let k = k + 1
end
let os_nominal_mv = ((lo + hi)/2 + 1m)*1e3
alter vbp dc = 0
alter vbn dc = 0
tran 20p 5u 0 1n
let vddv = v(vdd)[0]
let hv = vddv/2
let hd = v(vddd)[0]/2
* decisions: sampled just before the next strobe (held through precharge)
meas tran d1p find v(outp) at=115n > /dev/null
meas tran d1n find v(outn) at=115n > /dev/null
meas tran d2p find v(outp) at=215n > /dev/null
meas tran d2n find v(outn) at=215n > /dev/null
meas tran d3p find v(outp) at=315n > /dev/null
meas tran d3n find v(outn) at=315n > /dev/null
meas tran d4p find v(outp) at=4.99u > /dev/null
meas tran d4n find v(outn) at=4.99u > /dev/null
let decisions_ok = 0
if d1p - d1n > hv
  if d2n - d2p > hv
    if d3p - d3n > hv
      if d4n - d4p > hv
        let decisions_ok = 1
      end
    end
  end
end
* decision delay, strobes 2..4 (both outputs flip): clk at vdd/2 to the later output
let td = vector(3)
let tl = vector(3)
let c = 0
foreach t0 100n 200n 300n
  meas tran tc when v(clk)=hv rise=1 from=$t0 > /dev/null
  meas tran tp when v(outp)=hv cross=1 from=$t0 > /dev/null
  meas tran tn when v(outn)=hv cross=1 from=$t0 > /dev/null
  meas tran tlp when v(dp)=hd cross=1 from=$t0 > /dev/null
  meas tran tln when v(dn)=hd cross=1 from=$t0 > /dev/null
  let td[c] = tp - tc
  if tn > tp
    let td[c] = tn - tc
  end
  let tl[c] = tlp - tc
  if tln > tlp
    let tl[c] = tln - tc
  end
  let c = c + 1
end
let td_ns = vecmax(td)*1e9
let td_ld_ns = vecmax(tl)*1e9
* kickback on the 2 pF input nodes, around every strobe rise and fall
let ekp = v(inp) - v(sp)
let ekn = v(inn) - v(sn)
let ekd = ekp - ekn
let kk = vector(5)
let kd = vector(5)
let c = 0
foreach w 15n 115n 215n 315n 515n
  meas tran m1 max ekp from=$w to=$w+60n > /dev/null
  meas tran m2 min ekp from=$w to=$w+60n > /dev/null
  meas tran m3 max ekn from=$w to=$w+60n > /dev/null
  meas tran m4 min ekn from=$w to=$w+60n > /dev/null
  meas tran m5 max ekd from=$w to=$w+60n > /dev/null
  meas tran m6 min ekd from=$w to=$w+60n > /dev/null
  let kk[c] = max(abs(m1), abs(m2))
  let kk[c] = max(kk[c], max(abs(m3), abs(m4)))
  let kd[c] = max(abs(m5), abs(m6))
  let c = c + 1
end
let kick_mv = vecmax(kk)*1e3
let kick_diff_mv = vecmax(kd)*1e3
* static supply current: clock held high after a decision, then stopped low
* (the floating tail charges through the pair's subthreshold current for
* microseconds after the strobe stops, so the low window starts at 4 us)
meas tran iqh avg i(Vsa) from=480n to=515n > /dev/null
meas tran iql avg i(Vsa) from=4u to=5u > /dev/null
let iq_clk_hi_na = abs(iqh)*1e9
let iq_clk_lo_na = abs(iql)*1e9
echo "decisions_ok = $&decisions_ok"
echo "td_ns = $&td_ns"
echo "td_ld_ns = $&td_ld_ns"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "iq_clk_lo_na = $&iq_clk_lo_na"
echo "iq_clk_hi_na = $&iq_clk_hi_na"
echo "os_sigma_mv = $&os_sigma_mv"
echo "os_mean_mv = $&os_mean_mv"
echo "os_abs_max_mv = $&os_abs_max_mv"
echo "os_nominal_mv = $&os_nominal_mv"
let osmv = os*1e3
echo offsets in mV for seeds 1 to 20: $&osmv
.endc
.end
