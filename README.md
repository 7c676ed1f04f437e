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
  inp -RB- Q1 x32  (clamps QC1/QC2)  Q2 x32 -RB- inn     RB 500 ohm, diode
                                                           clamp between bases    input_switch shorts
     e1 ------+--- R_D/2 --ce-- R_D/2 +------ e2           inp/inn to vcm
              |                       |
      +-------+-----------------------+-------+
      | trim_array: bits 0..5 and a half step,|   master QM from iref
      | each steered to e1 or e2, rsil units  |   through a Widlar cell
      +---------------------------------------+
  outp/outn -> strongarm -> level_down -> laktrim_cal (SAR at vddd)
  laktrim_cal -> level_up (vdd) -> cal, amp_rst, strobe
  laktrim_cal -> level_up (switch rail) -> code and half step
```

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
offset. Each input pin has about 500 ohm in series and a diode clamp to the
other input behind it, so a full-range overload draws up to about 3.4 mA. Gates of the hv devices see
up to 3.6 V at the top of the supply range, above their 3.3 V rating.

## Results

RESULTS_TABLE

## Running it

The project needs the sign-off command `signoff`, which is installed on the
machine and not part of the project. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending with its reason. The project also needs xschem,
ngspice 45 with the d_cosim Icarus shim (ivlng), Icarus Verilog 13, Tcl 8.6,
make and the ihp-sg13g2 PDK under `PDK_ROOT`.

| command | what it does |
|---|---|
| `make system` | builds everything and runs the main job, the whole-circuit calibration at typical with no mismatch; it prints the cycles to done, the code and the closed-loop offset |
| `make check` | builds everything, runs the tests of the project's own code (`N passed, N failed`), then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make blocks` runs the block benches in benches/blocks (StrongARM, level
shifters, logic in d_cosim); they are design benches and are not part of CI.

CPU_TABLE

## Layout of the project

| path | contents |
|---|---|
| cells/ | leaf schematics (xschem), the top levels laktrim.spice and laktrim_core.spice, the logic wrapper laktrim_logic.spice, and the scripts that type out the two regular arrays (input_pair.tcl, trim_array.tcl) |
| rtl/ | laktrim_cal, the calibration logic |
| benches/ | the sign-off benches and the block benches |
| scripts/ | Tcl measurement code used by the benches |
| tests/ | tests of the measurement code and the logic, and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |
