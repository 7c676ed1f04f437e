Design notes
============

Each note records a failure met while the first cut was built, with its cause
and the fix. Runs are named by the command and the commit they ran at.

Trim bit 1 shorted to the pair emitter
--------------------------------------

The first sizing netlist named the bit emitters ``e0`` to ``e5``, so bit 1's
emitter became the pair's emitter node ``e1`` and bit 2's became ``e2``. Code
2 then gave the same offset as code 0, and the tail read 447 uA instead of
about 400 uA. The common-mode feedback tail ratio had already been set from
that wrong tail. The bit nodes are now ``bc0`` to ``bc5`` and ``be0`` to
``be5``, and the tail ratio was set again (MPCT, 4.07 times the Widlar
output) until the output common mode sat within 1 mV of vcm in the start-up
bench at tt and slow_cold.

Output common mode 40 to 60 mV below vcm
----------------------------------------

With a plain diode load on the error pair, the loop cannot remove a ratio
error between that diode and the PMOS loads: the load current is fixed by the
pair, so the error pair must sit unbalanced, and the imbalance divided by its
gm appears at the output. Two errors added up. The diode saw 0.9 V across it
while the load saw 0.3 V, and the error pair tail came from iref while the
OTA tail follows the Widlar cell over temperature. The replica is now one
finger of MPL under one finger of MPC, so it sees the load's drain voltage,
and the error pair tail is mirrored from the Widlar output. The error pair is
40 um wide for gm.

Pair VCE of 0.2 V instead of 0.35 V
-----------------------------------

The sink under the ce follower was twice the intended width, so the follower
carried three times the current of its replica and the level shift came out
0.15 V short. MNLS is now 10 um for 20 uA.

Operating point lost at slow_cold and fast_hot
----------------------------------------------

The ac bench at slow_cold and the cmfb bench at fast_hot stopped in the
operating point, after gmin and source stepping, with ngspice reporting NaN
in the HBT self-heating temperature limiter (Widlar diode QW1). The sign-off
options now carry ``rshunt=1e12``, a 1 Tohm path to ground at every node
(2 pA at 2 V), and ``noopiter``, which starts from gmin stepping. Both benches
then converge at every corner.

Start-up transient stalled at fast_hot
--------------------------------------

The start-up bench stopped at 1.32 us with a time step of 6e-21 s in QW1,
while iref was still ramping and the Widlar diode carried almost nothing. A
2 ns maximum step in the start-up deck carries it through.

Power read 3.7 mW instead of 2.6 mW
-----------------------------------

The StrongARM's output latch started at its metastable operating point, with
both outputs near 1.34 V, so the NAND latch and both level_down inputs drew
shoot-through current. After a real search the latch holds a decision, so the
power bench fires one strobe at 0.5 us before it measures.

StrongARM offset of 4.5 to 10 mV
--------------------------------

With the NAND latch on xa and xb directly, the load on each node depended on
the stored state, which gave more than 1 mV of hysteresis and an offset sigma
of 4.5 to 10 mV. Two inverters now sit between each latch node and the NAND
latch, and the weak 1 um tail lengthens the integration, which brought the
sigma to 1.7 mV (block bench, seeds 1 to 20).

Whole-circuit transient stalled at the first amp_rst
----------------------------------------------------

The system bench stopped at 5.30 and 5.40 us, 2 ns after the clock edges that
raise cal and amp_rst and that drop amp_rst, with time steps near 2.5e-21 s.
The logic's dac_bridge outputs had 100 ps edges into the stdcell buffers. At
300 ps the run completes. A looser reltol of 1e-3 also completed and gave the
same offset, but the tolerance was kept.

Drift read zero at the corners
------------------------------

The first drift bench set the 27 C search temperature with ``option temp``.
Every ``reset`` in the search restored the corner's own ``.temp``, so the
search and the 27 C point ran at 0 C (slow_cold) or 100 C (fast_hot), and one
of the two slopes came out as exactly zero. A ``.temp 27`` line in the deck,
after the corner's, now holds through every reset.

Degeneration below 0.5 V at 0 C
-------------------------------

The first degen bench (``signoff sim signoff/laktrim.toml degen``, 12
samples) found the smallest source at 0.467 V at fast_hot and 0 C, 10 of 12
samples under 0.5 V, and at 0.493 V at slow_cold and 0 C. The degeneration
voltage is a multiple of the Widlar cell's VT ln(M), and 8:1 left only
0.49 V nominal at 0 C. The cell is now 2 input units against 24 output units,
each a separate Nx=1 instance so that the area spread averages, and the unit
resistors are 240 um long. At commit 5d15fbe the smallest source reads 0.534 V at
fast_hot and 0 C and 0.545 V at slow_cold and 0 C (12 samples each).

Reverse emitter-base bias at full-range overload
------------------------------------------------

An operating point of the first-cut pair at fast_hot with inp at vdd and inn
at vss through 50 ohm showed 2.71 V of reverse bias across Q2's emitter-base
junction and 0.6 mA into the pin. 450 ohm base resistors and anti-parallel
clamp diodes between the internal bases hold it at 0.57 V, and the bases at
most 0.79 V apart, at commit 5d15fbe (``signoff sim signoff/laktrim.toml
overload --corner fast_hot``). The resistors cost noise: 4.40 nV/rtHz at
tt against 2.09 before, inside the 8 nV/rtHz limit.

A driven input during calibration is trimmed in
-----------------------------------------------

An operating point of the core at fast_hot with cal high, the switches on,
and 20 mV differential through 1 kohm a side at vcm left 4.1 mV across the
pins, eight times the calibrated-offset limit (a one-off deck made from the
overload bench at commit c45c62d; not kept as a bench). The switches only
shunt the pins to vcm, so the fix is the operating rule that both inputs are
undriven while done is low, which the system bench follows.
