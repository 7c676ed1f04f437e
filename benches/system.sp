laktrim whole circuit: power-up, calibration by the logic, closed loop, overload
.include $ROOT/cells/laktrim.spice

* KLU: a third less CPU than sparse with the same figures at the CI
* corners, but it lost operating points at two crossings (design notes,
* 'Void runs in the crossings at commit e02ac4b')
.option klu

* held state after the transient: the deck is reset with held = 1, the
* logic image becomes a table that holds the outputs read at done + 1 us,
* and every source takes its dc value. ngspice draws mismatch in the order
* of the instances, which both passes share, so the part is the same.
.param held = 0
.param held_outputs = "0"
.if (held == 1)
.model laktrim_cal_image d_genlut (table_values = {held_outputs})
.else
.model laktrim_cal_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/laktrim_cal.vvp"]
.endif

* trapezoidal integration in this deck only. With gear, the saturated pair in
* the overload answered every cut of the step at a clock edge with a dip at
* its bases, and at ss_fast_passives_cold the step control then locked into a
* 1.5 ns cycle for the whole of the first overload level.
.option method=trap

* vdd first, then vddd, vcm and iref within 1 us; rst_n low 3 us more
vvss vss 0 0
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 0.3u 0 1.3u {vddd})
vcm vcm_src 0 dc 2.0 pwl(0 0 0.6u 0 1.6u 2.0)
rcm vcm_src vcm 100
iref 0 iref dc 20u pwl(0 0 1u 0 2u 20u)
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
rfp fb_p pin_p 1k
rfn fb_n pin_n 1k

* overload drive: +/-0.5 V held for 1 us, then fast steps across the
* supply with the other input low
vovp ovp_src 0 pwl(0 2.0 11.6u 2.0 11.61u 2.5 12.6u 2.5 12.61u 2.8 12.9u 2.8 12.91u 1.5
+ 13.2u 1.5 13.21u {vdd} 13.5u {vdd} 13.51u 0 13.8u 0 13.81u 0.5 15.0u 0.5)
vovn ovn_src 0 pwl(0 2.0 11.6u 2.0 11.61u 1.5 12.6u 1.5 12.61u 0.5 13.8u 0.5 13.81u 2.8
+ 14.1u 2.8 14.11u 1.5 14.4u 1.5 14.41u {vdd} 14.7u {vdd} 14.71u 0 15.0u 0)
sovp ovp_src ovp ovl 0 loop_switch
sovn ovn_src ovn ovl 0 loop_switch
rovp ovp pin_p 1k
rovn ovn pin_n 1k

* input currents, positive into the pin. Placed last, these two lines keep
* the sparse solver's pivot order at tt; where they first stood, beside the
* feedback resistors, factorisation took twice as long and the run about a
* fifth more CPU.
vpinp pin_p inp 0
vpinn pin_n inn 0

.save v(clk) v(rst_n) v(done) v(inp) v(inn) v(outp) v(outn) v(vddd)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(xdut.cal) v(xdut.amp_rst) v(xdut.strobe) v(xdut.half_on_e1)
+ i(vpinp) i(vpinn)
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

* input currents at done + 1 us, averaged over one clock period. Values
* cross into the operating point below as variables, since it opens a plot
* of its own.
meas tran done_at when v(done)=$&high rise=1
let read_from = done_at + 0.95u
let read_to = done_at + 1.05u
meas tran done_p avg i(vpinp) from=$&read_from to=$&read_to
meas tran done_n avg i(vpinn) from=$&read_from to=$&read_to
let done_p_ua = 1e6 * done_p
let done_n_ua = 1e6 * done_n
set done_p_ua = "$&done_p_ua"
set done_n_ua = "$&done_n_ua"

* logic outputs held at that time, as the table of the held pass: each
* output's row is eight equal entries, one for every input state
let held_at = done_at + 1u
meas tran held_cal find v(xdut.cal) at=$&held_at
meas tran held_amp_rst find v(xdut.amp_rst) at=$&held_at
meas tran held_strobe find v(xdut.strobe) at=$&held_at
meas tran held_t5 find v(trim5) at=$&held_at
meas tran held_t4 find v(trim4) at=$&held_at
meas tran held_t3 find v(trim3) at=$&held_at
meas tran held_t2 find v(trim2) at=$&held_at
meas tran held_t1 find v(trim1) at=$&held_at
meas tran held_t0 find v(trim0) at=$&held_at
meas tran held_half find v(xdut.half_on_e1) at=$&held_at
meas tran held_done find v(done) at=$&held_at
let levels = vector(11)
let levels[0] = held_cal
let levels[1] = held_amp_rst
let levels[2] = held_strobe
let levels[3] = held_t5
let levels[4] = held_t4
let levels[5] = held_t3
let levels[6] = held_t2
let levels[7] = held_t1
let levels[8] = held_t0
let levels[9] = held_half
let levels[10] = held_done
set table = ""
let bit = 0
while bit < 11
  if levels[bit] > high
    set table = "{$table}11111111"
  else
    set table = "{$table}00000000"
  end
  let bit = bit + 1
end

* held state: the same part with the code found, as an operating point
alterparam held = 1
alterparam held_outputs = "$table"
reset
op
let settled_p_ua = 1e6 * i(vpinp)
let settled_n_ua = 1e6 * i(vpinn)
let done_p_ua = $done_p_ua
let done_n_ua = $done_n_ua
let pins = vector(2)
let pins[0] = abs(done_p_ua)
let pins[1] = abs(done_n_ua)
let input_current_done_ua = vecmax(pins)
let errors = vector(2)
let errors[0] = 100 * abs(done_p_ua - settled_p_ua) / abs(settled_p_ua)
let errors[1] = 100 * abs(done_n_ua - settled_n_ua) / abs(settled_n_ua)
let input_current_done_error_pct = vecmax(errors)
let held_offset_mv = 1000 * abs(v(inp) - v(inn))
echo "input_current_done_p_ua = $&done_p_ua"
echo "input_current_done_n_ua = $&done_n_ua"
echo "input_current_settled_p_ua = $&settled_p_ua"
echo "input_current_settled_n_ua = $&settled_n_ua"
echo "input_current_done_ua = $&input_current_done_ua"
echo "input_current_done_error_pct = $&input_current_done_error_pct"
echo "held_offset_mv = $&held_offset_mv"
.endc
.end
