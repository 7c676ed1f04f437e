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

Trim master out of saturation at 3.0 V
--------------------------------------

In the first cut the master current ran from MPM through the switch-rail
replica into the master diode, so MPM's drain sat at the rail, about 2.8 V
at any supply. At 3.0 V and 100 C MPM left saturation, the master fell short
of its Widlar ratio and V_degen stopped following PTAT. A part with about
6 mV of untrimmed offset then drifted by 9 to 11 uV/C at slow_cold. MPM now
feeds the master diode at vb directly, and the rail has a branch of its own
(MPR, the replica switch MR, the diode-connected replica HBT QR and six rsil
units) that returns to vss without passing through the master. The degen
bench prints the saturation margin of every mirror that feeds the trim at
3.0 V and 100 C, and the span-end drift benches unbalance the pair by eight
unit areas either way. At commit 96d8f87 those benches read 0.35 to
1.02 uV/C at slow_cold (``signoff sim signoff/laktrim.toml drift_plus
drift_minus --corner slow_cold``).

Bit collectors at 0.21 V when hot
---------------------------------

The first rail replica stacked the replica HBT's Vbe on half of V_degen, so
a conducting bit kept VCE = Vbe - V_degen/2. At 100 C, where Vbe falls and
V_degen rises, that left 0.21 to 0.22 V at every process at 3.0 V (operating
points in a one-off deck while commit 96d8f87 was prepared). The replica
now carries three quarters of V_degen (six units at an eighth of the master
current), and the steering switches and MR are four times wider, which
lowers their Vgs by about 0.1 V. Conducting bits keep 0.35 V or more at
every hot crossing at 3.0 V.

Rail source margin of 0.32 V at slow process
--------------------------------------------

With the higher replica the rail's own source MPR kept 0.32 V of margin at
slow_cold, 3.0 V and 100 C. The whole PMOS mirror family on pw (MPW, MPM,
MPR, MPCT) is now twice as wide at the same ratios, which lowers its
saturation voltage, and the margin reads 0.39 V there (``signoff sim
signoff/laktrim.toml degen --corner slow_cold`` at commit 96d8f87).

Degeneration spread of 2.5 % between samples
--------------------------------------------

A 12-sample degen run at the crossing of slow transistors, fast passives and
0 C gave a sigma of 13 to 15 mV on every source, 2.5 % of V_degen, and a
smallest source of 0.535 V. Most of it came from the Widlar cell's two input
units, whose area spread enters V_degen through VT ln(ratio). The cell is now
4 input units against 48 output units, with 24 uA into the input, which
gives a sigma of 1.6 % and a smallest source of 0.569 V at that crossing.

Trim transfer on a dc sweep
---------------------------

The first transfer bench swept the code in a dc analysis. Every new code
flips at least one level shifter, which Newton cannot follow from the
previous point, so every one of the 64 points fell back to gmin stepping and
one corner took 7.5 minutes. The bench now steps the code in a transient,
100 ns a code with the loop closed, and reads the offset over the last 20 ns
of each code. Both methods agree within 1.5 uV at tt, and a corner takes about
3.5 minutes.

Miller capacitance in the drawn pair
------------------------------------

The first drawing of the pair ran each side's base rail beside its collector
rail, 0.3 um apart over the whole array. Extraction put 60 fF between base
and collector on each side, and the phase margin at tt fell from 77.9 deg on
the schematic to 69.6 deg. With the emitter rail drawn between base and
collector the base couples to the emitter instead, and the margin is
73.0 deg (``signoff sim signoff/laktrim.toml ac --corner tt`` at commit
29b80a7).

Extracted pair units lose their names
-------------------------------------

The extraction merges the 32 parallel units of each side and numbers them
anew, so a bench cannot name a pair unit as it does on the schematic. The
span-end drift benches take the eight units that they unbalance from the
HBT list that make builds from the netlists that the runs simulate
(build/bench/imbalance_plus.inc and imbalance_minus.inc). Devices drawn once
with nets of their own, such as the trim bits, keep their schematic names.

Layout traps met while drawing
------------------------------

Magic's rppd generator leaves out EXTBlock, so the pair's layout script adds
it as a mask hint, whose values need the um suffix (plain numbers came out
about 46 um too large). Magic exits 0 after an error in its script, so the
make rule checks the log and the GDS. Under -dnull, ``plot pnm`` draws a
nearly blank picture, so scripts/layout_png.tcl paints the flattened layers
itself. The kit's npn13G2 cell has a substrate ring without contacts, so the
ties are contacted in the top cells. In the trim array, the MOS generator's
gate pads failed the minimum Metal2 area (``viagate 0`` now) and its
single-finger gate heads the minimum Metal1 area (the gate strap runs past
them).

The kit's DRC deck and the two measured rules
---------------------------------------------

The project's own script (scripts/layout_rules.tcl) is stricter than the
kit's KLayout deck in two ways, found with small drawn cases run through
both. The deck's spacing checks skip a pair of edges when another edge lies
between them, so two wide lines side by side are never flagged; the script
counts every facing pair. For LU.b the deck grows each tie by 20 um with
square corners and flags only N+ areas that no grown tie touches; the
script requires every point of N+ to lie within 20 um of a tie. Both drawn
blocks pass the script.

Whole-circuit runs stopped in the overload segment
--------------------------------------------------

With the drawn pair extracted, every whole-circuit run stopped on 'timestep
too small' at a pair unit in its overload segment: at tt on the step of inp
to vdd (13.21 us), at the crossing of slow transistors, fast passives, 3.0 V
and 0 C on the step to 2.8 V (12.60 us), nominal and two draws alike
(``signoff sim`` with ``--seed 2001`` before commit 64eaa1d). A held
overload drives the on side of the pair deep into saturation, because the
cascode gate cannot follow the emitters above about vdd less one cascode
Vgs: the collector sits 8 mV above the emitter, the base-collector junction
is forward by 0.9 V and the base supplies most of the tail. A core-only deck
stepped the same way failed at the same place in 20 s, so the cause could
be taken apart there. It passed with the schematic pair, and with the
extracted pair less the 64 fF that the drawing put between each side's
collector and emitter rails, and it failed with every other group of wiring
capacitance, the base resistors, the clamps or self-heating taken out one
at a time. The collector rails now run on Metal2, a layer below the emitter
rails, which leaves 16 fF; the core-only deck then passes at tt, slow_cold,
fast_hot and that crossing.

The first cut's runs at that crossing had also rung at the pair's base with
a period near 1.5 ns for the whole overload segment, which took half of all
time points and 25 to over 50 minutes a run. The system bench's clock came
from a free-running pulse source gated off by a B source, so its edges kept
breaking the time step every 50 ns after the clock had stopped. In the
core-only deck, a pulse source connected to nothing set off the same ringing
in the saturated pair with steps up to 2 ns, and one 17 mV dip at each edge
with 10 ps steps, so the response is numerical. The clock source now stops
after its 85 cycles.

Reverse emitter-base bias in a common-mode fall
-----------------------------------------------

The overload bench's common-mode segment (both inputs from vdd to vss in
10 ns) left the pair's emitters 1.16 V above the bases at fast_hot and
1.26 V at ff with slow passives, 3.6 V and 100 C, against the project's
1.0 V row (``make crossings`` from commit 24d4751, and ``signoff sim
signoff/laktrim.toml overload --corner fast_hot``). The base clamps only hold
the two bases together, and in a common-mode fall the collector clamps QC1
and QC2 discharge the collectors into the emitters, which holds them up
while the tail alone pulls them down. A diode-connected npn13G2 from each
emitter to its own base (QE1, QE2), drawn in two places of the bottom dummy
row, now holds the reverse bias to 0.76 to 0.79 V at both (commit 80dea93).
In operation these clamps sit reverse biased by one Vbe.

Operating point lost with one emitter-base clamp a side
--------------------------------------------------------

With one clamp unit a side the common-mode loop bench found no operating
point at tt in CI (run from a clean clone at commit bb3da5b): gmin and
source stepping stopped on a NaN in the HBT self-heating temperature
limiter, while slow_cold, fast_hot and ss with fast passives converged. The
same deck converged at 26 and 28 C and at 3.25 and 3.35 V, so the failure
is an isolated point of the stepping path, and the kit's self-heating model
is known to stall in devices at zero current, which a clamp always is in
operation. Moving the clamps to the pins converged at tt but failed at
slow_cold, and raised the pin current in a differential overload to 3.8 mA,
so they stay at the bases. Each side now has two clamp units (QE1A, QE1B,
QE2A, QE2B), which halves the current density in a common-mode fall. On the
extracted pair the common-mode loop and ac decks then converged at all nine
corners and crossings that were tried (tt, slow_cold, fast_hot, ss with fast
passives at 0 C, and ss and ff at 3.0 V and 100 C with typical, slow and
fast passives) and at six points around tt (one-off decks made from the
cmfb and ac benches at commit bb3da5b). The emitters' reverse bias in the
common-mode fall is then 0.736 V at fast_hot (``signoff sim
signoff/laktrim.toml overload --corner fast_hot`` on the drawn pair of the
commit that added the second units). This is a choice made on those runs, and a
stepping path that meets the same NaN elsewhere is not excluded by them.
The outer two units cross sides in the layout (Q2's in column 2, Q1's in
column 5), because the base clamp below each ends its emitter run on the
bus of the other base under the clamp's own emitter, and the first drawing
shorted b1 to b2 there, which LVS found.

A whole-circuit draw stopped during calibration when hot
--------------------------------------------------------

One of the three whole-circuit draws at ff with slow passives, 3.6 V and
100 C (seed 4005, sample 40050002) stopped on 'timestep too small' at
7.0021 us, 2 ns after a clock edge during the search, at the internal
collector node of the MSB's HBT (``make crossings`` from commit 24d4751).
At that point the MSB conducted to e1 at 1.37 V with its switch in triode
(0.10 V across it) and its collector 0.39 V above its emitter, the
base-collector junction forward by 0.36 V. The same deck from 6.95 us with
every vector saved ran through, so the stop depends on the time-step
history at a bit close to saturation. More headroom for the MSB at 100 C
would take it away, by a wider MSB switch pair or a higher rail with the
margin of its source restored, and both change the drawn trim array. With
the second emitter-base clamp units (commit 0dd479e) the same draw ran
through in ``make crossings``, and so did the other two, so the stop moved
with the time-step history and its cause is not removed.

Draws outside CI's seeds that give no result
--------------------------------------------

``make crossings`` from commit 0dd479e (doc/crossings.rst) met two draws
that give no result, both with seeds other than CI's. Neither stopped in
the record from commit 24d4751, before the emitter-base clamps, and the hot
draw above no longer stops, so these stops move with small changes of the
netlist. Both are mended, the first by the solver's path of the benches
that step through operating points ('Operating point lost after the search
in CI') and the second in the logic's reset ('Trim bits saturated while the
macro was held in reset').

The drift bench's search at fast_hot, sample 30030022, lost its operating
point at its second trial code. Dynamic and true gmin stepping and source
stepping failed, and the transient operating point stopped at the bias
block's diode QCB. The first operating point of the same run logs a
singular matrix at the internal base of a shorted dummy HBT of the pair
(X39). In one-off copies of that deck the draw converged with the 42
shorted dummies of the pair and trim array simulated without self-heating
(selft=0), and with the plain Newton start in place of ``noopiter``; both
found code 28 and vb = 1.435 V. Taking the dummies out of the netlist
also converged, but on another draw (vb = 1.456 V, code 33), because the
mismatch draws follow the order of the instances. The dummies carry no
current, and the kit's self-heating is known to stall there, so their
thermal nodes are the likely trigger. The extraction keeps every dummy, and
an instance's selft does not survive it, so the mend must be in the
circuit or in the options of every run, and neither is made yet.

The whole-circuit run at slow_cold, sample 40010003, stopped on 'timestep
too small' at 5.0001 us, 0.1 ns after a clock edge, at bit 1's HBT. It was
first taken for the same kind of stop as the hot one above, a bit close to
saturation when its switch changes; the waveforms show another cause, in
'Trim bits saturated while the macro was held in reset' below.

Current-density warnings in the model's swing deck
--------------------------------------------------

The model bench's swing deck at ss with fast passives and 0 C logs the
kit's "Irb current density is greater than specified by jmax" for both
halves of R_D, while its two operating points are found. The kit's rsil
cards leave jmax at the model's default, 100 A/um, and the same rsil with
2 mA through it in an operating point of its own gives no warning, so the
warning comes from a Newton iterate and not from the solution, in which
R_D carries at most the tail current (about 0.12 mA/um of width).

Operating point lost after the search in CI
-------------------------------------------

The first whole CI run after the second clamp units (from a clean clone at
commit 068947c) ended SIGNOFF FAIL: the drift_plus bench at slow_cold lost
its closed-loop operating point after the search (code 54), with gmin and
source stepping failing and the transient operating point stopping at the
bias block's QCB, the same kind of failure as the fast_hot draw under
'Draws outside CI's seeds that give no result'. Every operating point had
started from gmin stepping (``noopiter``), which the first point of each
run needs (without it the common-mode loop bench at tt finds none). The
benches that step through several operating points (trim, drift and its
two span-end forms, degen and transfer) now turn ``noopiter`` off after
their first operating point, so each later point tries Newton first and
falls back to gmin stepping. The ac, cmfb and noise benches keep gmin
stepping for the operating point of their small-signal analysis: with
Newton first, the ac deck that the model bench runs at fast_hot logged a
singular matrix on its way to the same solution, which the model bench
counts as a failed simulation (CI from a clean clone at commit 680a93e). One-off copies of both failing decks then converged:
drift_plus at slow_cold found code 54 and held -148 uV, and the fast_hot
drift draw found code 28 and held -135 uV, the code and vb that the same
draw gives with the dummies simulated without self-heating. The whole
drift job of that record at fast_hot (24 samples, seed 3003) then ran
without a void draw (``signoff sim signoff/laktrim.toml drift --corner
fast_hot --samples 24 --seed 3003`` at commit 1d2a61c, worst 0.64 and
0.75 uV/C). The option is a
choice of the solver's path and leaves every tolerance as it was.
``make crossings`` from commit eec0943 (doc/crossings.rst) then ran every
job with one draw void, the whole-circuit run at slow_cold, sample
40010003, which stops at 5.0001 us as before.

Trim bits saturated while the macro was held in reset
-----------------------------------------------------

The void whole-circuit draw at slow_cold (sample 40010003, seed 4001)
stopped at 5.0001 us, on a clock edge while rst_n was still low, not
during the search. A copy of its deck with the code shifters' outputs saved
showed the state of the whole reset: the logic held cal low, so the input
switches were open, and the inputs, undriven as the operating conditions
require, had been pulled down by the pair's base current to 0.735 V. e1
and e2 sat at 0.505 V, and bit 1's HBT had its base at vb = 1.374 V, its
emitter at 0.495 V and its collector 8 mV above it, hard in saturation, as
was every conducting bit and the pair. The stop came on a clock edge in
that state. Any draw could sit there for the 3 us of reset, and the part
left it only when cal closed the switches at the start of the search.

The logic's reset now holds cal and amp_rst high (rtl/laktrim_cal.sv), as
the design review's finding on the shifters' power-up states already
allowed: the switches only short the inputs to vcm and the outputs
together. Through the reset the inputs sit at vcm, e1 at 1.246 V and bit 1
at 0.52 V collector to emitter, and the outputs are shorted. The search and
its cycle count are unchanged, since edge 3 already raised cal and
amp_rst. A copy of the failing deck whose logic image held only cal high
in reset ran through (code 35, 0.053 mV). With both held high the whole job
ran too (``signoff sim signoff/crossings/laktrim_crossings.toml system
--corner slow_cold --samples 3 --seed 4001`` at commit 14fecaf, all four
runs, worst 0.053 mV), and ``make crossings`` from the same commit
(doc/crossings.rst) ran every job with no void draw and every row met. The
start-up bench now powers up in that reset state with the loop open, as
the macro does, where before it closed a unity-gain loop that the operating
conditions forbid while done is low.

In the simulations the Icarus image takes its reset state at the first
clock edge (2 us), because an rst_n that is low from time zero gives it no
edge; until then the logic's outputs read low, as before this change.


Gain lost at the low output with the inputs above the outputs' common mode
--------------------------------------------------------------------------

The range bench (``signoff sim signoff/laktrim.toml range``, commit d765c8e)
read 65.4 dB at fast_hot and 62.9 and 61.9 dB at slow and fast process,
3.0 V and 100 C over +/-0.4 V of differential output, each with the inputs
0.1 V above the outputs' common mode; with the inputs at or below it every
condition held 67.8 dB or more. The low output then sits 0.2 V below vcm
while the emitters sit one Vbe, 0.62 V hot, below the inputs at vcm + 0.1 V,
which leaves 0.32 V for the pair's VCE and the NMOS cascode together. At
fast process, 3.0 V and 100 C and 0.4 V out, MNC1 had 0.105 V across it
against a saturation voltage of 0.245 V, and Q1 0.21 V. No sizing keeps
both in their proper regions in 0.32 V, and an output common mode apart
from vcm does not help a row that is measured relative to it.

The npn13G2 model keeps a high output resistance down to about 0.3 V
collector to emitter when hot, so MNC1 and MNC2 are now four times wider
(220 um, 32 fingers, with MRB scaled to keep the pair at about 0.35 V).
At the low end of the swing the cascode runs in triode as a small
resistance, and the pair's own output resistance holds the gain. The worst
condition, fast process at 3.0 V and 100 C, reads 66.5 dB (commit be2a753).
The gain at +/-0.5 V stays below 66 dB there (62.0 dB) and is printed only.

Gain-2 stage 2 to 4.4 % low
---------------------------

The gain-2 bench (Cs 2 pF, Cf 1 pF, 2 pF load, 0.5 V output step) read the
gain 2.1 % low at tt and 4.4 % low at slow process, 3.0 V and 100 C at the
end of the amplification phase (commit d765c8e), and settling to 0.1 %
took 36 to 43 ns of the 45 ns phase. While the stage settles each output's
collector current charges that output's capacitance, and 1/beta of that
charge leaves the summing node of the other side as base current, which
acts as a capacitance of C_out / beta in parallel with Cf. With 6 pF of
compensation C_out was about 9 pF, and beta runs from 285 (slow HBT, hot)
to 1700 (fast HBT, cold). The pair's base-collector capacitance, 60 fF a
side, adds k x Cbc, where k is how far the collector follows the output
through the cascode.

Four changes bring every condition within 0.9 %:

- The compensation is 1 pF a side. The second pole that had needed 6 pF was
  the base resistors with the pair's input capacitance, not the cascode
  nodes: in a design deck with 1 pF the phase margin at tt was 57 degrees
  with 450 ohm and 64 degrees with the base resistors halved to 225 ohm
  (twice as wide, in the drawn pair). A full-range overload now draws up to 5.8 mA (fast_hot)
  and the base clamps hold 0.90 V at slow_cold.
- A 12 fF MIM capacitor from each output to its own side's input returns
  the base-current charge at a beta near 600. The spread of beta leaves
  +0.6 % with a fast HBT at 0 C and -0.9 % with a slow HBT at 100 C.
- A 60 fF MIM capacitor from each input to the opposite pair collector
  cancels k x Cbc. With the inputs 0.1 V above vcm and hot, the low side's
  cascode is in triode and k is large, and this capacitor took the worst
  condition from 1.2 % to 0.9 %.
- The CMFB error pair is 10 um wide rather than 40 um, since with the
  smaller output capacitance the common-mode loop kept only 51 degrees of
  margin; it keeps 58 degrees or more.

Settling to 0.1 % now takes 15 to 25 ns (commit be2a753).

Cascode gates kicked by the output step
---------------------------------------

With 1 pF of compensation, settling to 0.1 % at fast process and 100 C took
33 ns and the output crept for 100 ns after the step. The 0.5 V step
coupled through the cascodes' gate capacitance into the shared gate line
vgnc, which the bias block drives from a diode at 10 uA, and vgnc dipped
30 mV and recovered over about 30 ns. Both sides of the step couple with
opposite sign, but the low side's cascode runs in triode, so they do not
cancel. A 1 pF MIM bypass from vgnc to vss holds the line, and settling
took 14 ns in the same deck.

Input current above 0.5 uA at slow process and 100 C
----------------------------------------------------

Each input drew 0.68 uA at slow process, 3.0 V and 100 C, where the slow
HBT's beta is 285 (trim bench, commit d765c8e). The pair current is the
trim array's, which the degeneration and step rows fix. A cancellation
block (base_cancel) now returns about 62 % of the base current at every
corner. One npn13G2 unit runs at I0, the density of a pair unit, from one
finger of the trim master's mirror. An NMOS follower drives its base, so
the follower's drain carries only the replica's base current. A diode in
the replica's collector path takes the follower's Vgs back out, so the
replica sits at 0.4 to 0.6 V collector to emitter. A PMOS mirror scales
that current by 40 into one node, and two equal 1 Mohm rppd resistors split
it to the two inputs, so the cancellation adds no difference between the
pins beyond the resistors' 0.1 % mismatch. The worst pin now draws 0.25 uA
(commit be2a753). The mirror charges its gates with nanoamperes, so the
cancellation takes 12 to 40 us after power-up to settle.

Common-mode loop bench lost its operating point
-----------------------------------------------

With the cancellation block in, the cmfb bench found no operating point at
tt, and with the base-collector replicas in, none at slow_cold, although
capacitors change nothing at DC. At slow_cold gmin and source stepping
failed and the transient operating point stopped in the cascode bias HBT
QCB. Stepping the supply near 3.3 V showed a failure at one supply in
twelve with or without the cancellation block, so the convergence was
fragile before. The bench now tries Newton first and falls back to gmin
stepping, as the benches that step through operating points do, and
converges at every corner with the same margin.

Input common mode set below the outputs' when asked for above
-------------------------------------------------------------

The ac and trim decks took vicm as the input common mode above the
outputs', as their comments said, but the sources were wired so that the
inputs sat vicm below. Every crossing record up to commit dd490bc that
names vicm = -0.1 or +0.1 V therefore ran the other case; both cases were
run, so nothing was left out. The sources now carry -vicm, which puts the
inputs vicm above the outputs (commit d765c8e).

Span row read each sample's own offset
--------------------------------------

The span row took the smaller of the closed-loop offsets at code 0 and at
code 63, which on the nominal circuit is the array's reach, since the
offset at mid-scale is 15 to 20 uV. On the four mismatch samples that the
row now runs (``signoff sim signoff/laktrim.toml transfer --samples 4`` at
commit be2a753) it read 6.85 to 7.13 mV on a sample whose pair was 1.3 to
1.4 mV off, and 2 or 3 samples of 4 below 8 mV at each corner, although
that sample's array reached 8.27 to 8.46 mV from its mid-scale code. The
figure now is the reach from the mid-scale code (32, where the search
starts) to each end, the smaller of the two; the offsets at the ends are
printed as end_low_mv and end_high_mv. On those runs the reach is 8.19 mV
at worst (fast_hot), and on the nominal circuit the figure moves by the
mid-scale offset, 16 uV at tt.

Whole-circuit clock through the overload
----------------------------------------

With its clock left running to the end of the deck, the whole-circuit run at
slow_cold stopped on 'timestep too small' at 11.6501 us in a pair unit (X68),
at the end of the first falling clock edge of the overload; tt and fast_hot
ran through (one-off copies of the system deck at commit 6cc412c). Nothing
couples the clock to the pair electrically. The corners of its pulse source
are breakpoints, and after each one ngspice cuts the step to a tenth of the
last step, at order one. At the end of a 100 ps edge that left steps of 0.08
to 0.15 ps. In the overload the on side of the pair is saturated, and there
the kit's HBT card jumps when the step is cut: at tt that one step at
11.6501 us moved e1 by 1.2 mV, and every clock edge of the overload left a
dip of 20 to 28 mV at the base, none in closed loop. A core-only deck of the
overload segment showed the same. From an operating point of the held
overload (inp at 2.5 V and inn at 1.5 V through 1 kohm, loop open, code 32),
the first step of 0.3 ps moved the units' internal collector by 1.6 mV and
the base by 1.1 mV, and the base dipped 10 mV before it settled over 1 ns.
With balanced inputs, or with the card's epitaxial charge (qco) set to zero
in a copy, nothing moved, and a clock edge then left 0.5 mV at the base
instead of 26 mV. A 50 ns triangle clock, whose corners fall where the buffer
is idle, stopped the core-only deck at one of its corners, so the breakpoint
alone is enough.

A clock written as a function of time, with 1 ns edges and no breakpoints,
ran through with gear at tt, slow_cold and fast_hot. At
ss_fast_passives_cold the step control then locked into a cycle of about
1.5 ns for the whole first overload level: the step grew to 150 ps and fell
to 2 ps, and the base dropped 15 mV each time (28,500 points where the deck
without a clock takes 580, and 1,440 CPU seconds). Fixed steps of 2 ps with
gear and with trapezoidal integration agreed within 1.2 mV and did not
cycle, and the core-only deck at that crossing took 118 points per 100 ns of
overload with trapezoidal integration against 2,900 with gear. Trapezoidal
integration with the pulse clock still stopped at that crossing, at
13.70001 us at the end of a clock edge, in bit 1's HBT. The system deck now
has both the clock without breakpoints and trapezoidal integration. Every
corner runs through with the same code, offset and cycle count, the worst
VCE moves by less than 0.1 mV, an edge in the overload leaves a dip of 5 to
9 mV at the base, and a run takes 250 to 310 CPU seconds (``signoff sim
signoff/laktrim.toml system``). With gear the crossing had spent 20,000 of
its 38,000 points in the power-up; trapezoidal integration takes 1,200
there. On the amplifier with the neutralising capacitors and the
cancellation block (commit dbeb5ec and this deck) the four corners run
through with code 32, 51 cycles, 0.014 to 0.021 mV and 0.76 to 0.87 V of
worst VCE.

Gain-2 error past 1 % where fast transistors meet slow HBTs
-----------------------------------------------------------

``make crossings`` at commit 0ecfacb found the gain-2 stage 1.12 % low at
fast transistors with slow passives and HBTs, 3.6 V and 100 C, and 1.04 %
low there at 3.0 V. The slow HBT's beta is lowest hot, and the fast
cascodes' lower intrinsic gain adds to k x Cbc on the side whose cascode
runs in triode. The neutralising capacitors had been set from the
sign-off corners alone, where the error ran from -0.89 % (slow, 3.0 V,
100 C) to +0.64 % (ss_fast_passives_cold), so the band was off centre.
They are now 14.2 fF rather than 11.8 fF, which centres it: -0.88 % at that
crossing, -0.81 % there at 3.0 V, -0.66 % at slow process, 3.0 V and
100 C, and +0.89 % at ss_fast_passives_cold, the other end (``signoff sim``
of the gain2 bench at those corners, commit 9a2d365).

Output range at slow transistors with fast HBTs, 3.0 V and 100 C
----------------------------------------------------------------

The same crossing run read 65.0 dB over +/-0.4 V at slow transistors with
fast passives and HBTs, 3.0 V and 100 C, with the inputs 0.1 V above the
outputs' common mode; 66 dB holds to +/-0.37 V there. The fast HBT's low Vbe
leaves the least room under the low output, and the slow cascode has the
highest resistance in triode. Three attempts in a design deck at that
condition: the cascodes as built, 65.05 dB; eight times their first width
(440 um), 65.99 dB; eight times with the pair's VCE raised from 0.35 V to
0.40 and 0.45 V, 66.03 and 66.05 dB. None clears 66 dB by more than the
numerical noise of the bench, and the wider cascode adds output
capacitance that the gain-2 stage pays for, so the case stays listed in
signoff/pending with its figure. The sign-off rows at 3.0 V and 100 C
(slow transistors with slow HBTs, fast with fast) are met.

With the split loads and the 260 um cascodes (sections below) the range
bench, which reads its gains from the DC slope with the inputs' common mode
held against vcm, gives 66.72 dB over +/-0.4 V at that condition on the
nominal circuit, the inputs 0.1 V above vcm limiting, and 66 dB holds to
+/-0.417 V (``signoff sim signoff/laktrim.toml range --corner
ss_fast_passives_cold --at vdd=3.0 --at temp=100 --samples 0`` at commit
83787d5). ``make crossings`` runs it over 8 mismatch samples (job
range_ss_fast_passives_hot_low, seed 7003, commit e02ac4b): 65.99 to
67.03 dB, so one draw misses by 0.01 dB and the case stays listed in
signoff/pending with that figure.

Gain read high by .ac where the pair heats
------------------------------------------

The kit's npn13G2 has self-heating on by default (selft=1). A pair unit's
thermal time constant is near 5 ns, so its temperature follows the signal
within a switched-capacitor phase, and the gain that such a stage sees is
the slope of the DC transfer. ngspice's .ac gain at the same operating
point reads higher, flat from 1 mHz to 1 kHz. At fast process, 3.0 V and
100 C, with the inputs' common mode 0.1 V above vcm, it read 66.44 dB at
+/-0.4 V of differential output against 65.33 dB for the slope (steps of
2.5 mV either side, reltol 1e-7), and 70.64 against 70.34 dB at zero output.
With selft=0 on the 64 pair units the two agree: 65.87 dB at +/-0.4 V and
70.49 dB at zero output. These points come from one-off copies of the range
deck of ``signoff sim signoff/laktrim.toml ac range --corner
slow_cold,fast_hot --at vdd=3.0 --at temp=100 --samples 0`` at commit
2669c01, the second copy with selft=0 on the units of the extracted pair.
In the ac bench of that run the .ac gain at 1 kHz read 70.76 dB and the
slope 70.57 dB, and at fast_hot 73.30 against 73.02 dB
(``signoff sim signoff/laktrim.toml ac range --corner
slow_cold,fast_hot,ss_fast_passives_cold --samples 0``, same commit).

The ac bench now prints both, dc_gain_ac_db and dc_gain_slope_db, and
dc_gain_db is the lower. The range bench reads every gain from the slope
alone. The old range bench, which took a one-point .ac at each operating
point with the inputs' common mode tied to the outputs', read 66.46 dB over
+/-0.4 V at ff_hot_low (``signoff sim
signoff/crossings/laktrim_crossings.toml range --corner ff_hot_low
--samples 0`` at commit 522b55c), and the new one reads 65.33 dB there.

Output range at fast process, 3.0 V and 100 C
---------------------------------------------

With the gain from the DC slope and the inputs' common mode held 0.1 V
above vcm, the output range row misses at fast process, 3.0 V and 100 C:
65.33 dB over +/-0.4 V on the nominal circuit and 65.11 to 65.52 dB on six
mismatch samples (``signoff sim signoff/laktrim.toml range --corner
slow_cold,fast_hot --samples 6`` at commit 2669c01, default seed). The
same run read 67.76 to 68.22 dB at slow process, 3.0 V and 100 C, 67.62 dB
at fast_hot and 75.78 dB at slow_cold. The low output side limits, as the
earlier note on slow transistors with fast HBTs found. Over the six draws
the outputs' common mode at zero output sat up to 11.0 mV from vcm at slow
process and 9.95 mV at fast process, against 1.0 and 0.5 mV on the nominal
circuit, so the narrow CMFB error pair's spread takes part of the window.
The row stood unmet at that corner on that circuit. With the split loads,
the 40 um error pair and the 260 um cascodes (sections below), the same
bench over six samples read 67.37 to 68.13 dB at fast process, 3.0 V and
100 C (67.70 dB nominal) and 70.60 to 71.07 dB at slow process (70.85 dB
nominal), with the outputs' common mode within 4.1 mV of vcm (``signoff
sim signoff/laktrim.toml range integrator --corner slow_cold,fast_hot --at
vdd=3.0 --at temp=100 --samples 6`` at commit 36866e5).

Integrator error from the input currents and the switches
---------------------------------------------------------

The integrator bench holds the code found by its own search and integrates
zero input for eight periods. On the nominal circuit the error is the
trimmed offset alone, 0.015 to 0.024 mV at every corner and at 3.0 V and
100 C (``signoff sim signoff/laktrim.toml integrator`` with ``--corner
tt,ss_fast_passives_cold --samples 0``, ``--corner slow_cold,fast_hot
--samples 6`` and ``--corner slow_cold,fast_hot --at vdd=3.0 --at temp=100
--samples 0``, commit d9fabb3). The trim bench at tt reads the same offset
(0.0154 mV against 0.0165 mV from the integrator).

Over six mismatch samples at 3.0 V and 100 C the error reached 1.09 mV at
slow process and 1.15 mV at fast process, and two samples at slow process
and three at fast process exceed 0.5 mV. The trim bench on the same draws
at slow process (``signoff sim signoff/laktrim.toml trim --corner
slow_cold --at vdd=3.0 --at temp=100 --samples 6`` at commit 2669c01, with
the same codes) gave input offset currents of -11.8 to +9.3 nA, which is
0.59 mV at most over 100 ns on Cs. The rest comes from the integrator's own
switches. With their mismatch turned off (mm_ok=0 on the transmission
gates of one-off copies of two sample decks), the error of sample 5 fell
from 1.09 to 0.66 mV and that of sample 6 from -0.71 to -0.44 mV. The
switches' charge is common mode only while the two sides match, and with
the gain-2 stage's switch sizes their mismatch gave 0.28 and 0.44 mV on
those draws, against the 0.1 mV that the error budget gives the switch
charge. The row over mismatch samples stood unmet on that circuit.

With the split loads (below) the offset current fell about three times,
and the same six draws a side then gave up to 1.82 mV at fast process,
3.0 V and 100 C (``signoff sim signoff/laktrim.toml range integrator
--corner slow_cold,fast_hot --at vdd=3.0 --at temp=100 --samples 6`` at
commit 36866e5), so the switches were the rest. One-off copies of the worst
draw's deck (sample 2 at fast process, -1.82 mV) gave -0.022 mV with
mm_ok=0 on the four top-plate switches alone, and -1.82 mV with it on the
four bottom-plate switches alone: the top plates' channel charge, which
reaches the summing node every period, is the error. With top-plate
gates of a tenth of the area (4 um NMOS, 8 um PMOS) that draw gave
0.078 mV, and the twelve draws up to 0.35 mV (commit 83787d5). At vcm an
NMOS has only 1 V of drive at 3.0 V and conducts little, so the top-plate
switches are now an 8 um PMOS alone, 1.37 kohm at tt and 1.60 kohm at ss,
100 C, which charges 2 pF in a few ns. The bottom-plate and reset switches
keep the gain-2 stage's size. The twelve draws then read 0.28 mV at worst
(0.284 mV at slow process, sample 3; sigma 0.13 mV signed) and the nominal
circuit 0.009 to 0.021 mV at every corner and at 3.0 V and 100 C (``signoff
sim signoff/laktrim.toml integrator`` with ``--corner slow_cold,fast_hot
--at vdd=3.0 --at temp=100 --samples 6`` and ``--corner
tt,slow_cold,fast_hot,ss_fast_passives_cold --samples 0``, commit a3436fb).

``make crossings`` at commit e02ac4b ran 24 draws at each of the five
crossings (jobs integrator_*, seeds 6001 to 6005). Every draw met the row:
the error spans -0.37 to +0.39 mV at slow_cold, -0.36 to +0.34 mV at
ff_hot_low, -0.24 to +0.49 mV at ss_hot_low, -0.25 to +0.29 mV at
ss_fast_passives_cold and -0.34 to +0.31 mV at ff_slow_passives_hot, with
a sigma of 0.14 to 0.18 mV. Three sigma is 0.54 mV at ss_hot_low, so about
one draw in a hundred there can exceed the row's limit.

Input current still settling when calibration ends
--------------------------------------------------

The system bench now reads each input's current through a zero-volt source
in series with the pin. With that bench (commit 8097f8d) on the circuit of
commit 59705cb, 1 us after done each input drew 0.283 uA at tt against
0.108 uA settled, 0.366 against 0.140 uA at slow_cold, 0.243 against
0.097 uA at fast_hot and 0.138 against 0.053 uA at ss_fast_passives_cold,
149 to 163 % above the settled value, so the first conversions saw nearly
the pair's whole base current. A one-off deck of the core held in its
calibrated state from power-up settled to 1 % of its final input current
61 us after the start of the supply ramp at ss_fast_passives_cold, where
the fast HBT's beta is highest at 0 C.

Two slews, both fed by the replica's own base current of 4 nA there, set
that time. At power-up the replica's base comes up with the supply, so the
follower MF is cut off while ibc must still rise about 0.5 V to its
operating level, and it rises only as fast as the base current recharges
CC, which took until 10 us. The sense node then fell 0.6 V across 164 um2
of gate in MPS and MPO, which took 45 us more.

The cancellation now has eight replica units at I0, fed by eight fingers of
the master's mirror (MPIB, 8 x I0), with MD and MF eight times wider so the
replica stack keeps its voltages, and a x5 mirror of one 4 um2 unit against
five. That is still 40 units against the pair's 64, so the cancelled
fraction stays near 62 %. CC stays at 40 fF: eight times the base current on
it and 24 um2 of gate on the sense node settle the input current to 1 %
within 2.4 to 3.4 us of the start of the supply ramp at every corner and
crossing (one-off decks of the held core at tt, slow_cold, fast_hot,
ss_fast_passives_cold, ss_hot_low, ff_hot_low and ff_slow_passives_hot,
commit 8097f8d), 3.40 us at slow_cold being the longest. A 2 uA step into
ibc in the same decks moved it monotonically, without overshoot, at
ss_fast_passives_cold and ss_hot_low, the lowest and highest base currents,
so the replica loop is at least critically damped. The replicas draw
8 x I0 from vdd, 57 uA at ss_fast_passives_cold. By hand, the mirror's Vth
spread moves the cancelled fraction by about 8 % sigma, against 7 % before,
and the difference between the pins is still set by the two rppd resistors.

The bench now also runs the held state's operating point in the same deck.
After the transient the deck is reset with held = 1: the logic image becomes
a d_genlut table that holds the eleven outputs read at done + 1 us, and every
source takes its dc value. ngspice draws the mismatch in the order of the
instances, which both passes share, so the operating point is that of the
same part. At all four corners, before the change and after it, and on
three mismatch samples at tt whose offsets run from 0.058 to 0.145 mV, the
held state's closed-loop offset agrees with the transient's to within
1 nV. At commit 8097f8d (``signoff sim signoff/laktrim.toml system`` at
each corner) each input 1 us after done lies within 0.01 % of its settled
value, 0.1082 uA at tt, 0.1400 uA at slow_cold, 0.0982 uA at fast_hot and
0.0534 uA at ss_fast_passives_cold, and commit b33d0c1 gives the same
figures. The rows input_current_at_done and input_current_settled_at_done
hold them at every corner.

Dummy HBTs on vss lost operating points
---------------------------------------

A trim search of 24 draws of seed 17 at ff_hot_low (``signoff sim
signoff/crossings/laktrim_crossings.toml trim --corner ff_hot_low --samples
24 --seed 17`` at commit 522b55c) lost one draw, sample 170004, at its third
trial code. Newton, dynamic and true gmin stepping and source stepping all
failed on singular matrices, the transient operating point stopped, and the
search went on to code 23 and 1.69 mV. A one-off copy of that draw's deck
stopped the same way. Every run of that job logged singular matrices, 1 to
18 each, and every one of them named the internal nodes of one of the 42
dummies (X36 to X67 of the pair, X230 to X239 of the trim array), never
another device. Each dummy had its collector, base, emitter and substrate
on vss, which the system bench and every bench built on trim_setup.inc
(trim, drift and its span-end forms, degen, transfer, overload) hold with a
zero-volt source.

In an isolated deck of 42 npn13G2 units tied that way beside a resistor
divider, 40 operating points that each started from Newton logged 80
singular matrices at the units' internal nodes. The same units with selft=0
logged none, and so did units with collector, base and emitter on the
divider's node, about 1.5 V, and the substrate on vss. The self-heating
model of a unit with every terminal on one node held by a source is what
meets them, not its zero current alone, since the pair's clamps carry no
current either and appear in none of those logs. When dynamic gmin stepping missed, the later methods met the same
matrices and the point was lost.

Both layout scripts now keep each dummy's collector, base and emitter
shorted on Metal1 but take them to a bias net instead of the tie: ce for
the pair's ring, vb for the two dummies of the trim row and vbw for the
eight beside the Widlar cell. The substrate stays on vss, the common
centroid and the dummy ring stay as drawn, and the sign-off's LVS still
drops the shorted dummies, so the schematics are unchanged. A unit with
only its collector on a bias net would put that net's voltage between its
collector and emitter, which the VCE rows count, and ce reaches 2.9 V in an
overload. The ring adds a Metal2 rail down each side of the pair and a
Metal4 line to R_D's centre tap, and the dummies' collector-substrate
capacitance, about 0.7 pF, to ce, a common-mode node. Both blocks are DRC
clean and match their schematics (``signoff run signoff/input_pair.toml``
and ``signoff/trim_array.toml`` at commit 59705cb).

At commit 59705cb the same 24 draws ran through the trim and drift benches
with no void draw and no singular matrix in any log (codes 26 to 37, worst
offset 0.176 mV, worst drift 0.78 and 0.93 uV/C). At commit 8097f8d, with
the cancellation's eight replicas, both jobs again ran every draw, and of
their 50 logs one held a single singular matrix, at a pair dummy inside
dynamic gmin stepping, which went on to complete. Across the 170 other
runs made for that commit (trim at tt with 24 samples and at
slow_cold and fast_hot with 12, drift with 8, and the system, gain2,
startup, overload, ac, cmfb, noise, power, transfer and rejection benches)
there was none. The tie therefore makes such a matrix rare rather than
impossible. With one unit on vss in the isolated deck, the warnings
vanished when the relative pivot threshold was 1e-6 instead of the default
1e-3, so the matrix is badly scaled there rather than exactly singular. The
threshold stays at its default. The job is now in ``make crossings`` as
draws_ff_hot_low.

Transfer stair stopped at QCB
-----------------------------

With the cancellation's eight replicas (commit 8097f8d) the transfer bench
at tt stopped on 'timestep too small' at 101.3 ns, 1.3 ns after its first
code step, with the trouble reported at the bias block's QCB (``signoff sim
signoff/laktrim.toml transfer --corner tt,slow_cold,fast_hot``);
slow_cold and fast_hot ran through. A one-off copy that saved the bias
block and the cancellation showed every node steady at that point, and the
same deck with the cancellation of commit 59705cb ran through, so the stop
follows the netlist rather than any disturbance at QCB. The stair now runs
with trapezoidal integration, as the whole-circuit deck does. A one-off copy
with gear and a 2 ns maximum step also ran through with the same figures
within 1 uV, but took 226 CPU seconds against 151. With trapezoidal
integration (commit ae86a5d) the rows' runs, 4 samples and the nominal
circuit at tt, slow_cold and fast_hot, all ran through at 124 CPU seconds
a run, with the smallest span 8.18 mV (fast_hot, sample 1), mean steps
0.266 to 0.272 mV and the largest step 0.308 mV.

Whole-circuit CPU and the order of the netlist
----------------------------------------------

With the eight replicas, the system bench at tt first took about a fifth
more CPU than before: 479 against 396 seconds for copies of the run decks
of commit 8097f8d and of the same bench on the circuit of commit 59705cb,
started together. Both runs took the same time points and Newton
iterations within 1 % and spent the same time loading the devices. The
difference lay in the sparse solver's factorisation, 169 against 106
seconds, and the solver's pivot order, chosen from the first matrices of
the run, follows the order of the netlist. Over the first 4 us, the old
circuit with only the bench's two ammeters added factored in 12.1 instead
of 19.7 seconds, and the new circuit with the replica instances moved to
the end of the block in 14.3 instead of 31.9 seconds, while slow_cold,
ss_fast_passives_cold and fast_hot factored at the same rate in either
order.

Moving the replicas within the block (commit b33d0c1) also moved the pivot
order of the model bench's swing deck at fast_hot, which then logged a
singular matrix in its second operating point, at the substrate nodes of
two pair units on the side that the deck cuts off. The bench counts that as
a failed run. The five positions tried from after CC to the end of the
block all gave that warning there, and the first, right after MD, gave
none, so the block keeps that order. The bench's two ammeters now stand last in the deck instead,
which gives the tt run the faster pivot order (11.7 instead of 29.8 seconds
of factorisation over the first 4 us) and leaves the other corners' rate as
it was. The held state's operating point takes about 3 CPU seconds. On
this machine, shared with other runs, one deck's CPU time varied from 355
to 432 seconds between runs, so only runs started together are compared.

Input offset current from the PMOS loads
----------------------------------------

After the search the trim balances the outputs, so each pair collector
carries its own load's current, and the two base currents differ by the
loads' current mismatch over beta. In an integrator that difference is an
error of dIb x T / Cs each period (50 kohm times dIb at 100 ns and 2 pF).
The trim bench prints it in the held state as input_offset_current_na.

The cause was confirmed on the project's own draws at slow transistors and
passives, 3.0 V and 100 C (``signoff sim
signoff/crossings/laktrim_crossings.toml trim --corner ss_hot_low --samples
12 --seed 6001 -j 2`` at commit 522b55c). One-off copies of those twelve
decks then ran with one model group's mismatch section replaced by its
plain section in the header (cornerMOShv.lib mos_ss_mismatch by mos_ss,
cornerHBT.lib hbt_wcs_mismatch by hbt_wcs, cornerRES.lib res_wcs_mismatch by
res_wcs). The other groups' draws move when one group is plain, so the rows
compare spreads, not draws.

.. list-table::
   :header-rows: 1

   * - draws at ss_hot_low
     - sigma
     - range
   * - every group, 12 draws, seed 6001
     - 2.87 nA
     - -8.19 to +0.77 nA
   * - hv MOS plain
     - 0.68 nA
     - -1.44 to +0.85 nA
   * - HBT plain
     - 8.15 nA
     - -12.5 to +15.9 nA
   * - resistors plain
     - 9.24 nA
     - -12.6 to +10.7 nA
   * - every group, 24 draws, seed 6002
     - 6.87 nA
     - -10.5 to +15.7 nA

Only the hv MOS group moves the spread, and the loads carry almost all of
it. The twelve draws of seed 6001 happen to be narrow. The runs with the
HBTs or the resistors plain draw the MOS anew and give 8 to 9 nA, as do 24
draws of seed 6002 (the last row, same command with ``--samples 24 --seed
6002``). By hand the kit draws every hv PMOS length with a sigma of 3 nm
whatever the device's size, and its threshold with 4.5 mV um over the root
of the gate area. At 0.6 um and 0.27 V of overdrive (gm/I near 6 /V) that
is 0.5 % and 0.36 % of the current, 0.62 % a load, 1.9 uA between the two
loads at 211 uA, and 6.5 nA at the slow HBT's beta of 285. Width does not
reduce the length term, so the fix needs length as well as area.

Loads split between vcmfb and a quiet line
------------------------------------------

Each load is now two devices in parallel into its cascode's source. MPL
(13.5 um by 0.6 um) carries about 15 % of the current with its gate on
vcmfb. MPLQ (382.5 um by 3 um, 1150 um2) carries the other 85 % with its
gate on vbpl, a line from the diode MPQ that MNQ feeds from nct, the same
mirror of the trim master that feeds the CMFB tail, so the fixed part
follows the pair's tail as MT does. Nothing closes a loop through vbpl,
and the fixed parts' gates hold about 7 pF on it. By hand a load's current
error falls to about 0.19 % (0.6 um length and 8 um2 in the small part,
3 um and 1150 um2 in the large one), a third of the old figure.

The CMFB's replica is a quarter of one load in both parts: MPE2 is one
finger of MPL, MPEQ2 four of MPLQ's sixteen fingers on vbpl, and MPCE2 a
quarter of MPC. The replica's current is then an eighth of the two loads'
whatever vbpl sets, and an error of the quiet line only moves the split
between the parts. A replica of the vcmfb part alone would have turned a
1 % error of the quiet line into about 6 % of the replica's current, about
10 mV at the outputs. The part on vcmfb carried 13.8 to 16.2 % of the load
current over the corners and crossings. With only the short parts on it,
vcmfb carries about 50 fF of gate instead of 340 fF, so the 40 um error
pair fits (next section). The tail MT is twice MNCT, about 105 uA, and MPCT
(81.8 um, from 81.4 um) centres the outputs' common mode over the corners.
The search-idle power rises from 2.83 to 3.16 mW at tt.

Figures over mismatch from the trim bench in the held state (``signoff
sim signoff/crossings/laktrim_crossings.toml trim --corner
ss_hot_low,ff_hot_low --samples 24 --seed 6002 -j 2`` and ``signoff sim
signoff/laktrim.toml trim --corner
tt,slow_cold,fast_hot,ss_fast_passives_cold --samples 8 --seed 6002 -j 2``),
before at commit 522b55c and after at commit d7a6dc9:

.. list-table::
   :header-rows: 1

   * - condition
     - draws
     - input offset current before
     - after
   * - ss_hot_low
     - 24
     - sigma 6.87 nA, -10.5 to +15.7 nA
     - sigma 2.13 nA, -3.65 to +4.20 nA
   * - ff_hot_low
     - 24
     - sigma 2.81 nA, -4.54 to +6.61 nA
     - sigma 0.86 nA, -1.29 to +1.60 nA
   * - tt
     - 8
     - sigma 4.06 nA, -4.86 to +7.10 nA
     - sigma 1.08 nA, -1.17 to +1.87 nA
   * - slow_cold
     - 8
     - sigma 4.95 nA, -5.75 to +8.73 nA
     - sigma 1.41 nA, -1.51 to +2.46 nA
   * - fast_hot
     - 8
     - sigma 3.77 nA, -4.53 to +6.65 nA
     - sigma 0.90 nA, -0.97 to +1.59 nA
   * - ss_fast_passives_cold
     - 8
     - sigma 1.74 nA, -2.14 to +3.04 nA
     - sigma 0.53 nA, -0.56 to +0.76 nA

The worst draw at ss_hot_low, 4.2 nA, is 0.21 mV over a 100 ns period on
2 pF. The long fixed parts also raise the output resistance, so the DC gain
rises by 2.4 to 4.5 dB (80.4 dB at tt, 75.7 dB at fast_hot, ``signoff sim
signoff/laktrim.toml ac``). The gain-2 error moves up by 0.02 to 0.04 % with
the smaller finite-gain term, to +0.92 % at ss_fast_passives_cold.

Outputs' common mode spread over mismatch
-----------------------------------------

The CMFB error pair had been narrowed from 40 to 10 um for the common-mode
loop's margin at 1 pF of compensation, and the outputs' common mode then
spread over mismatch with a sigma of 4 to 5.6 mV and reached 15.7 mV off
vcm. Whatever current error the loop is left with at the error pair (the
tail against the replica, the replica against the loads) appears at the
outputs divided by the pair's gm, and the pair's own offset adds to it.
The error pair is 40 um again (ME1, ME2, 1 um long). The tail MT and its
diode MNCT are 4 um long and twice as wide as before (40 and 20 um), and the
replica follows both parts of the loads (previous section). The split load
keeps the loop's margin: the node vcmfb carries about a seventh of its
former gate capacitance. The trim bench now prints the outputs' common mode
against vcm in the held state (output_cm_mv).

.. list-table::
   :header-rows: 1

   * - condition
     - draws
     - outputs' common mode before
     - after
   * - ss_hot_low
     - 24
     - sigma 5.46 mV, -8.4 to +15.7 mV
     - sigma 2.75 mV, -2.7 to +6.9 mV
   * - ff_hot_low
     - 24
     - sigma 5.63 mV, -9.7 to +15.3 mV
     - sigma 2.80 mV, -4.2 to +5.4 mV
   * - tt
     - 8
     - sigma 4.12 mV, -10.3 to +2.7 mV
     - sigma 2.76 mV, -4.7 to +3.7 mV
   * - slow_cold
     - 8
     - sigma 3.98 mV, -10.9 to +2.1 mV
     - sigma 2.73 mV, -4.8 to +3.5 mV
   * - fast_hot
     - 8
     - sigma 4.48 mV, -9.2 to +4.9 mV
     - sigma 2.84 mV, -4.1 to +4.5 mV
   * - ss_fast_passives_cold
     - 8
     - sigma 4.15 mV, -12.6 to +0.6 mV
     - sigma 2.80 mV, -6.0 to +2.6 mV

These come from the runs of the previous section's table. Without mismatch
the common mode sits between -0.86 and +2.42 mV (before, -3.46 to +0.61 mV).
The common-mode loop keeps 65.1 to 68.1 degrees of margin at a crossover of
16.8 to 20.6 MHz at every corner, at 3.0 V and 100 C and at the crossings
(before 58.3 to 62.0 degrees at 19.4 to 24.9 MHz; ``signoff sim
signoff/laktrim.toml cmfb`` and ``signoff sim
signoff/crossings/laktrim_crossings.toml cmfb --corner
ss_hot_low,ff_hot_low,ff_slow_passives_hot`` at commit d7a6dc9).

Common-mode loop bench lost its operating point with a four-finger error pair
-----------------------------------------------------------------------------

With the 40 um error pair drawn in four fingers, the cmfb bench at slow
process, 3.0 V and 100 C found no operating point (``signoff sim
signoff/laktrim.toml cmfb --corner slow_cold --at vdd=3.0 --at temp=100`` at
commit 20d2614). Newton, dynamic and true gmin stepping and source stepping
failed, and the transient operating point stopped at the bias block's QCB.
One-off copies of that deck at supplies 1 mV apart from 2.995 to 3.005 V
failed at 2 of the other 10 points, where the deck of commit 522b55c
converged at all ten. The finger count changes only the junction areas. At
the three failing supplies the deck converged with the pair in one finger,
or 20 um wide in two fingers, and at 3.0 V it converged with the quiet
line's sink 0.6 % wider, so this is the fragile stepping path of
'Common-mode loop bench lost its operating point' and not a fault of the
circuit. With ME1 and ME2 in one finger each, one-off copies of the cmfb
deck converged at all 77 points tried, 11 supplies 1 mV apart around each
of tt, slow_cold, fast_hot, ss_fast_passives_cold, ss_hot_low, ff_hot_low
and ff_slow_passives_hot (commit d7a6dc9). This is a choice made on those
runs, and a stepping path that meets the same stop elsewhere is not
excluded by them.

Output window at 3.0 V and 100 C by the slope of the DC transfer
----------------------------------------------------------------

While the range bench still took its gains from .ac, the window was
checked with a one-off deck made from the ac bench's run at each
condition, outside the project. The inputs' common mode is held at 1.9, 2.0
and 2.1 V against ground (vcm is 2.0 V) through 1 kohm a side. A closed
differential loop finds the input that puts the differential output at the
target, and the loop is then opened and the input stepped 5 mV / A either
side of it, so the gain is the output's change over an exact input step.
The two open-loop points run with reltol 1e-7 in that deck only. The
figure is the gain at +0.4 V and +0.5 V of differential output with the
inputs at 2.1 V, the worst of the three common modes. The nominal circuit is
symmetric, so the negative side was not run.

.. list-table::
   :header-rows: 1

   * - 3.0 V, 100 C
     - 522b55c, 0.4 V
     - 0.5 V
     - split loads (d7a6dc9), 0.4 V
     - 0.5 V
     - and 260 um cascodes (b53c77f), 0.4 V
     - 0.5 V
   * - fast transistors, passives and HBTs
     - 64.88 dB
     - 60.43 dB
     - 67.00 dB
     - 62.02 dB
     - 67.18 dB
     - 62.30 dB
   * - slow transistors, passives and HBTs
     - 67.36 dB
     - 62.66 dB
     - 69.94 dB
     - 64.53 dB
     - 70.11 dB
     - 64.84 dB
   * - slow transistors with fast passives and HBTs
     - 63.87 dB
     - 58.79 dB
     - 65.92 dB
     - 60.32 dB
     - 66.26 dB
     - 60.79 dB

With the inputs at 2.0 V the gain at 0.4 V reads 71.4, 74.2 and 70.0 dB on
the last column. The long fixed parts of the loads raise the PMOS side's
output resistance, which at the low edge of the window is in parallel with
the pair's own, so most of the gain came with the split. Three attempts on
the NMOS cascodes followed, each in that deck at the third condition with
their bias replica MRB scaled with them: 330 um gave 66.69 dB (66.64 dB
with MRB left at 11.2 um), 440 um 66.85 dB, and 260 um 66.26 dB. Each
cascode's capacitance at the pair's collector costs the main loop's phase
margin at ss_fast_passives_cold, 62.18 degrees at 220 um, 62.03 at 260 um and
61.76 at 330 um, against a design target of 62 (one-off copies of the ac
deck), so the cascodes are 260 um and MRB 13.2 um. The gain-2 stage's
error band moves by less than 0.04 % with them.

A 330 um cascode drawn in 48 fingers lost the common-mode loop bench's
operating point at fast_hot and at slow process, 3.0 V and 100 C, in the
way of the previous section's four-finger error pair; in 32 fingers, as
before, it converged. With the final cells the cmfb deck converged at 75 of
77 supplies 1 mV apart around the seven conditions and at every condition's
own supply, where the cells of commit 522b55c converged at 75 of 77 too
(one-off copies at commit b53c77f and 522b55c).

CI over its CPU budget, and KLU
-------------------------------

With the integrator rows, the range bench's six samples a side and the
cancellation's eight replicas, a whole ``signoff run signoff/laktrim.toml``
at commit 80c965f spent about 214 minutes in its ngspice runs, measured
from each run deck's creation to its log's last write on 8 cores with
signoff's default parallelism, and its spec check took 28.3 minutes of
wall time: past the 200 CPU minutes and near the 30 minutes on 8 cores
that CI may take. The whole-circuit runs took 50.6 minutes of it, the trim
bench 35.1, the transfer stair 32.8 and the integrator 22.0.

ngspice here is built with KLU as well as its default sparse solver. Copies
of the run decks of that run at tt, started together, gave: the whole
circuit 293 CPU seconds with KLU against 406 with sparse, with every
printed figure the same except the input current's distance from its
settled value in the fourth digit; the integrator 65 against 85 CPU
seconds, -0.0145677 against -0.014568 mV.

A whole ``signoff run signoff/laktrim.toml`` with KLU set in the decks
built on the trim bench's setup (trim, drift and its span-end forms, degen,
transfer, overload) and in the system, integrator, range, gain2 and startup
decks (commit 4469345) then lost operating points in 18 of 36 trim runs,
half the drift and transfer runs, 19 of 72 degen runs, and some runs of
the range, gain2 and integrator decks, each with 'Transient op failed,
timestep too small' after gmin stepping, among them the integrator at tt,
whose copy had converged. The seven whole-circuit runs and the six
start-up runs converged, with every figure equal to the sparse run's to
five digits or more (the input current's distance from its settled value
to the third), and each whole-circuit run took about 260 instead of 430
seconds of wall time on the loaded machine. Those two decks, which begin
from zero supplies, set KLU (commit afb59bc); every other deck keeps the
sparse solver, and the ac, cmfb, power, rejection and noise decks never
had KLU (the kit notes record that KLU breaks .noise).

Overload bench stopped at ss_hot_low
------------------------------------

In ``make crossings`` at commit e02ac4b the overload bench at slow process,
3.0 V and 100 C with slow passives and HBT (job loops_ss_hot_low) stopped at
9.504 us, 4 ns into the step that takes both inputs from vss to vdd in
10 ns, with the time step at 2.5e-21 s and the trouble at pair unit x4. The
same deck had run through there at commit 0ecfacb, and it ran through at
every CI corner at commit 6b1e900, so the circuit's later changes moved the
solver's path, not its physics. Three attempts, each run with ``signoff sim``
of the overload bench at tt, slow_cold and fast_hot and at the crossings
ss_hot_low, ff_hot_low, ff_slow_passives_hot and ss_fast_passives_cold:

- trapezoidal integration alone: ss_hot_low ran through, but ff_hot_low
  stopped the same way at 9.504 us;
- the two input sweeps as piecewise-linear functions of time in behavioural
  sources, whose corners are not breakpoints, with gear: every crossing ran
  through, but fast_hot stopped at 8.999 us at the bias block's QCB;
- both together: all seven ran through (commit 1284a98).

The deck now uses both, as the whole-circuit deck does for its clock (the
note 'Whole-circuit clock through the overload'). The rows read as before
to within 0.2 mV: overload_vce 0.8902, 0.9045 and 0.8614 V at tt,
slow_cold and fast_hot, and 0.828, 0.812, 0.895 and 0.885 V at the four
crossings. The peak pin current at fast_hot reads 6.08 mA against 5.62 mA
before, since the edges are no longer resolved at fixed breakpoints; it is
printed, not gated.

Void runs in the crossings at commit e02ac4b
--------------------------------------------

``make crossings`` at commit e02ac4b recorded runs with no result, each an
operating point lost with 'Transient op failed, timestep too small': the
trim and drift benches on 1 of 24 draws at tt (seed 3001) and on 2 of 24
trim and 1 of 24 drift draws of seed 17 at ff_hot_low, and the whole-circuit
deck, which uses KLU since commit afb59bc, at ff_hot_low on the nominal
circuit and on 2 of 3 draws at ss_hot_low. The whole-circuit runs at those
crossings had run through with the sparse solver at commit 0ecfacb, so KLU,
chosen on the seven CI runs alone, is the first suspect there. Both stand
in signoff/pending, unresolved. The overload bench's stop at ss_hot_low in
the same record is mended by commit 1284a98 (previous section).
