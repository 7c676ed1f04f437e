laktrim as a switched-capacitor gain-2 residue stage
.include $ROOT/cells/laktrim_core.spice

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_src 0 2.0
rcm vcm_src vcm 100
iref 0 iref 20u

* summing-node common mode, raised by alter for the second run
vsum sum_src 0 2.0
rsum sum_src sum 100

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

* transmission gate
.subckt tgate a b on onb vdd vss
xn a on b vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1
xp a onb b vdd sg13_hv_pmos w=80u l=0.4u ng=8 m=1
.ends tgate

* clock phases at 10 MHz. The second amplification is held to the end of
* the run, so its settled value can be read.
vphi1 phi1_src 0 pwl(0 {vdd} 46n {vdd} 46.3n 0 98.5n 0 98.8n {vdd} 146n {vdd} 146.3n 0)
vphi1b phi1b_src 0 pwl(0 0 46n 0 46.3n {vdd} 98.5n {vdd} 98.8n 0 146n 0 146.3n {vdd})
vphi1e phi1e_src 0 pwl(0 {vdd} 44.5n {vdd} 44.8n 0 98.5n 0 98.8n {vdd} 144.5n {vdd} 144.8n 0)
vphi1eb phi1eb_src 0 pwl(0 0 44.5n 0 44.8n {vdd} 98.5n {vdd} 98.8n 0 144.5n 0 144.8n {vdd})
vphi2 phi2_src 0 pwl(0 0 50n 0 50.3n {vdd} 95n {vdd} 95.3n 0 150n 0 150.3n {vdd})
vphi2b phi2b_src 0 pwl(0 {vdd} 50n {vdd} 50.3n 0 95n 0 95.3n {vdd} 150n {vdd} 150.3n 0)
rphi1 phi1_src phi1 50
rphi1b phi1b_src phi1b 50
rphi1e phi1e_src phi1e 50
rphi1eb phi1eb_src phi1eb 50
rphi2 phi2_src phi2 50
rphi2b phi2b_src phi2b 50

* differential input, 0 V then 0.25 V
vap ap_src 0 pwl(0 2.0 70n 2.0 71n 2.125)
van an_src 0 pwl(0 2.0 70n 2.0 71n 1.875)
rap ap_src ap 50
ran an_src an 50

* sampling switches
xs_ap ap bp phi1 phi1b vdd 0 tgate
xs_an an bn phi1 phi1b vdd 0 tgate
xs_sp inp sum phi1e phi1eb vdd 0 tgate
xs_sn inn sum phi1e phi1eb vdd 0 tgate
xs_fp fp vcm phi1 phi1b vdd 0 tgate
xs_fn fn vcm phi1 phi1b vdd 0 tgate
xs_out outp outn phi1 phi1b vdd 0 tgate

* amplification switches
xa_bp bp vcm phi2 phi2b vdd 0 tgate
xa_bn bn vcm phi2 phi2b vdd 0 tgate
xa_fp fp outp phi2 phi2b vdd 0 tgate
xa_fn fn outn phi2 phi2b vdd 0 tgate

* 1 pF MIM units with the bottom plate on the switched side. Input ap
* drives the amplifier's inn, so it reaches outp with positive sign.
xcs_p1 inn bp cap_cmim w=25.77u l=25.77u m=1
xcs_p2 inn bp cap_cmim w=25.77u l=25.77u m=1
xcf_p inn fp cap_cmim w=25.77u l=25.77u m=1
xcs_n1 inp bn cap_cmim w=25.77u l=25.77u m=1
xcs_n2 inp bn cap_cmim w=25.77u l=25.77u m=1
xcf_n inp fn cap_cmim w=25.77u l=25.77u m=1

cloadp outp 0 2p
cloadn outn 0 2p

.control
save vdd ap an outp outn phi1 phi1e phi2
set wr_singlescale
set wr_vecnames

* the next stage samples the output at the end of the amplification phase,
* so gain and settling are read there; the held value after 250 ns is
* printed to show the droop of the floating summing nodes
foreach run 1 2
  if $run = 2
    option noopiter=0
    alter vsum dc=2.1
  end
  tran 0.1n 400n 0 0.25n
  let vd = v(outp) - v(outn)
  let vin = v(ap) - v(an)
  let vhalf = v(vdd)[0] / 2
  meas tran t_amp when v(phi2)=$&vhalf rise=2
  meas tran vin_zero find vin at=44n
  meas tran vin_step find vin at=144n
  meas tran vd_zero find vd at=95n
  let t_end = t_amp + 45n
  meas tran vd_end find vd at=$&t_end
  let vd_hold = vd[length(vd) - 1]
  let err = abs(vd - vd_end)
  meas tran t_band when err=0.5m cross=last from=$&t_amp to=$&t_end
  meas tran t_fine when err=50u cross=last from=$&t_amp to=$&t_end
  let signed = 100 * ((vd_end - vd_zero) / (vin_step - vin_zero) / 2 - 1)
  let hold = 100 * abs((vd_hold - vd_zero) / (vin_step - vin_zero) / 2 - 1)
  let droop = 1e3 * (vd_hold - vd_end)
  let settle = 1e9 * (t_band - t_amp)
  let fine = 1e9 * (t_fine - t_amp)
  set signed_$run = "$&signed"
  set hold_$run = "$&hold"
  set droop_$run = "$&droop"
  set settle_$run = "$&settle"
  set fine_$run = "$&fine"
  if $run = 1
    wrdata gain2.dat vd v(phi1) v(phi1e) v(phi2)
  end
end

* both runs, summing nodes at vcm and 0.1 V above, and the worse of the two
let both = vector(2)
let both[0] = abs($signed_1)
let both[1] = abs($signed_2)
let gain_error_pct = vecmax(both)
let both[0] = $settle_1
let both[1] = $settle_2
let settle_ns = vecmax(both)
let both[0] = $fine_1
let both[1] = $fine_2
let settle_fine_ns = vecmax(both)
let both[0] = $hold_1
let both[1] = $hold_2
let hold_error_pct = vecmax(both)
echo "gain_error_pct = $&gain_error_pct"
echo "gain_error_signed_pct_at = $signed_1"
echo "gain_error_signed_pct_above = $signed_2"
echo "settle_ns = $&settle_ns"
echo "settle_ns_at = $settle_1"
echo "settle_ns_above = $settle_2"
echo "settle_fine_ns = $&settle_fine_ns"
echo "hold_error_pct = $&hold_error_pct"
echo "hold_droop_mv_at = $droop_1"
echo "hold_droop_mv_above = $droop_2"
.endc
.end
