laktrim drift near the end of the trim span, untrimmed offset about +6 mV
.include $ROOT/benches/trim_setup.inc

* the search runs at 27 C whatever the corner: this line follows the
* corner's own .temp
.temp 27

.control
* eight extra unit areas on Q2, 40 against 32, as a real emitter-area
* offset: VT ln(40/32), about +6 mV at 27 C, scaling with absolute temperature
alter @q.xdut.xpair.xq2_0.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq2_1.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq2_2.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq2_3.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq2_4.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq2_5.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq2_6.qnpn13g2[area] = 2
alter @q.xdut.xpair.xq2_7.qnpn13g2[area] = 2
.include $ROOT/benches/trim_held.inc
op
let untrimmed_mv = 1e3 * (v(inp) - v(inn))
echo "untrimmed_mv = $&untrimmed_mv"

.include $ROOT/benches/drift_measure.inc
.endc
.end
