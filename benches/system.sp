laktrim whole circuit: power-up, calibration by the logic, closed loop, overload
.include $ROOT/cells/laktrim.spice
.model laktrim_cal_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/laktrim_cal.vvp"]

* trapezoidal integration in this deck only. With gear, the saturated pair in
* the overload answered every cut of the step at a clock edge with a dip at
* its bases, and at ss_fast_passives_cold the step control then locked into a
* 1.5 ns cycle for the whole of the first overload level.
.option method=trap

* vdd first, then vddd, vcm and iref within 1 us; rst_n low 3 us more
vvss vss 0 0
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 0.3u 0 1.3u {vddd})
vcm vcm_src 0 pwl(0 0 0.6u 0 1.6u 2.0)
rcm vcm_src vcm 100
iref 0 iref pwl(0 0 1u 0 2u 20u)
* the clock runs from 2 us, once every supply is up, to the end of the run.
* Logic events while vddd ramps made the Icarus shim see time run backwards
* on a rejected step.
* The clock is written as a function of time, a square wave with 1 ns edges
* (20 to 80 %), because the corners of a pulse source are breakpoints that
* cut the step below a picosecond, and in the overload a saturated HBT then
* stopped the run.
* The Icarus image takes its reset state (cal and amp_rst high) at the first
* clock edge, because an rst_n that is low from time zero gives it no edge;
* the drawn flops reset as soon as vddd is up.
bclk clk_src 0 v = time < 1.975u ? 0 : {vddd}/2*(1 + tanh(22*sin(2*pi*10e6*(time - 1.975u) - pi/2)))
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 5.02u 0 5.0202u {vddd})
rrst rst_src rst_n 1k

xdut vdd vddd vss inp inn outp outn vcm iref clk rst_n done
+ trim0 trim1 trim2 trim3 trim4 trim5 laktrim

* loads: 2 pF each output, a stdcell input on each logic output
cloadp outp 0 2p
cloadn outn 0 2p
xload_done done_load done vddd 0 sg13g2_buf_1
xload_t0 t0_load trim0 vddd 0 sg13g2_buf_1
xload_t1 t1_load trim1 vddd 0 sg13g2_buf_1
xload_t2 t2_load trim2 vddd 0 sg13g2_buf_1
xload_t3 t3_load trim3 vddd 0 sg13g2_buf_1
xload_t4 t4_load trim4 vddd 0 sg13g2_buf_1
xload_t5 t5_load trim5 vddd 0 sg13g2_buf_1

* unity-gain loop, open while done is low and again for the overload
* that starts at 11.6 us
.model loop_switch sw vt=0.5 vh=0.05 ron=10 roff=1e12
vovl ovl 0 pwl(0 0 11.6u 0 11.601u 1)
bloop loop 0 v = (v(done) > {vddd/2}) * (1 - v(ovl))
sfp outn fb_p loop 0 loop_switch
sfn outp fb_n loop 0 loop_switch
rfp fb_p inp 1k
rfn fb_n inn 1k

* overload drive: +/-0.5 V held for 1 us, then fast steps across the
* supply with the other input low
vovp ovp_src 0 pwl(0 2.0 11.6u 2.0 11.61u 2.5 12.6u 2.5 12.61u 2.8 12.9u 2.8 12.91u 1.5
+ 13.2u 1.5 13.21u {vdd} 13.5u {vdd} 13.51u 0 13.8u 0 13.81u 0.5 15.0u 0.5)
vovn ovn_src 0 pwl(0 2.0 11.6u 2.0 11.61u 1.5 12.6u 1.5 12.61u 0.5 13.8u 0.5 13.81u 2.8
+ 14.1u 2.8 14.11u 1.5 14.4u 1.5 14.41u {vdd} 14.7u {vdd} 14.71u 0 15.0u 0)
sovp ovp_src ovp ovl 0 loop_switch
sovn ovn_src ovn ovl 0 loop_switch
rovp ovp inp 1k
rovn ovn inn 1k

.save v(clk) v(rst_n) v(done) v(inp) v(inn) v(outp) v(outn) v(vddd)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.include $ROOT/build/bench/hbt_save.inc

.control
tran 1n 15u 0 2n

* offset in closed loop, after done and before the overload
let vid = v(inp) - v(inn)
meas tran offset_v avg vid from=11.2u to=11.55u
let offset_mv = 1000*abs(offset_v)
echo "offset_mv = $&offset_mv"

* code held at the end of the closed-loop window
meas tran code_t0 find v(trim0) at=11.5u
meas tran code_t1 find v(trim1) at=11.5u
meas tran code_t2 find v(trim2) at=11.5u
meas tran code_t3 find v(trim3) at=11.5u
meas tran code_t4 find v(trim4) at=11.5u
meas tran code_t5 find v(trim5) at=11.5u
let high = v(vddd)[length(time)-1]/2
let code = (code_t0 gt high) + 2*(code_t1 gt high) + 4*(code_t2 gt high)
+ + 8*(code_t3 gt high) + 16*(code_t4 gt high) + 32*(code_t5 gt high)
echo "code = $&code"

set wr_singlescale
set wr_vecnames
wrdata system.dat all
.endc
.end
