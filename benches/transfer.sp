laktrim trim transfer: closed-loop offset at every code
.include $ROOT/benches/trim_setup.inc

* the gated figures are at 27 C on every corner's process and supply; this
* line follows the corner's own .temp
.temp 27

.control
.include $ROOT/benches/trim_held.inc
save inp inn

* every code in turn, 100 ns each, loop closed. A transient rather than a
* dc sweep: each new code flips a level shifter, which Newton cannot follow
* from the previous point, so each dc point fell back to gmin stepping.
let stair = vector(256)
let code = 0
while code < 64
  let stair[4 * code] = code * 100n + 1n
  let stair[4 * code + 1] = code
  let stair[4 * code + 2] = code * 100n + 100n
  let stair[4 * code + 3] = code
  let code = code + 1
end
let stair[0] = 0
alter @vcode[pwl] = stair

* trapezoidal integration for the stair: with gear, the run at tt stopped on
* 'timestep too small' at the bias block's QCB 1.3 ns after the first code
* step, with every node steady
option method=trap
tran 10n 6.4u
* later operating points try Newton first and fall back to gmin stepping
option noopiter=0

* offset over the last 20 ns of each code
let vid = 1e3 * (v(inp) - v(inn))
let offset = vector(64)
let code = 0
while code < 64
  meas tran settled avg vid from=$&code*100n+80n to=$&code*100n+100n
  let offset[code] = settled
  let code = code + 1
end

* span as the reach from the mid-scale code, where the search starts, so
* that a mismatch sample's own offset does not count against the array
let step = offset[1,63] - offset[0,62]
let mean = (offset[63] - offset[0]) / 63
let along = step * mean / abs(mean)
let span_low_mv = abs(offset[0] - offset[32])
let span_high_mv = abs(offset[63] - offset[32])
let end_low_mv = abs(offset[0])
let end_high_mv = abs(offset[63])
let ends = vector(2)
let ends[0] = span_low_mv
let ends[1] = span_high_mv
let span_mv = vecmin(ends)
let step_mean_mv = abs(mean)
let step_max_mv = vecmax(along)
let step_min_mv = vecmin(along)
echo "span_low_mv = $&span_low_mv"
echo "span_high_mv = $&span_high_mv"
echo "span_mv = $&span_mv"
echo "step_mean_mv = $&step_mean_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "end_low_mv = $&end_low_mv"
echo "end_high_mv = $&end_high_mv"

* the curve for the datasheet, offset against code
let curve = offset
set transient = $curplot
setplot new
let code = vector(64)
let offset_mv = {$transient}.curve
setscale code
wrdata transfer.dat offset_mv
setplot $transient

* span at the ends of the temperature range, printed only: the correction
* is PTAT by design
foreach celsius 0 100
  option temp = $celsius
  alter vcode dc = 32
  op
  let middle = 1e3 * (v(inp) - v(inn))
  set middle = "$&middle"
  alter vcode dc = 0
  op
  let low = abs(1e3 * (v(inp) - v(inn)) - $middle)
  set low = "$&low"
  alter vcode dc = 63
  op
  let high = abs(1e3 * (v(inp) - v(inn)) - $middle)
  set high = "$&high"
  echo "span_low_mv_$celsius = $low"
  echo "span_high_mv_$celsius = $high"
end
.endc
.end
