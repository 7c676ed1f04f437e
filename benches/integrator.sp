laktrim as a switched-capacitor integrator with the trim code held
.include $ROOT/cells/laktrim_core.spice

* search state, changed by alter: the code as a number, the half step, cal
* and the integrator's reset enable as 0 or 1
vcode code 0 32
vhalf half_bit 0 0
vcal cal_bit 0 1
vreset reset_on 0 0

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

xdut vdd vddd 0 inp inn outp outn vcm iref
+ cal amp_rst strobe t0 t1 t2 t3 t4 t5 half decision laktrim_core

* transmission gates: the gain-2 stage's size on the input and bottom
* plates and across Cf
.subckt tgate a b on onb vdd vss
xn a on b vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1
xp a onb b vdd sg13_hv_pmos w=80u l=0.4u ng=8 m=1
.ends tgate

* Cs's top-plate switches put their channel charge on the summing node
* every period, and the two sides' mismatch of it is integrated. At vcm an
* NMOS has 1 V of drive at 3.0 V and adds charge more than conduction, so
* these are a PMOS alone, a tenth of the gate's PMOS: 1.4 to 1.6 kohm at
* 100 C, a few ns with Cs.
.subckt pswitch a b onb vdd
xp a onb b vdd sg13_hv_pmos w=8u l=0.4u ng=1 m=1
.ends pswitch

* non-overlapping phases of the 10 MHz clock, phi1e opening ahead of phi1
vphi1 phi1_src 0 pulse({vdd} 0 46n 0.3n 0.3n 52.2n 100n)
vphi1b phi1b_src 0 pulse(0 {vdd} 46n 0.3n 0.3n 52.2n 100n)
vphi1e phi1e_src 0 pulse({vdd} 0 44.5n 0.3n 0.3n 53.7n 100n)
vphi1eb phi1eb_src 0 pulse(0 {vdd} 44.5n 0.3n 0.3n 53.7n 100n)
vphi2 phi2_src 0 pulse(0 {vdd} 50n 0.3n 0.3n 44.7n 100n)
vphi2b phi2b_src 0 pulse({vdd} 0 50n 0.3n 0.3n 44.7n 100n)
rphi1 phi1_src phi1 50
rphi1b phi1b_src phi1b 50
rphi1e phi1e_src phi1e 50
rphi1eb phi1eb_src phi1eb 50
rphi2 phi2_src phi2 50
rphi2b phi2b_src phi2b 50

* Feedback capacitors shorted for the first period, released after its
* integration phase. The enable holds the reset open during the search,
* where it would close the loop.
vreset_wave reset_wave 0 pwl(0 1 96n 1 96.3n 0)
breset reset_src 0 v = v(vdd) * v(reset_wave) * v(reset_on)
bresetb resetb_src 0 v = v(vdd) - v(reset_src)
rreset reset_src reset 50
rresetb resetb_src resetb 50

* zero differential input
vap ap_src 0 2.0
van an_src 0 2.0
rap ap_src ap 50
ran an_src an 50

* sampling: Cs between the input and vcm, the vcm side opening first
xs_ap ap bp phi1 phi1b vdd 0 tgate
xs_an an bn phi1 phi1b vdd 0 tgate
xs_tp tp vcm phi1eb vdd pswitch
xs_tn tn vcm phi1eb vdd pswitch

* integration: Cs between vcm and the summing node
xi_bp bp vcm phi2 phi2b vdd 0 tgate
xi_bn bn vcm phi2 phi2b vdd 0 tgate
xi_tp tp inn phi2b vdd pswitch
xi_tn tn inp phi2b vdd pswitch

* reset across Cf
xr_p inn outp reset resetb vdd 0 tgate
xr_n inp outn reset resetb vdd 0 tgate

* 1 pF MIM units, Cs = 2 pF and Cf = 4 pF a side, top plates on the
* summing side. Input ap reaches outp with positive sign.
xcs_p1 tp bp cap_cmim w=25.77u l=25.77u m=1
xcs_p2 tp bp cap_cmim w=25.77u l=25.77u m=1
xcf_p1 inn outp cap_cmim w=25.77u l=25.77u m=1
xcf_p2 inn outp cap_cmim w=25.77u l=25.77u m=1
xcf_p3 inn outp cap_cmim w=25.77u l=25.77u m=1
xcf_p4 inn outp cap_cmim w=25.77u l=25.77u m=1
xcs_n1 tn bn cap_cmim w=25.77u l=25.77u m=1
xcs_n2 tn bn cap_cmim w=25.77u l=25.77u m=1
xcf_n1 inp outn cap_cmim w=25.77u l=25.77u m=1
xcf_n2 inp outn cap_cmim w=25.77u l=25.77u m=1
xcf_n3 inp outn cap_cmim w=25.77u l=25.77u m=1
xcf_n4 inp outn cap_cmim w=25.77u l=25.77u m=1

cloadp outp 0 2p
cloadn outn 0 2p

.control
* search with cal high, the inputs shorted by the macro's own switch and
* the integrator's reset open, MSB first; a bit is cleared when the
* trimmed offset comes out positive
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  alter vcode dc = $trial
  op
  option noopiter=0
  if v(outp) < v(outn)
    set code = $trial
  end
end
alter vcode dc = $code
echo "code = $code"

* held state after done: half step on e1, cal low; the integrator starts
* with its feedback capacitors in reset
alter vhalf dc = 1
alter vcal dc = 0
alter vreset dc = 1
save outp outn inp inn
tran 0.1n 950n 0 1n

* Held output 2 ns before the integration phase of periods 1 to 9, the
* reset being period 0; the error is the slope of a straight-line fit over
* the 8 periods between. Each sample starts at 1e30, which a failed
* measure leaves.
let vd = v(outp) - v(outn)
let held = vector(9)
let period = vector(9)
let found = 1
let index = 0
while index < 9
  let held_output = 1e30
  let at_time = (index + 1) * 100e-9 + 48e-9
  meas tran held_output find vd at=$&at_time
  if held_output = 1e30
    let found = 0
  end
  let held[index] = held_output
  let period[index] = index
  let index = index + 1
end

* input-referred with Cf / Cs = 2, in mV
if found = 1
  let mean_period = mean(period)
  let mean_held = mean(held)
  let slope = mean((period - mean_period) * (held - mean_held)) / mean((period - mean_period) ^ 2)
  let error_signed_mv = 1e3 * slope * 2
  let error_mv = abs(error_signed_mv)
  echo "error_mv = $&error_mv"
  echo "error_signed_mv = $&error_signed_mv"
end
.endc
.end
