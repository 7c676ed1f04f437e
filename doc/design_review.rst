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
     - ac and trim benches at every corner; the runs at vcm -0.1 and +0.1 V
       with 3.0 V at fast_hot are pending (crossings)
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
     - Each level_up is skewed by gate capacitors to power up low.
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
       and 5d15fbe).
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
     - The Widlar cell is 2 input units against 24 output units, and the
       trim unit resistor is 240 um long; the smallest source keeps 0.536 V
       (fast_hot at 0 C, signoff run at commit 5451e3e).
     - degen bench (project row degeneration, 12 samples at 0 and 100 C on
       every corner)
