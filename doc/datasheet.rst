laktrim
=======

laktrim is a fully differential telescopic-cascode OTA hard macro on IHP
SG13G2 that nulls its own input offset at power-up. The input pair is 32
npn13G2 units a side under sg13_hv NMOS cascodes, loaded by an sg13_hv PMOS
cascode, with a resistive-sense common-mode feedback loop that holds the
outputs at vcm. The tail of the pair is a six-bit array of emitter-degenerated
npn13G2 current sources and a half-step source. Their weights are set by
rsil unit ratios, and each source is steered to one emitter or the other.
At power-up a successive-approximation search finds the code that nulls the
offset, deciding through an sg13_hv StrongARM latch, and then holds it.
The macro is the residue and integrator amplifier of an on-die telemetry
ADC.

Block diagram
-------------

::

                         vdd
              +-----------+-----------+
           MPL1   PMOS cascode load  MPL2  <---- cmfb (senses outp, outn,
           MPC1                      MPC2         drives MPL1, MPL2)
  outn <------+                       +------> outp
           MNC1   NMOS cascodes      MNC2
     c1 ------+                       +------ c2
  inp -RB- Q1 x32                 Q2 x32 -RB- inn
     e1 ------+--- R_D/2 --ce-- R_D/2 +------ e2
              |                       |
      +-------+-----------------------+-------+
      | trim_array: bits 0 to 5 and the half  |  master, Widlar cell and
      | step, each steered to e1 or e2        |  switch rail
      +---------------------------------------+

  input_switch: shorts inp and inn to vcm while cal is high
  neutralise: 14 fF from each output to its own side's input, 60 fF from
              each input to the opposite pair collector
  base_cancel: a replica unit's base current, x40, split to inp and inn
  outp, outn -> strongarm -> level_down -> laktrim_cal (vddd)
  laktrim_cal -> level_up -> cal, amp_rst, strobe, code, half step

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - inp, inn
     - input
     - vcm +/- 0.1 V in operation, vss to vdd without harm
     - amplifier inputs, about 0.1 to 0.25 uA of bias current each
   * - outp, outn
     - output
     - vcm +/- 0.2 V each (0.4 V differential) where the gain holds 66 dB
       at every corner, wider at 27 C (see Switched-capacitor use)
     - amplifier outputs, 2 pF load each
   * - vcm
     - input
     - 2.0 V
     - common mode of the outputs, and the level of the shorted inputs
       during reset and calibration
   * - iref
     - input
     - 20 uA into the pin
     - bias reference, constant over temperature
   * - clk
     - input
     - vddd
     - 10 MHz calibration clock
   * - rst_n
     - input
     - vddd
     - low resets and holds the macro with cal and amp_rst high (inputs
       held at vcm, outputs shorted), the rising edge starts calibration
   * - done
     - output
     - vddd
     - high once the code is found and held
   * - trim0 to trim5
     - output
     - vddd
     - the code found, for readback

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - analog supply vdd
     - 3.0 to 3.6 V
   * - logic supply vddd
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 100 C
   * - input common mode in operation
     - vcm - 0.1 V to vcm + 0.1 V
   * - load
     - 2 pF on each output

vdd must rise first or together with the other supplies. vddd, vcm and
iref follow within 1 us in any order, and rst_n must stay low for at least
3 us after the last of them is up. vcm and the inputs never exceed
vdd + 0.3 V, because they would forward-bias the wells of the input
switches' PMOS into vdd.

While done is low, both inputs must be undriven, with the loop around the
macro open and any signal source disconnected. The input switches only shunt
the inputs to vcm, so a driven input would be trimmed in as offset, and a
closed loop would hold the outputs at vcm.

The inputs may go anywhere from vss to vdd in overload. Each input has a
225 ohm rppd resistor in series, with a diode clamp between the two bases
and a clamp from each emitter to its own base behind it, so a full-range
overload draws up to about 6 mA into one pin and out of the other at
3.6 V (6.08 mA in the overload bench at fast_hot, commit 1284a98). No HBT
exceeds 1.0 V collector to emitter in such an overload (row overload_vce).

Note that the gates of the hv devices see up to 3.6 V at the top of the
supply range, above the 3.3 V gate rating of the process.

Calibration
-----------

While rst_n is low the logic holds cal and amp_rst high: the input
switches hold the undriven inputs at vcm and the output reset shorts the
outputs, so the pair and the trim array sit at their operating point before
the search. The code is at mid-scale and the half-step source on its
calibration side. The rising edge of rst_n is taken through a two-stage
synchroniser, and the third clock edge starts the first amp_rst cycle. Each bit,
from the MSB down, then takes eight cycles: one with amp_rst high, which
shorts the outputs and applies the trial code, six in which the open-loop
OTA integrates the residual, and one strobe of the StrongARM. The decision
keeps or clears the bit. The edge that ends the bit-0 strobe holds the
code, moves the half-step source to its other side, lowers cal and raises
done, on edge 2 + 6 x 8 + 1 = 51 after the rise of rst_n. The search leaves
a residual between zero and one step, and the half step centres it. A clock
that keeps running after done changes nothing.

::

   edge       0   1   2   3   4   5 ...  10  11  12 ...  50  51
   clk      _/~\_/~\_/~\_/~\_/~\_/~\ ... /~\_/~\_/~\ ... /~\_/~\_
   rst_n    _/~~~~~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~~ ... ~~~~~~~~
   cal      ~~~~~~~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~~ ... ~~~~\___
   amp_rst  ~~~~~~~~~~~~~~~\________ ... ____/~~~\__ ... ________
   strobe   ________________________ ... /~~~\______ ... /~~~\___
   done     ________________________ ... ___________ ... ____/~~
            |sync  |  bit 5: reset, 6 x integrate, strobe | ... bit 0 |

Switched-capacitor use
----------------------

The macro is meant for a switched-capacitor stage clocked at 10 MHz, with
the summing nodes on its inputs and their common mode restored through the
sampling capacitors each phase. The figures below are from the benches
range, gain2, integrator, trim, system and rejection in one whole
``signoff run signoff/laktrim.toml`` at commit 6b1e900 (CI from a clean
clone) on the extracted drawn blocks, unless a figure names another run;
the rows that gate them are in the results table of Electrical
characteristics. "3.0 V, 100 C"
marks the slow or fast corner run at 3.0 V and 100 C, there over six
mismatch samples where a row has them. Every gain is the slope of the DC
transfer: with the HBT's self-heating, whose thermal time constant of
about 5 ns is shorter than a phase, ngspice's .ac reads 0.3 to 1.1 dB
higher, so the DC gain of the table is the lower of the .ac gain and the
slope at the quiescent point.

Output range. The incremental differential gain is read from DC operating
points 5 mV of differential output apart, in a unit-gain DC loop with a
floating differential source, with the inputs' common mode held at
vcm - 0.1 V, vcm and vcm + 0.1 V, as a sampling phase sets the summing
nodes. The gain holds 66 dB over +/-0.4 V of differential output at every
condition. Hot and at 3.0 V the low output meets the pair's collectors
first, and the inputs 0.1 V above vcm limit; the worst of the three
common modes is:

.. list-table::
   :header-rows: 1

   * - condition
     - tt
     - slow_cold
     - fast_hot
     - ss_fast_passives_cold
     - slow, 3.0 V, 100 C
     - fast, 3.0 V, 100 C
   * - gain over +/-0.4 V, worst (dB)
     - 77.3
     - 80.1
     - 69.1
     - 76.2
     - 70.6
     - 67.4
   * - gain at +/-0.5 V, worst (dB)
     - 75.1
     - 77.8
     - 64.5
     - 75.1
     - 65.5
     - 62.5
   * - differential output at 66 dB (V)
     - 0.8 or more
     - 0.8 or more
     - 0.47
     - 0.8 or more
     - 0.49
     - 0.43

The sweep ends at +/-0.8 V. With slow transistors and fast passives and
HBTs at 3.0 V and 100 C, a crossing outside the rows, the gain over
+/-0.4 V is 66.7 dB and 66 dB holds to +/-0.42 V (``signoff sim
signoff/laktrim.toml range --corner ss_fast_passives_cold --at vdd=3.0
--at temp=100 --samples 0`` at commit 83787d5). With the summing nodes at
vcm the gain over +/-0.4 V is 71.2 dB or more at fast process, 3.0 V and
100 C over the six samples, and 74.3 dB or more at slow (``signoff sim
signoff/laktrim.toml range --corner slow_cold,fast_hot --at vdd=3.0 --at
temp=100 --samples 6`` at commit 36866e5), so a stage whose summing nodes
sit at or below vcm has the wider range.

Outputs' common mode. Over the six mismatch samples at each of slow and
fast process, 3.0 V and 100 C, the outputs' common mode at zero output lies
within 4.1 mV of vcm (sigma 1.5 mV), and the nominal circuit within 1.3 mV
at every condition.

Gain-2 stage. The stage has Cs = 2 pF and Cf = 1 pF a side of equal MIM
units, the 2 pF load, bottom-plate sampling through kit transmission gates
and a 45 ns amplification phase, with the summing nodes held at vcm or
vcm + 0.1 V while sampling. For a 0.5 V differential output step the gain
at the end of the amplification phase is within 0.92 % of 2 at every
condition (0.61 % high at tt, 0.62 % low at slow, 3.0 V, 100 C, 0.91 %
high at ss_fast_passives_cold), and the output is within 0.1 % of its end
value 15 to 26 ns after the phase begins. The error is the pair's base
current: each output's charge passes 1/beta of itself through the other
side's summing node, and the neutralising capacitors return it at a beta
near 400, so the residue follows the spread of the HBT's beta over process
and temperature.

Integrator. A fully differential integrator with Cs = 2 pF and Cf = 4 pF
a side of unit MIM capacitors, the 2 pF load and the gain-2 stage's
phases holds the code found by its own search and integrates zero input
for eight periods. Its input-referred error, the output's change per
period times Cf / Cs, is 0.013 to 0.021 mV at every corner on the nominal
circuit, and 0.28 mV at worst over the six mismatch samples at each of
slow and fast process, 3.0 V and 100 C. Three terms make it: the trimmed
offset's residue (up to half a trim step), the difference of the two
input currents over the period, dIb x T / Cs (50 uV per nA at 100 ns and
2 pF), and the mismatch of the channel charge that Cs's top-plate
switches leave on the summing nodes each period. The input offset current
after the search has a sigma of 2.1 nA at slow process, 3.0 V and 100 C
(24 draws) and 0.5 to 1.4 nA at the corners (8 draws each; trim bench at
commit d7a6dc9, design notes 'Loads split between vcmfb and a quiet
line'). The bench's
top-plate switches are an 8 um hv PMOS alone, a tenth of the gain-2
stage's gate; with the gain-2 stage's transmission gates there the same
draws gave up to 1.8 mV, so a user's integrator needs top-plate switches
as small as its settling allows.

Input bias current. Each input draws 0.11 uA at tt and 0.26 uA at slow,
3.0 V, 100 C (0.05 to 0.14 uA at the other corners), about 38 % of the
pair's base current, which the cancellation block returns. The two pins
differ by the PMOS loads' current mismatch over beta (the integrator's
input offset current above), which the cancellation, a common-mode
current, leaves as it was. In a switched-capacitor stage the summing nodes
have no DC path, so each phase the bias current shifts their common mode
by about Ib x T / Cs: 5 mV at tt and 13 mV at slow, 3.0 V, 100 C over a
100 ns period on 2 pF. The stage restores it through Cs each phase. After
power-up the cancellation settles to 1 % within 2.4 to 3.4 us of the start
of the supply ramp at every corner and crossing (one-off decks of the core
held in its calibrated state from power-up, commit 8097f8d), and until
then the bias current is up to the pair's full base current. One
microsecond after done each input draws its settled current to within
0.01 % at every corner: the whole-circuit run reads the pins' currents
then and again at the held state's operating point of the same part.

Rejection. Referred to the input and over eight mismatch samples at each
condition, the supply rejection at 1 kHz is 103.7 dB or more (103.76 dB at
fast, 3.0 V, 100 C) and the common-mode rejection 103.9 dB or more; at 1
MHz both are 88.3 dB or more. A nominal, symmetric circuit has no such
path, so the figures come from mismatch.

Electrical characteristics
--------------------------

The table below is generated by scripts/results_table.tcl from a whole
sign-off run. Each figure is the worst value at that corner. tt is typical
process at 3.3 V and 27 C; slow_cold is slow process at 3.0 V and 0 C;
fast_hot is fast process at 3.6 V and 100 C; ss_fast_passives_cold is slow
transistors with fast resistors, capacitors and HBTs at 3.0 V and 0 C. Rows
with mismatch samples give the worst sample. The source column says where a
figure comes from: "extracted" is the transistor-level macro with the drawn
input pair and trim array extracted (capacitance only) and every other block
as its schematic with estimated wire loads, "model and extracted" compares
the real-number model with that netlist, "RTL" is the logic in Icarus, and
"routed logic" is the logic after the OpenROAD flow. The trim rows
(trim_span, trim_step_mean, trim_step_max) are read at 27 C, and the
degeneration row at 0 and 100 C, each with that corner's process, supply and
passives; the trim step and span scale with absolute temperature. The
mirror_margin row is read at 3.0 V and 100 C on each corner's process.

.. results begin

.. list-table:: Results of commit f7ca5e1, CI from a clean clone
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow_cold
     - fast_hot
     - ss_fast_passives_cold
     - source
     - status
   * - dc_gain
     - at least 66 dB
     - 79.93
     - 81.66
     - 75.37
     - 77.21
     - extracted
     - met
   * - unity_gain_bandwidth
     - at least 40 MHz
     - 300.6
     - 283.5
     - 287.1
     - 378.6
     - extracted
     - met
   * - phase_margin
     - at least 55 deg
     - 64.34
     - 63.43
     - 66.53
     - 62.03
     - extracted
     - met
   * - cmfb_phase_margin
     - at least 45 deg
     - 67.21
     - 68.17
     - 65.18
     - 66.37
     - extracted
     - met
   * - offset_calibrated
     - at most 0.5 mV
     - 0.123
     - 0.108
     - 0.154
     - 
     - extracted
     - met
   * - drift_to_cold
     - at most 4 uV/C
     - 0.558
     - 0.576
     - 0.528
     - 
     - extracted
     - met
   * - drift_to_hot
     - at most 4 uV/C
     - 0.57
     - 0.587
     - 0.543
     - 
     - extracted
     - met
   * - calibration_cycles
     - at most 64 cycles
     - 51
     - 51
     - 51
     - 51
     - extracted
     - met
   * - power
     - at most 6.6 mW
     - 3.31
     - 
     - 
     - 
     - extracted
     - met
   * - input_noise
     - at most 8 nV/rtHz
     - 3.39
     - 3.34
     - 3.73
     - 3
     - extracted
     - printed (stretch)
   * - offset_sigma_untrimmed
     - at most 2 mV
     - 0.569
     - 
     - 
     - 
     - extracted
     - printed (stretch)
   * - hbt_vce
     - at most 1.2 V
     - 0.843
     - 0.87
     - 0.778
     - 0.855
     - extracted
     - met
   * - whole_circuit_typical
     - at most 0.5 mV
     - 0.155
     - 
     - 
     - 
     - extracted
     - met
   * - whole_circuit_corners
     - at most 0.5 mV
     - 0.0154
     - 0.0139
     - 0.0207
     - 0.0183
     - extracted
     - met
   * - startup
     - at most 3 us
     - 1.65
     - 1.72
     - 1.47
     - 1.39
     - extracted
     - met
   * - model_ugb_agreement
     - at most 10 %
     - 0.493
     - 1.07
     - 0.191
     - 0.227
     - model and extracted
     - met
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL
     - met
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL
     - met
   * - flow_setup_slack
     - at least 0 ns
     - 79.19
     - 
     - 
     - 
     - routed logic
     - met
   * - flow_hold_slack
     - at least 0 ns
     - 0.123
     - 
     - 
     - 
     - routed logic
     - met
   * - flow_route_violations
     - at most 0
     - 0
     - 
     - 
     - 
     - routed logic
     - met
   * - degeneration
     - at least 0.5 V
     - 0.589
     - 0.604
     - 0.571
     - 
     - extracted
     - met
   * - drift_plus_cold
     - at most 4 uV/C
     - 0.418
     - 0.352
     - 0.617
     - 
     - extracted
     - met
   * - drift_plus_hot
     - at most 4 uV/C
     - 0.533
     - 0.517
     - 0.706
     - 
     - extracted
     - met
   * - drift_minus_cold
     - at most 4 uV/C
     - 0.929
     - 0.863
     - 1.13
     - 
     - extracted
     - met
   * - drift_minus_hot
     - at most 4 uV/C
     - 1.05
     - 1.03
     - 1.22
     - 
     - extracted
     - met
   * - startup_low_supply_hot
     - at most 3 us
     - 
     - 1.59
     - 1.37
     - 
     - extracted
     - met
   * - degeneration_crossing
     - at least 0.55 V
     - 
     - 
     - 
     - 0.566
     - extracted
     - met
   * - mirror_margin
     - at least 0.3 V
     - 0.48
     - 0.395
     - 0.564
     - 
     - extracted
     - met
   * - trim_span
     - at least 8 mV
     - 8.3
     - 8.39
     - 8.19
     - 
     - extracted
     - met
   * - trim_step_mean
     - 0.25 to 0.28 mV
     - 0.269
     - 0.272
     - 0.266
     - 
     - extracted
     - met
   * - trim_step_max
     - at most 0.32 mV
     - 0.302
     - 0.307
     - 0.302
     - 
     - extracted
     - met
   * - overload_vce
     - at most 1.0 V
     - 0.89
     - 0.904
     - 0.861
     - 
     - extracted
     - met
   * - vbe_reverse
     - at most 1.0 V
     - 0.881
     - 0.904
     - 0.82
     - 
     - extracted
     - met
   * - output_range_gain
     - at least 66 dB
     - 77.28
     - 80.12
     - 69.05
     - 76.18
     - extracted
     - met
   * - output_range_gain_low_supply_hot
     - at least 66 dB
     - 
     - 70.60
     - 67.37
     - 
     - extracted
     - met
   * - gain2_error
     - at most 1 %
     - 0.608
     - 0.38
     - 0.557
     - 0.914
     - extracted
     - met
   * - gain2_error_low_supply_hot
     - at most 1 %
     - 
     - 0.624
     - 0.621
     - 
     - extracted
     - met
   * - gain2_settling
     - at most 40 ns
     - 19.95
     - 20.54
     - 20.05
     - 15.31
     - extracted
     - met
   * - gain2_settling_low_supply_hot
     - at most 40 ns
     - 
     - 25.81
     - 18.86
     - 
     - extracted
     - met
   * - integrator_error
     - at most 0.5 mV
     - 0.0146
     - 0.0126
     - 0.0205
     - 0.0174
     - extracted
     - met
   * - integrator_error_low_supply_hot
     - at most 0.5 mV
     - 
     - 0.284
     - 0.282
     - 
     - extracted
     - met
   * - input_bias_current
     - at most 0.5 uA
     - 0.108
     - 0.14
     - 0.0982
     - 0.0534
     - extracted
     - met
   * - input_bias_current_low_supply_hot
     - at most 0.5 uA
     - 
     - 0.255
     - 0.0989
     - 
     - extracted
     - met
   * - input_current_at_done
     - at most 0.5 uA
     - 0.108
     - 0.14
     - 0.0982
     - 0.0534
     - extracted
     - met
   * - input_current_settled_at_done
     - at most 20 %
     - 4.48e-03
     - 8.36e-03
     - 9.46e-04
     - 3.94e-03
     - extracted
     - met
   * - psrr
     - at least 60 dB
     - 109.0
     - 109.3
     - 104.3
     - 106.1
     - extracted
     - met
   * - psrr_low_supply_hot
     - at least 60 dB
     - 
     - 104.7
     - 103.8
     - 
     - extracted
     - met
   * - cmrr
     - at least 60 dB
     - 106.9
     - 106.0
     - 109.8
     - 106.7
     - extracted
     - met
   * - cmrr_low_supply_hot
     - at least 60 dB
     - 
     - 103.9
     - 107.6
     - 
     - extracted
     - met

.. results end

The input noise is an estimate from .noise of the amplifier in its held
state. ngspice has no periodic noise analysis, and its devices are silent
in a transient, so the noise of the clocked circuit is not simulated.

Real-number model
-----------------

laktrim_rnm (model/laktrim_rnm.sv) is a SystemVerilog model with the
macro's ports, the analog pins as real, for chip simulations in Icarus. It
contains laktrim_cal, which drives it exactly as it drives the transistors.
The differential output follows the pair's transconductance into the
output node's resistance and capacitance, with a second pole at the cascode
node, and is clipped at the output swing and slew limited by the tail
current. The trim correction is the sum of the measured weights of the
code's bits and the half step, so the overlap at every carry is kept. The
common mode settles to vcm through its own pole. At each strobe the latch
decides the sign of the output with its input-referred offset and a noise
draw, whose sigma is an estimate from .noise, because devices are silent in
a transient.

The model bench takes every parameter from block simulations at its own
corner and then runs the transistors' ac deck at the same corner. The model
never reads the figures that it is compared on.

.. model begin

.. list-table:: Model against transistors, commit f7ca5e1, CI from a clean clone
   :header-rows: 1

   * - corner
     - model_ugb_mhz
     - transistor_ugb_mhz
     - ugb_error_pct
     - model_dc_gain_db
     - transistor_dc_gain_db
     - model_pm_deg
     - transistor_pm_deg
   * - tt
     - 302.1
     - 300.6
     - 0.4931
     - 80.34
     - 79.93
     - 72.72
     - 64.34
   * - slow_cold
     - 286.5
     - 283.5
     - 1.071
     - 82.09
     - 81.66
     - 72.81
     - 63.43
   * - fast_hot
     - 286.5
     - 287.1
     - 0.1907
     - 75.67
     - 75.37
     - 73.23
     - 66.53
   * - ss_fast_passives_cold
     - 379.5
     - 378.6
     - 0.2269
     - 77.66
     - 77.21
     - 70.74
     - 62.02

.. model end

The model's phase margin reads about 10 degrees high, because it carries
only the cascode node's pole. The phase margin and DC gain are printed and
not gated.

``make model_records`` calibrates 2000 drawn offsets across the span at the
parameters of each corner and compares the model's transfer at every code
with the transistors' transfer bench. Its results are in doc/records.

Curves
------

.. image:: open_loop.png

Open-loop differential gain and phase with 2 pF on each output.

.. image:: transfer.png

Closed-loop input offset at every trim code, at 27 C.

.. image:: offset.png

Offset of every mismatch sample of the trim bench before and after the
search.

.. image:: drift.png

Change of the calibrated offset of every mismatch sample of the drift
bench from 27 C, with the code found at 27 C and held.

.. image:: startup.png

Start-up of the output common mode from the supply ramp, with the logic in
reset: the inputs held at vcm and the outputs shorted.

.. image:: range.png

Incremental differential gain over the output range, read from the slope of
the DC transfer with the inputs' common mode 0.1 V above vcm; at 3.0 V and
100 C the first mismatch sample of each row.

.. image:: gain2.png

Differential output of the gain-2 stage through its amplification phase
for a 0.5 V step, summing nodes at vcm.

Layout
------

.. image:: input_pair.png

The input pair, 80.80 x 74.66 um (scripts/layout_png.tcl on the layout of
commit 59705cb). Its 64 units sit in an 8 x 8 common centroid inside a
ring of dummies, each with collector, base and emitter shorted on the tail
node ce, with R_D on the axis of symmetry and the trim taps on R_D's own
terminals.

.. image:: trim_array.png

The trim array, 127.30 x 344.99 um (scripts/layout_png.tcl on the layout of
commit 59705cb, whose dummy HBTs are shorted on the bias nets vb and vbw).
Its rsil units lie in one field of equal strips, each bit's units spread
symmetrically about the centre of the field.
