# laktrim

laktrim is a fully differential telescopic-cascode OTA hard macro on IHP
SG13G2 that nulls its own input offset at power-up. An npn13G2 input pair
sits under sg13_hv NMOS cascodes with an sg13_hv PMOS cascode load, and a
resistive-sense CMFB holds the outputs at vcm. The tail of the pair is a
six-bit array of emitter-degenerated npn13G2 current sources whose weights
are set by rsil unit ratios, each bit steered to one emitter or the other.
At power-up a successive-approximation search in SystemVerilog, deciding
through a StrongARM latch, finds the code that nulls the offset and holds it.
The macro serves as the residue and integrator amplifier of an on-die
telemetry ADC.

```
                         vdd
              +-----------+-----------+
           MPL1  (loads, from CMFB)  MPL2
           MPC1                      MPC2
  outn <------+                       +------> outp      cmfb senses outp/outn
           MNC1  (gates ce+0.35V+Vgs) MNC2                and drives MPL1/MPL2
     c1 ------+   1 uA keep-alive     +------ c2
  inp -RB- Q1 x32  (clamps QC1/QC2)  Q2 x32 -RB- inn    input_switch shorts
     e1 ------+--- R_D/2 --ce-- R_D/2 +------ e2           inp/inn to vcm; RB is
              |                       |                    450 ohm, with a diode
              |                       |                    clamp between bases
      +-------+-----------------------+-------+
      | trim_array: bits 0..5 and a half step,|   Widlar cell and master QM,
      | each steered to e1 or e2, rsil units; |   fed from iref through the
      | switch rail replica MR, QR            |   bias mirrors
      +---------------------------------------+
  outp/outn -> strongarm -> level_down -> laktrim_cal (SAR at vddd)
  laktrim_cal -> level_up (vdd) -> cal, amp_rst, strobe
  laktrim_cal -> level_up (switch rail) -> code and half step
```

The input pair and the trim array are drawn in Magic Tcl (layout/), and
every run of the macro simulates their extracted netlists. The other blocks
are xschem schematics, simulated with estimated wire loads on the nets
between the blocks.

| drawn block | size | area | picture |
|---|---|---|---|
| input_pair | 80.80 x 74.66 um | 6,033 um2 | doc/input_pair.png |
| trim_array | 127.30 x 344.99 um | 43,917 um2 | doc/trim_array.png |

The pair's 64 units sit in an 8 x 8 common centroid inside a ring of
shorted dummies, with R_D on the axis and the trim taps on R_D's own
terminals. The trim array's 136 rsil units lie in one field of equal strips,
each chain spread symmetrically about the MSB's unit at the centre.

## Results

Figures from `signoff run signoff/laktrim.toml` at commit 5451e3e, every block
as a schematic (no layout is extracted yet). Each cell is the worst value at
that corner; rows with mismatch samples give the worst sample. tt is typical
process, 3.3 V and 27 C; slow_cold is slow process, 3.0 V and 0 C; fast_hot is
fast process, 3.6 V and 100 C. The last two rows are the project's own.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| dc_gain | at least 66 dB | 77.0 | 78.3 | 73.3 | met |
| unity_gain_bandwidth | at least 40 MHz | 122.4 | 106.2 | 121.3 | met |
| phase_margin | at least 55 deg | 77.2 | 77.1 | 78.4 | met |
| cmfb_phase_margin | at least 45 deg | 70.5 | 72.0 | 67.8 | met |
| offset_calibrated (12 samples) | at most 0.5 mV | 0.123 | 0.129 | 0.160 | met |
| drift_to_cold (8 samples) | at most 4 uV/C | 0.42 | 1.64 | 0.64 | met |
| drift_to_hot (8 samples) | at most 4 uV/C | 0.57 | 1.81 | 0.72 | met |
| calibration_cycles | at most 64 cycles | 51 | 51 | 51 | met |
| power | at most 6.6 mW | 2.59 | not run | not run | met (typical only) |
| input_noise | at most 8 nV/rtHz | 4.40 | 4.37 | 4.80 | met |
| offset_sigma_untrimmed (24 samples) | at most 2 mV | 0.873 | not run | not run | met |
| hbt_vce | at most 1.2 V | 0.873 | 0.936 | 0.755 | met |
| whole_circuit_typical (3 samples) | at most 0.5 mV | 0.147 | not run | not run | met |
| whole_circuit_corners | at most 0.5 mV | 0.023 | 0.029 | 0.030 | met |
| startup | at most 3 us | 1.45 | 2.39 | 1.02 | met |
| model_ugb_agreement | at most 10 % | not built | | | pending |
| logic_bench | no failure | not built | | | pending |
| logic_reset | no unknown output | not built | | | pending |
| flow_setup_slack | at least 0 ns | not built | | | pending |
| flow_hold_slack | at least 0 ns | not built | | | pending |
| flow_route_violations | none | not built | | | pending |
| degeneration (12 samples at 0 C and 100 C) | at least 0.5 V | 0.552 | 0.545 | 0.536 | met |
| vbe_reverse | at most 1.0 V | 0.850 | 0.876 | 0.786 | met |

The verdict of that run is SIGNOFF OPEN: every row built is met, and the six
rows of the model, the logic bench, the reset test and the flow stand in
signoff/pending with the drawn blocks, the layout and logic faults and the
datasheet. The main job at tt with no mismatch (`make system`) found code 32
in 51 cycles and held an offset of 0.023 mV.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | 0 V | ground and substrate |
| inp, inn | input | vcm +/- 0.1 V in operation, vss to vdd without harm | amplifier inputs |
| outp, outn | output | 1.85 V to vdd - 0.55 V | outputs, 2 pF load each |
| vcm | input | 2.0 V | output common mode and the shorted inputs' level during calibration |
| iref | input | 20 uA into the pin | bias reference |
| clk | input | vddd | 10 MHz calibration clock |
| rst_n | input | vddd | low resets, the rising edge starts calibration |
| done | output | vddd | high once the code is found and held |
| trim0 to trim5 | output | vddd | the code found |

vdd rises first, vddd, vcm and iref follow within 1 us, and rst_n stays low
for 3 us after that. While done is low both inputs must be undriven: the loop
around the macro open and any signal source disconnected, because the input
switches only shunt the inputs to vcm and a driven input would be trimmed in as
offset. Each input pin has about 450 ohm in series and a diode clamp to the
other input behind it, so a full-range overload draws up to about 3.4 mA. Gates of the hv devices see
up to 3.6 V at the top of the supply range, above their 3.3 V rating.

## Running it

The project needs the sign-off command `signoff`, which is installed on the
machine and not part of the project. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending with its reason. The project also needs xschem,
Magic 8.3, ngspice 45 with the d_cosim Icarus shim (ivlng), Icarus Verilog
13, Tcl 8.6, make and the ihp-sg13g2 PDK under `PDK_ROOT`.

| command | what it does |
|---|---|
| `make system` | builds everything and runs the main job, the whole-circuit calibration at typical with no mismatch; it prints the cycles to done, the code and the closed-loop offset |
| `make check` | builds everything, runs the tests of the project's own code (`N passed, N failed`) and the project's own LU.b and wide-metal measure on both drawn blocks, then `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the input pair and the trim array into build/gds (never committed) |
| `make crossings` | runs the benches at the crossings of the operating ranges and the long mismatch runs, outside CI, and writes doc/crossings.rst |

Three configurations are signed off: signoff/laktrim.toml holds every row of
the specification's table and the project's own rows, and runs them on the
extracted drawn blocks; signoff/input_pair.toml and signoff/trim_array.toml
hold each drawn block's DRC, LVS, extraction and its own row (the pair's
VCE under full-range input steps, the array's degeneration at 0 and 100 C).
signoff/crossings/laktrim_crossings.toml adds the crossings as corners for
`make crossings` and is not part of CI.

`make blocks` runs the block benches in benches/blocks (StrongARM, level
shifters, logic in d_cosim); they are design benches and are not part of CI.

CPU time of one run of each bench at tt with no mismatch, from
`/usr/bin/time signoff sim CONFIG BENCH --corner tt --samples 0 -j 1` at
commit 6c4e733 (user seconds of the whole command, which includes signoff
extracting the drawn blocks; one ngspice thread a run):

| bench | configuration | CPU s | what it runs |
|---|---|---|---|
| ac | laktrim | 12.3 | .ac, differential gain, bandwidth and loop phase margin |
| cmfb | laktrim | 9.6 | .ac of the common-mode loop broken at the CMFB output |
| noise | laktrim | 9.5 | .noise at 1 MHz |
| power | laktrim | 13.7 | 3 us transient in the held state |
| startup | laktrim | 67.3 | supply ramp and settling of bias and common mode, at the corner and at 3.0 V and 100 C (two runs) |
| trim | laktrim | 23.1 | search on the transistors with ideal decisions, closed-loop offset |
| drift | laktrim | 24.1 | search at 27 C, offset at 0 and 100 C with the code held |
| drift_plus, drift_minus | laktrim | 33.8, 33.5 | the same with the pair unbalanced by eight unit areas either way |
| transfer | laktrim | 139.7 | closed-loop offset at all 64 codes (transient, 100 ns a code), spans at 0 and 100 C |
| degen | laktrim | 9.8 | operating point of every trim source, mirror margins at 3.0 V and 100 C |
| overload | laktrim | 57.2 | 11.5 us transient of differential and common-mode input overload |
| system | laktrim | 334.7 | whole circuit with the logic through d_cosim: power-up, calibration, closed-loop offset, overload |
| pair | input_pair | 24.0 | the drawn pair in the core, each input stepped across the supply in 10 ns |
| array | trim_array | 3.5 | operating point of the drawn array alone, fed by the bias block |

## Layout of the project

| path | contents |
|---|---|
| cells/ | leaf schematics (xschem), the top levels laktrim.spice and laktrim_core.spice, the logic wrapper laktrim_logic.spice, and the scripts that type out the two regular arrays (input_pair.tcl, trim_array.tcl) |
| layout/ | the Magic Tcl scripts that draw the input pair and the trim array, and their shared drawing steps |
| rtl/ | laktrim_cal, the calibration logic |
| benches/ | the sign-off benches and the block benches |
| scripts/ | Tcl measurement code used by the benches, the LU.b and wide-metal measure, the layout picture script and the crossing runner |
| tests/ | tests of the project's own code and the logic, their drawn and written cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review, the design notes, the crossing record and the layout pictures |
