Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and a second review of the plan added more cases.
Every case below held for the plan, and the first cut carries each fix. The
last column names the test or run that covers it; where that run is not built
yet, the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A beta helper puts Vbe(master) + Vbe(helper), 1.4 to 1.6 V, across
       the trim master, above the 1.2 V limit.
     - serious
     - The master QM is diode-connected with no helper, so its VCE is one Vbe.
     - system bench, row hbt_vce (every HBT of the macro, master included)
   * - R2
     - One npn13G2 a side gives 3.4 to 4.7 mV of offset sigma, because the
       kit draws one area spread per instance; samples then fall outside the
       trim span.
     - serious
     - Q1 and Q2 are 32 separate Nx=1 instances each.
     - trim bench, rows offset_sigma_untrimmed and offset_calibrated
   * - R3
     - At 3.0 V and 0 C the NMOS cascode gate has no room, and the pair
       saturates inside the input range.
     - serious
     - vcm is 2.0 V; the cascode gate is ce + 0.35 V + Vgs(MNC), made by a
       follower on ce, its replica and a replica of MNC (bias block).
     - ac and trim benches at every corner; ac, trim and degen at
       vcm -0.1 and +0.1 V at every crossing (doc/crossings.rst)
   * - R4
     - Under a held +/-0.5 V overload the off pair device drifts up along
       the cascode's subthreshold tail to 1.1 to 1.25 V VCE.
     - serious
     - 1 uA keep-alive sinks on c1 and c2; the switch rail comes from the
       master branch and collapses with the trim current.
     - system bench, 1 us held overload with the loop open (row hbt_vce)
   * - R5
     - A sign search leaves up to one full bit-0 weight, 0.28 to 0.40 mV.
     - serious
     - A half-step element (64 units, I0/2) sits on e2 during the search and
       moves to e1 when done rises.
     - trim bench (row offset_calibrated), system bench (rows
       whole_circuit_typical, whole_circuit_corners)
   * - R6
     - The decision error needs a stated latch offset and integration gain.
     - minor
     - N_amp is 6, an integration gain of 2 pi UGB 600 ns: 400 at the
       slowest UGB, 106 MHz at slow_cold (signoff run at commit 5451e3e).
       The StrongARM's offset sigma is 1.7 mV, so 3 sigma refers to 13 uV
       at the input.
     - StrongARM block bench (20 seeds), system bench with mismatch
   * - R7
     - The current budget left out the trim master (32 x I0).
     - minor
     - The master is in the budget; the search-idle power includes it.
     - power bench, row power
   * - R8
     - With a plain mirror from iref, V_degen spreads 1.78 to 1 over rsil
       corner and temperature and the correction follows rsil.
     - minor
     - The master current comes from iref through a Widlar cell whose R_W is
       two trim units, so V_degen = 8 VT ln(ratio).
     - drift bench at every corner (rows drift_to_cold, drift_to_hot)
   * - R9
     - The drift budget left out the held residual and the PMOS load offset.
     - minor
     - PMOS loads are 54 um2 each; all three terms are in the drift figure.
     - drift bench, 8 samples a corner
   * - R10
     - The CPU count left out the faults and the drawn blocks.
     - minor
     - Circuit faults aim at the short cmfb bench; one system run is timed
       and every bench's CPU is in the README.
     - README, CPU table
   * - R11
     - Code level shifters at vdd pull the switches out of saturation, and a
       bit sees 1.15 to 1.24 V under overload.
     - minor
     - The code and half-step level shifters run from the switch rail.
     - system bench overload and fast steps (row hbt_vce)
   * - R12
     - vcm ahead of vdd forward-biases the input switch's PMOS wells.
     - minor
     - The operating conditions keep vcm and the inputs below vdd + 0.3 V.
     - start-up and system benches ramp vdd first
   * - R13
     - Gates see up to 3.6 V, above the 3.3 V rating.
     - minor
     - Stated in the datasheet (pending); gates that need not swing rail to
       rail run from the switch rail.
     - datasheet, pending
   * - R14
     - cal and amp_rst may power up high while vddd is absent.
     - minor
     - Each level_up is skewed by gate capacitors to power up low. Once
       vddd is up the logic's reset holds both high on purpose (F4).
     - level_up block bench, power-up cases
   * - R15
     - With the loop closed during the search, the input switches hold the
       outputs at vcm and the decision signal vanishes.
     - minor
     - The operating conditions require both inputs undriven while done is
       low: the loop open and any source disconnected (see S3).
     - system bench opens its feedback while done is low
   * - S1
     - At fast_hot with inn at 0.5 V, inp falling from 2.8 to 1.5 V in 10 ns
       leaves c2 high while MNC2 turns off, and only the 1 uA keep-alive
       discharges it, so Q2 sees more than 1.2 V for over 100 ns.
     - serious
     - A diode-connected npn13G2 from each collector to its own emitter
       (QC1, QC2) discharges the collector, which holds VCE near 0.9 V.
     - system bench fast steps across the supply with the other input low
       (row hbt_vce)
   * - S2
     - With inp at vdd and inn at vss, Q1 lifts both emitters to about
       2.9 V while Q2's base sits at 0 V, so Q2's emitter-base junction is
       reverse biased by 2.7 V (fast_hot operating point of the unprotected
       pair).
     - serious
     - A 450 ohm rppd resistor in series with each pin and four anti-parallel
       diode-connected npn13G2 units a direction between the two internal
       bases hold the bases within one diode drop and limit the pin current
       to 3.4 mA. At tt, noise rises from 2.1 to 4.4 nV/rtHz and phase
       margin falls from 84.6 to 77.2 deg (signoff sim at commits 69ffcd4
       and 5d15fbe). The resistors are 225 ohm since the changes for the
       switched-capacitor use (G6 below), and the pin current is up to
       5.8 mA.
     - overload bench (project row vbe_reverse, worst 0.88 V at slow_cold in
       the signoff run at commit 5451e3e)
   * - S3
     - A source left driving the inputs while done is low is shunted only
       through the input switches, so part of it reaches the pair and is
       trimmed in as offset: an operating point at fast_hot with cal high
       and 20 mV through 1 kohm a side left 4.1 mV across the pins.
     - serious
     - Operating rule: both inputs undriven (source disconnected, not only
       the feedback opened) while done is low; the README's operating
       conditions state it and the datasheet will. The system bench follows
       it: its input sources and feedback switches are open until done.
     - system bench (rows whole_circuit_typical, whole_circuit_corners)
   * - S4
     - The 8:1 Widlar cell gave 0.49 V of degeneration at 0 C with no margin
       for the per-instance area spread or fast rsil.
     - serious
     - The Widlar cell was made 2 input units against 24 output units, and
       the trim unit resistor 240 um long; the smallest source kept 0.536 V
       (fast_hot at 0 C, signoff run at commit 5451e3e). The cell is now 4
       against 48 with 24 uA in (see F5).
     - degen bench (project row degeneration, 12 samples at 0 and 100 C on
       every corner)

Review of the first cut
-----------------------

The landed first cut was reviewed against the specification on its own
benches at the crossings of the operating ranges, on other mismatch draws
and with the pair unbalanced by eight emitter units. The cases below are the
ones that this work repairs or covers; F8 and F9 concern the model and the
logic bench, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The master current ran through the rail replica, so at 3.0 V its
       mirror left saturation when hot and V_degen stopped following PTAT; a
       part with about 6 mV of untrimmed offset drifted 9 to 11 uV/C at
       slow_cold.
     - serious
     - MPM feeds the master diode at vb; the rail has its own branch (MPR,
       MR, QR and six rsil units) back to vss. Span-end parts drift 0.35 to
       1.02 uV/C at slow_cold (commit 96d8f87).
     - degen bench, row mirror_margin; drift_plus and drift_minus benches,
       rows drift_plus_cold, drift_plus_hot, drift_minus_cold,
       drift_minus_hot at every corner
   * - F2
     - The span reached only +/- 7.40 mV at slow_cold.
     - moderate
     - V_degen is higher (Widlar 4 against 48 with 24 uA in), which scales
       the whole transfer; the span is 8.49 mV at slow_cold on the
       schematic at commit 96d8f87.
     - transfer bench, row trim_span at every corner (27 C); spans at 0 and
       100 C printed
   * - F3
     - At 3.0 V and 100 C with slow or fast process the output common mode
       settled 15 to 30 mV high, outside the start-up band.
     - moderate
     - The cause was the master falling short of its ratio (F1): the trim
       tail then no longer matched the CMFB tail. With F1 mended the common
       mode sits 0.55 mV from vcm at slow_cold, 3.0 V and 100 C.
     - startup bench, row startup_low_supply_hot (slow_cold and fast_hot at
       3.0 V and 100 C); cm_offset_mv printed
   * - F4
     - Some draws gave no result: a drift operating point failed, and
       whole-circuit runs at slow transistors, fast passives, 3.0 V and 0 C
       stopped in the overload segment or ran over 50 minutes.
     - moderate
     - The trim, drift and degen benches step the search with alter and no
       reparse. The pair's collector rails moved to Metal2, off the emitter
       rails, and the system bench's clock source stops after its cycles
       (design notes, 'Whole-circuit runs stopped in the overload segment').
       The benches that step through operating points try Newton first
       after their first point (commit 680a93e). CI's drift_plus point at
       slow_cold then converges (CI at that commit), and so does the
       fast_hot drift draw below in a one-off run. The last void draw, at
       slow_cold, sat through the reset with its inputs floated down to
       0.74 V and every trim bit saturated; the logic's reset now holds cal
       and amp_rst high, so the inputs sit at vcm and the outputs are
       shorted (commit 14fecaf, design notes, 'Trim bits saturated while
       the macro was held in reset').
     - 24-sample runs of trim, drift and degen at each corner and three
       whole-circuit draws at each crossing, seeds other than CI's
       (doc/crossings.rst, from commit 14fecaf), where every run gave its
       figures and met its rows
   * - F5
     - Slow MOS with fast rsil at 0 C left the smallest source 0.513 V.
     - minor
     - The Widlar cell's input side has four units, so its area spread
       counts half as much, and 24 uA goes in; 0.569 V worst of 12 samples
       at that crossing.
     - degen bench, row degeneration_crossing (at least 0.55 V) at the
       corner ss_fast_passives_cold
   * - F6
     - Both inputs driven together to vdd put 1.09 V on the half-step HBT,
       and no bench drove that mode.
     - moderate
     - The switch rail sits 0.4 to 0.55 V above V_degen + Vgs instead of
       1.0 V, which bounds every bit's collector lower; 0.84 V worst on a
       trim HBT at tt.
     - overload bench (differential and common-mode steps), row
       overload_vce at every corner
   * - F7
     - A rail 1.0 V above V_degen + Vgs left its own source nothing at
       3.0 V and 100 C.
     - serious
     - The replica carries three quarters of V_degen over one Vbe; the
       switches and MR are four times wider and the PMOS mirrors twice as
       wide. MPR keeps 0.39 V at slow_cold, 3.0 V and 100 C.
     - degen bench, row mirror_margin (at least 0.3 V at 3.0 V and 100 C
       on every corner's process)
   * - F8
     - The model's agreement row took the transistors' unity-gain bandwidth
       from another bench's run, which no bench can read, so the row could
       not run.
     - moderate
     - The model bench runs the transistors' ac deck itself at its own
       corner, after the block decks that give the model its parameters;
       the model reads none of the figures it is compared on. The model's
       bandwidth is within 1.3 to 2.5 % of the transistors' at the four
       corners (commit d495d0b). The latch noise is a .noise estimate.
     - model bench, row model_ugb_agreement
   * - F9
     - An integration count one short still calibrates within the offset
       limit in 64 cycles, so a logic bench that checks codes and offsets
       alone passes it.
     - moderate
     - The logic bench compares every output cycle by cycle with a reference
       schedule (synchroniser release, amp_rst and strobe edges, done on
       edge 51). With the count one short, 467 of its 468 cases fail, each
       on done after 45 edges, and none on a wrong code (commit 7c003f3).
     - logic bench, row logic_bench; fault integration_count_short
   * - F10
     - Metal in series with R_D is never extracted and would add 21 to
       28 % to every step.
     - moderate
     - The trim taps (the e1 and e2 pins) sit on R_D's own terminals in the
       drawn pair, and the top level keeps estimated wire loads on e1, e2,
       c1, c2, vb, vbw and wc.
     - input_pair LVS; transfer bench step rows on the extracted pair
   * - F11
     - The span and step targets contradicted each other.
     - moderate
     - Targets of at least 8 mV a side, a mean step of 0.25 to 0.28 mV and
       no step above 0.32 mV at 27 C; at tt on the extracted blocks the mean
       step is 0.270 mV and the largest 0.303 mV (commit aeef108).
     - transfer bench, rows trim_step_mean and trim_step_max at every corner
   * - C1
     - Found by the common-mode overload that F6 asked for: both inputs
       falling from 3.6 V in 10 ns leave the emitters 1.16 V (fast_hot) to
       1.26 V (ff with slow passives, 100 C) above the bases, because the
       collector clamps hold the emitters up.
     - moderate
     - Emitter-base clamps hold it to 0.76 to 0.79 V (commit 80dea93), now
       two units a side (QE1A, QE1B, QE2A, QE2B) because with one the common-mode
       loop bench found no operating point at tt; 0.736 V at fast_hot on the
       drawn pair (commit 0dd479e).
     - overload bench, row vbe_reverse at every corner

Another power-up order was run once outside CI on the extracted blocks,
with a one-off deck made from the start-up bench at commit 24d4751, before
the clamps QE1 and QE2 (iref rising with vdd, vddd and vcm 1 us later): the
outputs settle within
10 mV of vcm in 2.14 us at slow_cold, 1.36 us at fast_hot and 1.47 us at ss
with fast passives and 0 C.

Review of the macro in its switched-capacitor use
-------------------------------------------------

The built macro was reviewed as the residue and integrator amplifier of a
switched-capacitor ADC, and the plan's section on that use was reviewed in
turn. The cases below are the ones this work repairs or covers; those on
the model and the integrator are open elsewhere in the plan. Each new row
runs at every corner and at 3.0 V and 100 C on slow and fast process. The
figures before are from the new benches at commit d765c8e, after at commit
be2a753.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G4, H1
     - The gain held only near zero output: with the inputs 0.1 V above the
       outputs' common mode it fell to 65.4 dB at fast_hot and to 62.9 and
       61.9 dB at slow and fast process, 3.0 V and 100 C, over +/-0.4 V of
       differential output. The pair's VCE and the NMOS cascode share
       about 0.32 V there, and an output common mode apart from vcm does
       not widen a window measured relative to it.
     - serious
     - The NMOS cascodes are four times wider, so at the low end of the
       swing they run in triode as a small resistance and the pair's own
       output resistance holds the gain: 66.5 dB at fast process, 3.0 V
       and 100 C, 68.8 dB at slow (design notes, 'Gain lost at the low
       output'). The datasheet states the range where 66 dB holds.
     - range bench, rows output_range_gain and
       output_range_gain_low_supply_hot
   * - G6, H2
     - A gain-2 stage (Cs 2 pF, Cf 1 pF, 2 pF load) fell 2.1 % short at tt
       and 4.4 % at slow process, 3.0 V and 100 C: the base current that
       accompanies each output's charge, C_out / beta, and the pair's
       base-collector capacitance seen through the cascode, k x Cbc.
     - serious
     - Compensation cut from 6 pF to 1 pF a side, which the halved base
       resistors allow (the second pole was theirs); 14 fF neutralising
       capacitors from each output to its own side's input; 60 fF from each
       input to the opposite collector for k x Cbc. Within 0.9 % at every
       condition, the residue following beta's spread (design notes,
       'Gain-2 stage 2 to 4.4 % low').
     - gain2 bench, rows gain2_error and gain2_error_low_supply_hot
   * - G7
     - Settling to 0.1 % took 36 to 43 ns of the 45 ns amplification phase.
     - moderate
     - The smaller compensation gives 210 to 380 MHz of unity-gain
       bandwidth at 62 degrees or more of phase margin, and a bypass on the
       cascode gate line stops the step from kicking it; 15 to 25 ns.
     - gain2 bench, rows gain2_settling and gain2_settling_low_supply_hot
   * - G2, H4
     - The input current was neither stated nor bounded, and reached
       0.68 uA a pin at slow process, 3.0 V and 100 C, where the slow HBT's
       beta is 285.
     - moderate
     - A replica unit at the pair's density senses its own base current;
       40 times that is split by two matched 1 Mohm resistors to the two
       inputs, returning about 62 % of the base current at every corner
       without a difference between the pins. 0.25 uA worst; the datasheet
       states it and the common-mode shift Ib x T / Cs it causes.
     - trim bench, rows input_bias_current and
       input_bias_current_low_supply_hot
   * - G8
     - No supply or common-mode rejection figure.
     - moderate
     - Benches added: 94 dB or more PSRR and 104 dB or more CMRR at 1 kHz
       over eight mismatch samples at every condition.
     - rejection bench, rows psrr, cmrr and their low-supply hot rows
   * - G5
     - The span row ran on the nominal circuit with 3.7 % of margin.
     - minor
     - The transfer bench runs four mismatch samples at each of its corners
       in CI, and 24 a corner in ``make crossings``. Its span is the reach
       from the mid-scale code, so that a sample's own offset does not count
       (design notes, 'Span row read each sample's own offset'); 8.19 mV at
       worst on four samples at fast_hot.
     - transfer bench, row trim_span (samples)
   * - G9
     - With the clock left running, as on the chip, the whole-circuit run
       at slow_cold calibrated but stopped in the overload segment on a
       time step too small at a pair unit, so no VCE figure came out.
     - moderate
     - Numerical, not electrical: the pulse source's corners are
       breakpoints, after which the step fell below a picosecond and the
       saturated pair's model jumped. The deck's clock is a function of
       time with 1 ns edges and no breakpoints, through the same 100 ohm
       and input buffer, and the deck integrates with the trapezoidal
       rule, since gear locked into a 1.5 ns step cycle at
       ss_fast_passives_cold (design notes, 'Whole-circuit clock through
       the overload'). The clock runs to the end of the run at every corner.
     - system bench, rows calibration_cycles, hbt_vce,
       whole_circuit_typical and whole_circuit_corners

Review of the switched-capacitor circuit
----------------------------------------

The circuit built for the switched-capacitor use was reviewed by reading,
and its findings were run on a copy of the project with another seed's
mismatch draws. The cases below are those this work repairs. Each row runs
at every corner and at 3.0 V and 100 C on slow and fast process, the range
and integrator rows there over 6 mismatch samples. J3 (the second gain range) and J7
(the drawn macro's wiring) belong to later work and are not covered here.
Each figure after names its run's commit; those figures that CI also
makes (the rows' nominal and sampled runs) read the same in CI from a clean
clone at commit 6b1e900.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J5
     - With the HBT's self-heating, whose thermal time constant (about
       5 ns) is shorter than a phase, the .ac gain read above the slope of
       the DC transfer: 66.44 against 65.33 dB at fast process, 3.0 V and
       100 C, 0.4 V of differential output with the inputs 0.1 V above, and
       0.3 to 0.5 dB at zero output.
     - serious
     - The range bench reads every gain from DC operating points 5 mV of
       differential output apart; the ac bench prints the .ac gain and the
       DC slope and states the lower as dc_gain_db (design notes, 'Gain
       read high by .ac where the pair heats', with selft = 0 as the
       evidence).
     - ac bench, row dc_gain; range bench,
       rows output_range_gain and output_range_gain_low_supply_hot
   * - J2
     - The 10 um CMFB error pair spread the outputs' common mode by 5 to
       8 mV sigma over mismatch, up to 11 mV off vcm, and the range bench,
       whose inputs followed the outputs' common mode on the nominal
       circuit, could not see it; by the DC slope the window at fast
       process, 3.0 V and 100 C read 65.05 to 65.48 dB over +/-0.4 V.
     - moderate
     - The loads are split into a short part on the CMFB line (about 15 %
       of the current) and a long part on a quiet line, so the CMFB output
       carries a seventh of its gate capacitance and the 40 um error pair
       is back with 65 degrees or more of common-mode margin; NMOS
       cascodes 260 um. The range bench holds the inputs' common mode at
       vcm - 0.1, vcm and vcm + 0.1 V and prints the outputs' common-mode
       offset. Over six samples at 3.0 V and 100 C: 67.37 dB at worst at
       fast process and 70.60 dB at slow (commit 36866e5), outputs within
       4.1 mV of vcm (design notes, 'Loads split between vcmfb and a quiet
       line', 'Outputs' common mode spread over mismatch').
     - range bench, rows output_range_gain and
       output_range_gain_low_supply_hot
   * - J1, H3
     - The two pins' base currents differ by the PMOS loads' current
       mismatch over beta, which the common-mode cancellation leaves
       alone: 24 draws at slow process, 3.0 V and 100 C gave -11.8 to
       +14.4 nA, 0.72 mV a 100 ns period on 2 pF for the worst draw.
     - serious
     - The cause was confirmed on the project's own draws with one model
       group plain at a time (only the hv MOS moved the spread). The long
       part of each load (382.5 um by 3 um) carries 85 % of its current,
       which cuts the offset current's sigma about three times: 2.13 nA at
       slow process, 3.0 V and 100 C over 24 draws (commit d7a6dc9; design
       notes, 'Input offset current from the PMOS loads'). The integrator bench (Cs 2 pF,
       Cf 4 pF of unit MIM capacitors, the kit's switches) runs the held
       code for eight periods; its top-plate switches are sized for the
       switch charge's share of the budget (design notes, 'Integrator
       error from the input currents and the switches'). 0.021 mV at
       worst on the nominal circuit and 0.28 mV at worst over six samples
       at each of slow and fast process, 3.0 V and 100 C (commit
       a3436fb); 0.49 mV at worst over 24 draws at each of the five
       crossings (``make crossings`` at commit e02ac4b).
     - integrator bench, rows integrator_error and
       integrator_error_low_supply_hot; trim bench prints
       input_offset_current_na
   * - J4
     - The cancellation's mirror charged its gates with the replica's base
       current, so 1 us after done each pin still drew two to three times
       its settled current.
     - minor
     - Eight replica units and a x5 mirror: the input current settles to
       1 % within 3.4 us of the supply ramp at every corner and crossing,
       and 1 us after done each pin lies within 0.01 % of the held state's
       operating point, run by the same deck (design notes, 'Input current
       still settling when calibration ends'; commit 8097f8d).
     - system bench, rows input_current_at_done and
       input_current_settled_at_done
   * - J6
     - One of 24 draws of another seed at ff, 3.0 V, 100 C with fast
       passives and HBT lost its operating point at a trial code on
       singular matrices at dummy HBTs' internal nodes, and the search went
       on to 1.69 mV.
     - moderate
     - The dummies of the pair and the trim array had every terminal on
       vss, where the self-heating model met badly scaled matrices; their
       collector, base and emitter now go to a bias net (design notes,
       'Dummy HBTs on vss lost operating points'). The model bench's swing
       deck, whose operating point from scratch with one side of the pair
       cut off met the same kind of matrix at fast_hot, walks each side out
       from balance. The 24 draws of the failing seed run in ``make
       crossings`` (the crossings record, job draws_ff_hot_low). At commit
       e02ac4b 2 of 24 trim draws and 1 drift draw of that seed, and 1 of
       24 draws at tt, still lost their operating point, so the case is
       open and stands in signoff/pending.
     - trim and drift benches at ff_hot_low in ``make crossings``; model
       bench, row model_ugb_agreement
