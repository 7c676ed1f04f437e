laktrim model blocks: StrongARM input offset of one mismatch draw
* strobe through the kit buffer and the strobe's level shifter, inputs at
* vcm; the threshold is bisected to 0.04 mV

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm cm 0 2.0
vstrobe s 0 pwl(0 0 5n 0 5.2n {vddd})
xbuffer ss s vddd 0 sg13g2_buf_2
xshift ss vddd vdd 0 clk clkb level_up
cclkb clkb 0 100f

vinp inp cm 0
vinn cm inn 0
xlatch vdd 0 clk inp inn sap san strongarm
xdownp sap vddd 0 dp level_down
xdownn san vddd 0 dn level_down

.control
let low = -20m
let high = 20m
let step = 0
while step < 10
  let middle = (low + high) / 2
  let half = middle / 2
  alter vinp dc = $&half
  alter vinn dc = $&half
  tran 50p 15n 0 1n
  let decided = v(sap)[length(v(sap)) - 1] - v(san)[length(v(san)) - 1]
  if decided > 0
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end

* the decision is high above the threshold, so the offset that the model
* adds to the output difference is its negative
let latch_offset = -(low + high) / 2
echo "param latch_offset $&latch_offset"
.endc
.end
