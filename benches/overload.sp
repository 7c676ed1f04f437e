laktrim input overload over the full pin range, loop open, code held
.include $ROOT/benches/trim_setup.inc

* each input through 50 ohm: one rises slowly from vss to vdd and falls back
* in 10 ns while the other stays at vss, then the two swap; then both
* together, slowly up, down and up again in 10 ns, and slowly back down.
* Functions of time and trapezoidal integration, since with the sources'
* corners as breakpoints, or with gear, the step fell to 1e-21 s at a
* saturated HBT at some corners.
bsp sp 0 v = pwl(time, 0, 0, 1u, 0, 2u, {vdd}, 3u, {vdd}, 3.01u, 0, 7u, 0, 8u, {vdd},
+ 9u, {vdd}, 9.01u, 0, 9.5u, 0, 9.51u, {vdd}, 10u, {vdd}, 11u, 0)
bsn sn 0 v = pwl(time, 0, 0, 4u, 0, 5u, {vdd}, 6u, {vdd}, 6.01u, 0, 7u, 0, 8u, {vdd},
+ 9u, {vdd}, 9.01u, 0, 9.5u, 0, 9.51u, {vdd}, 10u, {vdd}, 11u, 0)
rsp sp inp 50
rsn sn inn 50

* every HBT's collector and emitter, and what the lines below use
.include $ROOT/build/bench/core_hbt_save.inc
.save v(inp) v(inn) bsp#branch bsn#branch

.control
* held state after done, loop open
alter vhalf dc = 1
alter vcal dc = 0
option method=trap
tran 2n 11.5u
set wr_singlescale
set wr_vecnames
wrdata overload.dat all

* reverse bias of the pair's emitter-base junctions (emitter above base) and
* the spread between the two internal bases, the clamp's own reverse bias
let rev1 = v(xdut.e1) - v(xdut.xpair.b1)
let rev2 = v(xdut.e2) - v(xdut.xpair.b2)
let spread = abs(v(xdut.xpair.b1) - v(xdut.xpair.b2))
let rev1_max = vecmax(rev1)
let rev2_max = vecmax(rev2)
let spread_max = vecmax(spread)
let worst = vector(3)
let worst[0] = rev1_max
let worst[1] = rev2_max
let worst[2] = spread_max
let vbe_reverse_max_v = vecmax(worst)
let pin_ma = 1e3 * abs(bsp#branch)
let pin_ma2 = 1e3 * abs(bsn#branch)
let pin_max_ma = vecmax(pin_ma)
let pin2_max_ma = vecmax(pin_ma2)
echo "rev1_max = $&rev1_max"
echo "rev2_max = $&rev2_max"
echo "spread_max = $&spread_max"
echo "vbe_reverse_max_v = $&vbe_reverse_max_v"
echo "inp_ma_max = $&pin_max_ma"
echo "inn_ma_max = $&pin2_max_ma"
.endc
.end
