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

* The inputs' common mode is held shift from the vcm pin, as the sampling
* phase of a switched-capacitor stage holds its summing nodes, and a
* differential-only loop drives the differential output to target.
vtarget target 0 0
vshift shift 0 0
bsp fps 0 v = v(vcm) + v(shift) + 0.5 * (v(target) - v(outp) + v(outn))
bsn fns 0 v = v(vcm) + v(shift) - 0.5 * (v(target) - v(outp) + v(outn))
rsp fps inp 1k
rsn fns inn 1k
cloadp outp 0 2p
cloadn outn 0 2p

.control
* The gain is the slope of the DC transfer between neighbouring points of
* a 5 mV sweep of target; the pins' differential input moves by about a
* microvolt a step, so reltol and vntol are tightened here. The .ac gain
* reads up to 1.1 dB high where the pair heats, so none is used.
*
* Step study (one-off copies of this deck at tt, 3.0 V, 100 C and at
* ff_hot_low, sweeps of 20, 10, 5 and 2 mV): against the 2 mV sweep, the
* smallest gain over +/-0.4 V moved by -0.012, -0.003 and 0.000 dB, the
* gain at +/-0.5 V by -0.026, -0.007 and -0.002 dB and range_v by 0.4,
* 0.1 and 0.02 mV; reltol 1e-4 and 1e-7 agreed within 0.001 dB.
option reltol=1e-7 vntol=1e-9
setplot new
set results = $curplot
let floor_db = 66
let points = 321
let middle = 160
let shift_values = vector(3) * 0.1 - 0.1
let curve = 0
let valid = 1
let cm_zero = vector(3)

* one sweep at each input common mode, vcm - 0.1, vcm and vcm + 0.1
foreach name below at above
  let shift = shift_values[curve]
  alter vshift dc = $&shift
  dc vtarget -0.8 0.8 0.005
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  let outcm = (v(outp) + v(outn)) / 2 - v(vcm)
  set sweep = $curplot
  setplot $results
  let vod = {$sweep}.vod
  let vid = {$sweep}.vid
  let outcm = {$sweep}.outcm
  destroy $sweep
  if length(vod) = points
    let cm_zero[curve] = 1000 * outcm[middle]
    let last = points - 1
    let dvod = vod[1, last] - vod[0, last - 1]
    let dvid = vid[1, last] - vid[0, last - 1]
    if vecmin(dvod) > 0 & vecmin(dvid) > 0
      let x_$name = (vod[1, last] + vod[0, last - 1]) / 2
      let gain_$name = db(dvod / dvid)
    else
      let valid = 0
    end
  else
    let valid = 0
  end
  let curve = curve + 1
end

* per curve: gain at -0.5, -0.4, 0, 0.4 and 0.5 V, the smallest over
* +/-0.4 V, the first fall to the floor on each side of zero (the sweep's
* end where there is none) and the common mode at zero output
let segments = points - 1
let at_target = vector(15)
let inside_min = vector(3)
let cross = vector(6)
if valid = 1
  let curve = 0
  foreach name below at above
    let x = x_$name
    let gain = gain_$name
    let row = 0
    foreach target -0.5 -0.4 0 0.4 0.5
      let found = 0
      let index = floor(($target + 0.8) / 0.005) - 10
      let count = 0
      while found = 0 & count < 21
        if index >= 0 & index < segments - 1
          if x[index] <= $target & x[index + 1] >= $target
            let part = ($target - x[index]) / (x[index + 1] - x[index])
            let at_target[curve * 5 + row] = gain[index] + part * (gain[index + 1] - gain[index])
            let found = 1
          end
        end
        let index = index + 1
        let count = count + 1
      end
      if found = 0
        let valid = 0
      end
      let row = row + 1
    end

    let outside = abs(x) gt 0.4
    let lowest = vecmin(gain + 1000 * outside)
    let inside_min[curve] = lowest
    if at_target[curve * 5 + 1] < inside_min[curve]
      let inside_min[curve] = at_target[curve * 5 + 1]
    end
    if at_target[curve * 5 + 3] < inside_min[curve]
      let inside_min[curve] = at_target[curve * 5 + 3]
    end

    let side = 0
    while side < 2
      let direction = 2 * side - 1
      let index = middle - 1 + side
      let slot = 2 * curve + side
      let cross[slot] = abs(x[(segments - 1) * side])
      let searching = 1
      if gain[index] <= floor_db
        let cross[slot] = abs(x[index])
        let searching = 0
      end
      while searching = 1 & index + direction >= 0 & index + direction < segments
        let next = index + direction
        if gain[next] <= floor_db
          let part = (gain[index] - floor_db) / (gain[index] - gain[next])
          let cross[slot] = abs(x[index] + part * (x[next] - x[index]))
          let searching = 0
        end
        let index = next
      end
      let side = side + 1
    end

    let curve = curve + 1
  end
end

* figures, printed only when every sweep ran whole and every target was found
if valid = 1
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
  let range_v = vecmin(cross)
  let outcm_offset_mv = vecmax(abs(cm_zero))
  let outcm_offset_signed_mv = cm_zero[0]
  if abs(cm_zero[1]) > abs(outcm_offset_signed_mv)
    let outcm_offset_signed_mv = cm_zero[1]
  end
  if abs(cm_zero[2]) > abs(outcm_offset_signed_mv)
    let outcm_offset_signed_mv = cm_zero[2]
  end
  echo "gain_min_db = $&gain_min_db"
  echo "gain_min_db_below = $&gain_min_db_below"
  echo "gain_min_db_at = $&gain_min_db_at"
  echo "gain_min_db_above = $&gain_min_db_above"
  echo "gain_edge_db = $&gain_edge_db"
  echo "gain_zero_db = $&gain_zero_db"
  echo "range_v = $&range_v"
  echo "outcm_offset_mv = $&outcm_offset_mv"
  echo "outcm_offset_signed_mv = $&outcm_offset_signed_mv"

  * curves for the datasheet
  let vod = x_at
  let gain_below_db = gain_below
  let gain_at_db = gain_at
  let gain_above_db = gain_above
  setscale vod
  set wr_singlescale
  set wr_vecnames
  wrdata range.dat gain_below_db gain_at_db gain_above_db
end
.endc
.end
