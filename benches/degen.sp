laktrim trim array degeneration of every source, and mirror headroom
.include $ROOT/benches/trim_setup.inc

.control
.include $ROOT/benches/trim_held.inc
op
* later operating points try Newton first and fall back to gmin stepping
option noopiter=0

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

* saturation margin, drain-source voltage less the model's saturation
* voltage, of every mirror that feeds the trim, its Widlar cell or the
* switch rail, at the low supply and the hot end on this corner's process
alter vdd dc = 3.0
option temp = 100
op
let master_margin_v = v(vdd) - v(xdut.vb) - @n.xdut.xbias.xmpm.nsg13_hv_pmos[vdss]
let rail_margin_v = v(vdd) - v(xdut.vsw) - @n.xdut.xbias.xmpr.nsg13_hv_pmos[vdss]
let widlar_in_margin_v = v(vdd) - v(xdut.vbw) - @n.xdut.xbias.xmpwi.nsg13_hv_pmos[vdss]
let widlar_out_margin_v = v(xdut.xbias.pw) - v(xdut.wc) - @n.xdut.xbias.xmncw.nsg13_hv_nmos[vdss]
let reference_margin_v = v(xdut.xbias.pb) - @n.xdut.xbias.xmnpb.nsg13_hv_nmos[vdss]
echo "master_margin_v = $&master_margin_v"
echo "rail_margin_v = $&rail_margin_v"
echo "widlar_in_margin_v = $&widlar_in_margin_v"
echo "widlar_out_margin_v = $&widlar_out_margin_v"
echo "reference_margin_v = $&reference_margin_v"
let margins = vector(5)
let margins[0] = master_margin_v
let margins[1] = rail_margin_v
let margins[2] = widlar_in_margin_v
let margins[3] = widlar_out_margin_v
let margins[4] = reference_margin_v
let mirror_margin_v = vecmin(margins)
echo "mirror_margin_v = $&mirror_margin_v"
.endc
.end
