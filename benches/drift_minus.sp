laktrim drift near the end of the trim span, untrimmed offset about -6 mV
.include $ROOT/benches/trim_setup.inc

* the search runs at 27 C whatever the corner: this line follows the
* corner's own .temp
.temp 27

.control
* eight extra unit areas on Q1, 40 against 32, as a real emitter-area
* offset: VT ln(40/32), about -6 mV at 27 C, scaling with absolute temperature
alter @q.xdut.xpair.xq1_0.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq1_1.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq1_2.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq1_3.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq1_4.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq1_5.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq1_6.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq1_7.qnpn13g2[area] = 2
.include $ROOT/benches/trim_held.inc
op
let untrimmed_mv = 1e3 * (v(inp) - v(inn))
echo "untrimmed_mv = $&untrimmed_mv"

.include $ROOT/benches/drift_measure.inc
.endc
.end
