laktrim drift of the trimmed offset, code found at 27 C and held
.include $ROOT/benches/trim_setup.inc

* the search runs at 27 C whatever the corner: this line follows the
* corner's own .temp
.temp 27

.control
.include $ROOT/benches/drift_measure.inc
.endc
.end
