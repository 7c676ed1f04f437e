laktrim drift near the end of the trim span, untrimmed offset about -6 mV
.include $ROOT/benches/trim_setup.inc

* the search runs at 27 C whatever the corner: this line follows the
* corner's own .temp
.temp 27

.control
* eight unit areas more on Q1, 40 against 32, as a real emitter-area
* offset: VT ln(40/32), about -6 mV at 27 C, scaling with absolute temperature
.include $ROOT/build/bench/imbalance_minus.inc
.include $ROOT/benches/trim_held.inc
op
* later operating points try Newton first and fall back to gmin stepping
option noopiter=0
let untrimmed_mv = 1e3 * (v(inp) - v(inn))
echo "untrimmed_mv = $&untrimmed_mv"

.include $ROOT/benches/drift_measure.inc
.endc
.end
