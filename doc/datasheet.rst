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
     - amplifier inputs
   * - outp, outn
     - output
     - 1.85 V to vdd - 0.55 V
     - amplifier outputs, 2 pF load each
   * - vcm
     - input
     - 2.0 V
     - common mode of the outputs, and the level of the shorted inputs
       during calibration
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
     - low resets and holds the macro, the rising edge starts calibration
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
450 ohm rppd resistor in series, with a diode clamp between the two bases
and a clamp from each emitter to its own base behind it, so a full-range
overload draws up to about 3.4 mA into one pin and out of the other at
3.6 V. No HBT exceeds 1.0 V collector to emitter in such an overload.

Note that the gates of the hv devices see up to 3.6 V at the top of the
supply range, above the 3.3 V gate rating of the process.

Calibration
-----------

The rising edge of rst_n is taken through a two-stage synchroniser. On the
third clock edge the logic asserts cal, which closes the input switches,
and amp_rst. The half-step source sits on its calibration side. Each bit,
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
   cal      ___________/~~~~~~~~~~~~ ... ~~~~~~~~~~~ ... ~~~~\___
   amp_rst  ___________/~~~\________ ... ____/~~~\__ ... ________
   strobe   ________________________ ... /~~~\______ ... /~~~\___
   done     ________________________ ... ___________ ... ____/~~
            |sync  |  bit 5: reset, 6 x integrate, strobe | ... bit 0 |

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
"routed logic" is the logic after the OpenROAD flow.

.. results begin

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

Start-up of the output common mode from the supply ramp.

Layout
------

.. image:: input_pair.png

The input pair, 80.80 x 74.66 um. Its 64 units sit in an 8 x 8 common
centroid inside a ring of shorted dummies, with R_D on the axis of symmetry
and the trim taps on R_D's own terminals.

.. image:: trim_array.png

The trim array, 127.30 x 344.99 um. Its rsil units lie in one field of
equal strips, each bit's units spread symmetrically about the centre of the
field.
