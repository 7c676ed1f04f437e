laktrim model blocks: pair gm, output node, cascode node and trim weights
* the pair, trim array, bias, load, CMFB, latch and switches as the core
* wires them, with the outputs held at vcm by sources

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 2.0
iref 0 iref 20u

* blocks
xbias vdd 0 iref ce vgnc vbpc vsw nct vb vbw wc ibc bias
xpair c1 c2 inp inn e1 e2 ce 0 input_pair
xtrim e1 e2 vb vsw vbw wc 0 t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b h hb trim_array
xload vdd 0 outp outn c1 c2 vgnc vbpc vcmfb iref vbpl cascode_load
xcmfb vdd 0 outp outn vcm vcmfb vbpc nct vbpl cmfb
xneut outp outn inp inn c1 c2 neutralise
xbc vdd 0 ibc inp inn base_cancel
xinsw vdd 0 inp inn vcm sw swb input_switch
xreset vdd 0 outp outn rst rstb output_reset
xlatch vdd 0 0 outp outn sap san strongarm

* estimated wires of the core's top level
cw_e1 e1 0 30f
cw_e2 e2 0 30f
cw_c1 c1 0 40f
cw_c2 c2 0 40f
cw_vb vb 0 30f
cw_vbw vbw 0 20f
cw_wc wc 0 20f

* code and half step on the switch rail, mid-scale with the half step on e1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vddd}
vbh bh 0 {vddd}
xup_t0 b0 vddd vsw 0 t0 t0b level_up
xup_t1 b1 vddd vsw 0 t1 t1b level_up
xup_t2 b2 vddd vsw 0 t2 t2b level_up
xup_t3 b3 vddd vsw 0 t3 t3b level_up
xup_t4 b4 vddd vsw 0 t4 t4b level_up
xup_t5 b5 vddd vsw 0 t5 t5b level_up
xup_half bh vddd vsw 0 h hb level_up

* switches open
vsw sw 0 0
vswb swb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* inputs about vcm; outputs held at vcm, each with the 2 pF load
vicm icm 0 2.0
vinp inp icm dc 0 ac 0
vinn icm inn dc 0 ac 0
voutp outp 0 dc 2.0 ac 0
voutn outn 0 dc 2.0 ac 0
cloadp outp 0 2p
cloadn outn 0 2p
iinjp 0 c1 dc 0 ac 0
iinjn 0 c2 dc 0 ac 0

.control
op
let level = v(vdd)
set supply = "$&level"
let level = v(vddd)
set logic_high = "$&level"

* transconductance from the inputs to the held outputs
alter vinp acmag = 0.5
alter vinn acmag = 0.5
ac dec 20 1e3 1e10
let idiff = i(voutp) - i(voutn)
let gm = real(idiff[0])
set gm = "$&gm"
alter vinp acmag = 0
alter vinn acmag = 0

* output node admittance, per side, driven differentially
alter voutp acmag = 0.5
alter voutn acmag = 0.5
alter @voutn[acphase] = 180
ac dec 20 1e3 1e10
let yout = -(i(voutp) - i(voutn))
let rout = 1 / real(yout[0])
let susceptance = imag(yout)
meas ac c_10mhz find susceptance at=10e6
let c_out = c_10mhz / (2 * pi * 10e6)
set rout = "$&rout"
set c_out = "$&c_out"
alter voutp acmag = 0
alter voutn acmag = 0

* cascode node: current into c1 and out of c2, delivered to the held outputs
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1e3 1e11
let transfer = (i(voutp) - i(voutn)) / (i(voutp)[0] - i(voutn)[0])
let lag = -180 / pi * cph(transfer)
meas ac p2_hz when lag = 45
set p2_hz = "$&p2_hz"
alter iinjp acmag = 0
alter iinjn acmag = 0

* largest differential current, all the tail on one side
alter vinp dc = 0.15
alter vinn dc = 0.15
op
let ihigh = i(voutp) - i(voutn)
set ihigh = "$&ihigh"
alter vinp dc = -0.15
alter vinn dc = -0.15
op
let ilow = i(voutp) - i(voutn)
let i_tail = ($ihigh - ilow) / 2
set i_tail = "$&i_tail"

* reset switch across the outputs, 50 mV apart
alter vinp dc = 0
alter vinn dc = 0
alter voutp dc = 2.025
alter voutn dc = 1.975
op
let ioff = i(voutp)
set ioff = "$&ioff"
alter vrst dc = $supply
alter vrstb dc = 0
op
let reset_ohm = 0.05 / abs(i(voutp) - $ioff)
set reset_ohm = "$&reset_ohm"
alter vrst dc = 0
alter vrstb dc = $supply
alter voutp dc = 2.0
alter voutn dc = 2.0

* input that nulls the output current: at code 0 with the half step off
* e1, then each bit alone, then the half step alone. A transient rather than
* operating points, because an op after a level shifter flips falls back to
* gmin stepping. Each state has two windows whose inputs bracket its null by
* the design step of 0.265 mV, and the null is the secant through them.
setplot const
let weights = vector(8)
let weights[0] = 0
let weights[1] = 1
let weights[2] = 2
let weights[3] = 4
let weights[4] = 8
let weights[5] = 16
let weights[6] = 32
let weights[7] = 0.5
let window = 60n
let lsb = 0.265m
let bracket = 1m
let high = $logic_high

let stimulus = vector(64)
let state = 0
while state < 8
  let centre = lsb * (31.75 - weights[state])
  let start = 2 * state * window
  let stimulus[8 * state] = start + 1n
  let stimulus[8 * state + 1] = (centre - bracket) / 2
  let stimulus[8 * state + 2] = start + window
  let stimulus[8 * state + 3] = (centre - bracket) / 2
  let stimulus[8 * state + 4] = start + window + 1n
  let stimulus[8 * state + 5] = (centre + bracket) / 2
  let stimulus[8 * state + 6] = start + 2 * window
  let stimulus[8 * state + 7] = (centre + bracket) / 2
  let state = state + 1
end
let stimulus[0] = 0
alter @vinp[pwl] = stimulus
alter @vinn[pwl] = stimulus

let index = 1
while index < 8
  let level = vector(8)
  let start = 2 * index * window
  let level[0] = start - 1n
  let level[1] = 0
  let level[2] = start
  let level[3] = high
  let level[4] = start + 2 * window - 1n
  let level[5] = high
  let level[6] = start + 2 * window
  let level[7] = 0
  if index = 1
    alter @vb0[pwl] = level
  end
  if index = 2
    alter @vb1[pwl] = level
  end
  if index = 3
    alter @vb2[pwl] = level
  end
  if index = 4
    alter @vb3[pwl] = level
  end
  if index = 5
    alter @vb4[pwl] = level
  end
  if index = 6
    alter @vb5[pwl] = level
  end
  if index = 7
    alter @vbh[pwl] = level
  end
  let index = index + 1
end

let stop_time = 16 * window
tran 0.5n $&stop_time
let idiff = i(voutp) - i(voutn)
let vid = v(inp) - v(inn)
let null = vector(8)
let state = 0
while state < 8
  let start = 2 * state * window
  meas tran ilow avg idiff from=$&start+window-10n to=$&start+window
  meas tran ihigh avg idiff from=$&start+2*window-10n to=$&start+2*window
  meas tran vlow avg vid from=$&start+window-10n to=$&start+window
  meas tran vhigh avg vid from=$&start+2*window-10n to=$&start+2*window
  let null[state] = vlow - ilow * (vhigh - vlow) / (ihigh - ilow)
  let state = state + 1
end

let bit_step0 = null[0] - null[1]
let bit_step1 = null[0] - null[2]
let bit_step2 = null[0] - null[3]
let bit_step3 = null[0] - null[4]
let bit_step4 = null[0] - null[5]
let bit_step5 = null[0] - null[6]
let half_step = null[0] - null[7]
let centre = (bit_step0 + bit_step1 + bit_step2 + bit_step3 + bit_step4 + bit_step5 + half_step) / 2
let vos_untrimmed = centre - null[0]

echo "param gm $gm"
echo "param rout $rout"
echo "param c_out $c_out"
echo "param p2_hz $p2_hz"
echo "param i_tail $i_tail"
echo "param reset_ohm $reset_ohm"
echo "param vos_untrimmed $&vos_untrimmed"
echo "param bit_step0 $&bit_step0"
echo "param bit_step1 $&bit_step1"
echo "param bit_step2 $&bit_step2"
echo "param bit_step3 $&bit_step3"
echo "param bit_step4 $&bit_step4"
echo "param bit_step5 $&bit_step5"
echo "param half_step $&half_step"
.endc
.end
