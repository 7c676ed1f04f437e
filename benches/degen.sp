laktrim trim array degeneration of every source
.include $ROOT/benches/trim_setup.inc

.control
* held state after done, loop closed at mid-scale
alterparam half=1
alterparam cal=0
alterparam rfb=1k
reset
op

let bit0_v = v(xdut.xtrim.be0)
let bit1_v = v(xdut.xtrim.be1)
let bit2_v = v(xdut.xtrim.be2)
let bit3_v = v(xdut.xtrim.be3)
let bit4_v = v(xdut.xtrim.be4)
let bit5_v = v(xdut.xtrim.be5)
let half_v = v(xdut.xtrim.eh)
let master_v = v(xdut.xtrim.em)
echo "bit0_v = $&bit0_v"
echo "bit1_v = $&bit1_v"
echo "bit2_v = $&bit2_v"
echo "bit3_v = $&bit3_v"
echo "bit4_v = $&bit4_v"
echo "bit5_v = $&bit5_v"
echo "half_v = $&half_v"
echo "master_v = $&master_v"

* smallest over the six bits and the half step
let sources = vector(7)
let sources[0] = bit0_v
let sources[1] = bit1_v
let sources[2] = bit2_v
let sources[3] = bit3_v
let sources[4] = bit4_v
let sources[5] = bit5_v
let sources[6] = half_v
let min_v = vecmin(sources)
echo "min_v = $&min_v"
.endc
.end
