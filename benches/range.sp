laktrim incremental gain over the output range
.include $ROOT/cells/laktrim_core.spice

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_src 0 2.0
rcm vcm_src vcm 100
iref 0 iref 20u

* calibration idle, code at mid-scale
vlow low 0 0
vhigh high 0 {vddd}
xb_cal cal low vddd 0 sg13g2_buf_1
xb_rst amp_rst low vddd 0 sg13g2_buf_1
xb_stb strobe low vddd 0 sg13g2_buf_1
xb_t0 t0 low vddd 0 sg13g2_buf_1
xb_t1 t1 low vddd 0 sg13g2_buf_1
xb_t2 t2 low vddd 0 sg13g2_buf_1
xb_t3 t3 low vddd 0 sg13g2_buf_1
xb_t4 t4 low vddd 0 sg13g2_buf_1
xb_t5 t5 high vddd 0 sg13g2_buf_1
xb_half half high vddd 0 sg13g2_buf_1
xdec_load dec_buf decision vddd 0 sg13g2_buf_1

xdut vdd vddd 0 inp inn outp outn vcm iref
+ cal amp_rst strobe t0 t1 t2 t3 t4 t5 half decision laktrim_core

* DC loop through the inductors, signal through the capacitors. The two
* halves of the differential source give inp = outn + shift + vd/2 and
* inn = outp + shift - vd/2, so vod = vd - vid and the inputs' common mode
* sits shift above the outputs'.
lfp outn fp 1e9
lfn outp fn 1e9
vdiffp fpd fp 0
vdiffn fnd fn 0
vshiftp fps fpd 0
vshiftn fns fnd 0
rsp fps inp 1k
rsn fns inn 1k
cfp fp sp 1
cfn fn sn 1
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
cloadp outp 0 2p
cloadn outn 0 2p

.control
option keepopinfo
setplot new
set results = $curplot
set grid = ( -0.8 -0.65 -0.5 -0.4 -0.3 0 0.3 0.4 0.5 0.65 0.8 )
let points = 11
let middle = 5
let floor_db = 66
let vod_all = vector(3 * points)
let gain_all = vector(3 * points)
let point = 0

* gain at every grid point, inputs below, at and above the outputs' common mode
foreach shift -0.1 0 0.1
  alter vshiftp dc = $shift
  alter vshiftn dc = $shift
  foreach vd $grid
    let half_p = $vd / 2
    let half_n = -$vd / 2
    alter vdiffp dc = $&half_p
    alter vdiffn dc = $&half_n
    ac lin 1 100 100
    * Newton from the junction guess never converges on this netlist, so
    * noopiter stays set, and every point after the first gives up a gmin
    * step after 20 iterations rather than 50, which saves a third of its time
    option itl2=20
    let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    set gain_text = "$&gain_db"
    set ac_plot = $curplot
    setplot previous
    let vod = v(outp) - v(outn)
    set vod_text = "$&vod"
    destroy $curplot
    destroy $ac_plot
    setplot $results
    let vod_all[point] = $vod_text
    let gain_all[point] = $gain_text
    let point = point + 1
  end
end

* gain at vod = -0.5, -0.4, 0, 0.4 and 0.5 on each curve, interpolated over
* the few tenths of a millivolt that vod sits off the grid
let at_target = vector(15)
let at_found = vector(15) * 0
let row = 0
let curve = 0
while curve < 3
  let first = curve * points
  foreach target -0.5 -0.4 0 0.4 0.5
    let index = first
    while index < first + points - 1
      if vod_all[index] <= $target & vod_all[index + 1] >= $target
        let step = (gain_all[index + 1] - gain_all[index]) / (vod_all[index + 1] - vod_all[index])
        let at_target[row] = gain_all[index] + step * ($target - vod_all[index])
        let at_found[row] = 1
      end
      let index = index + 1
    end
    let row = row + 1
  end
  let curve = curve + 1
end

* smallest gain over |vod| <= 0.4 on each curve: the grid points inside and
* the two ends
let inside_min = vector(3)
let curve = 0
while curve < 3
  let first = curve * points
  let lowest = at_target[curve * 5 + 1]
  if at_target[curve * 5 + 3] < lowest
    let lowest = at_target[curve * 5 + 3]
  end
  let index = first
  while index < first + points
    if abs(vod_all[index]) < 0.4 & gain_all[index] < lowest
      let lowest = gain_all[index]
    end
    let index = index + 1
  end
  let inside_min[curve] = lowest
  let curve = curve + 1
end

* first fall to the floor going out from zero on each side of each curve,
* from the grid alone (1 V where the curve never falls)
let cross_coarse = vector(6) * 0 + 1
let cross_inner = vector(6) * 0 - 1
let curve = 0
while curve < 3
  let first = curve * points
  let side = 0
  while side < 2
    let slot = 2 * curve + side
    let direction = 2 * side - 1
    let index = first + middle
    if gain_all[index] <= floor_db
      let cross_coarse[slot] = abs(vod_all[index])
    end
    while cross_inner[slot] < 0 & cross_coarse[slot] = 1 & index + direction >= first & index + direction < first + points
      let next = index + direction
      if gain_all[next] <= floor_db
        let part = (gain_all[index] - floor_db) / (gain_all[index] - gain_all[next])
        let cross_coarse[slot] = abs(vod_all[index] + part * (vod_all[next] - vod_all[index]))
        let cross_inner[slot] = index
      end
      let index = next
    end
    let side = side + 1
  end
  let curve = curve + 1
end

* One more point at each coarse crossing within 20 mV of the smallest, and
* vod at the floor from the quadratic in gain through that point and the two
* grid points around it. The curves bend sharply there, and a straight line
* across a grid step of 0.15 V misplaces the crossing by about 20 mV.
let cross_fine = cross_coarse
let nearest = vecmin(cross_coarse)
let slot = 0
while slot < 6
  if cross_inner[slot] >= 0 & cross_coarse[slot] <= nearest + 0.02
    let curve = floor(slot / 2)
    let direction = 2 * (slot - 2 * curve) - 1
    let inner = cross_inner[slot]
    let outer = inner + direction
    let shift_now = 0.1 * curve - 0.1
    let half_p = direction * cross_coarse[slot] / 2
    let half_n = -half_p
    alter vshiftp dc = $&shift_now
    alter vshiftn dc = $&shift_now
    alter vdiffp dc = $&half_p
    alter vdiffn dc = $&half_n
    ac lin 1 100 100
    let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    set gain_text = "$&gain_db"
    set ac_plot = $curplot
    setplot previous
    let vod = v(outp) - v(outn)
    set vod_text = "$&vod"
    destroy $curplot
    destroy $ac_plot
    setplot $results
    let x0 = vod_all[inner]
    let g0 = gain_all[inner] - floor_db
    let x1 = $vod_text
    let g1 = $gain_text - floor_db
    let x2 = vod_all[outer]
    let g2 = gain_all[outer] - floor_db
    let term0 = x0 * g1 * g2 / ((g0 - g1) * (g0 - g2))
    let term1 = x1 * g0 * g2 / ((g1 - g0) * (g1 - g2))
    let term2 = x2 * g0 * g1 / ((g2 - g0) * (g2 - g1))
    let cross = term0 + term1 + term2
    if (cross - x0) * (cross - x2) > 0
      if g1 > 0
        let cross = x1 + g1 / (g1 - g2) * (x2 - x1)
      else
        let cross = x0 + g0 / (g0 - g1) * (x1 - x0)
      end
    end
    let cross_fine[slot] = abs(cross)
  end
  let slot = slot + 1
end

* figures, each printed only when every value it rests on was found
if vecmin(at_found) = 1
  let gain_min_db_below = inside_min[0]
  let gain_min_db_at = inside_min[1]
  let gain_min_db_above = inside_min[2]
  let gain_min_db = vecmin(inside_min)
  let edges = vector(6)
  let edges[0] = at_target[0]
  let edges[1] = at_target[4]
  let edges[2] = at_target[5]
  let edges[3] = at_target[9]
  let edges[4] = at_target[10]
  let edges[5] = at_target[14]
  let gain_edge_db = vecmin(edges)
  let gain_zero_db = at_target[7]
  echo "gain_min_db = $&gain_min_db"
  echo "gain_min_db_below = $&gain_min_db_below"
  echo "gain_min_db_at = $&gain_min_db_at"
  echo "gain_min_db_above = $&gain_min_db_above"
  echo "gain_edge_db = $&gain_edge_db"
  echo "gain_zero_db = $&gain_zero_db"
end

* When no curve falls to the floor inside the sweep, range_v is the
* sweep's end (the smallest |vod| reached at +/-0.8 V) and the true range
* lies beyond it.
let ends = vector(6)
let ends[0] = abs(vod_all[0])
let ends[1] = abs(vod_all[points - 1])
let ends[2] = abs(vod_all[points])
let ends[3] = abs(vod_all[2 * points - 1])
let ends[4] = abs(vod_all[2 * points])
let ends[5] = abs(vod_all[3 * points - 1])
let range_v = vecmin(cross_fine)
if vecmin(ends) < range_v
  let range_v = vecmin(ends)
end
echo "range_v = $&range_v"

* curves for the datasheet
let vod = vod_all[points, 2 * points - 1]
let gain_below_db = gain_all[0, points - 1]
let gain_at_db = gain_all[points, 2 * points - 1]
let gain_above_db = gain_all[2 * points, 3 * points - 1]
setscale vod
set wr_singlescale
set wr_vecnames
wrdata range.dat gain_below_db gain_at_db gain_above_db
.endc
.end
