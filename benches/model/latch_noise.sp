laktrim model blocks: StrongARM input noise at its balanced point
* clock high with both inputs at vcm: the latch sits at its metastable point,
* where .noise gives the input pair's noise while it integrates

vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vcm cm 0 2.0
vinp inp cm dc 0 ac 1
xlatch vdd 0 clk inp cm sap san strongarm

.control
op
let balance = abs(v(xlatch.xa) - v(xlatch.xb))
echo "param_check balance $&balance"

* an estimate: noise below the 5 us of a calibration counts as offset, and
* the pair integrates for about 0.5 ns, a noise bandwidth of 1 GHz
noise v(xlatch.dip, xlatch.din) vinp dec 20 200e3 1e9
setplot noise2
echo "param latch_noise $&inoise_total"
.endc
.end
