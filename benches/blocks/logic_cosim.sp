laktrim_logic with laktrim_cal in Icarus through d_cosim

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/laktrim_logic.spice

.model laktrim_cal_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/laktrim_cal.vvp"]

.param vddd=1.2
.csparam vddd={vddd}

* decisions for trim[5] down to trim[0], high clears the bit
.param d5=0 d4=1 d3=1 d2=0 d1=0 d0=1
.param expected_code={32*(1-d5) + 16*(1-d4) + 8*(1-d3) + 4*(1-d2) + 2*(1-d1) + (1-d0)}
.csparam expected_code={expected_code}

vvddd vddd 0 {vddd}

* clock, rising edges at 50 ns + k x 100 ns
vclk clk_source 0 pulse(0 {vddd} 50n 100p 100p 49.9n 100n)
rclk clk_source clk 100

* released at 3 us, so edge 1 is at 3.05 us
vrst rst_source 0 pwl(0 0 3u 0 3.0001u {vddd})
rrst rst_source rst_n 1k

* each decision is sampled at edge 11 + 8 j (4.05 us + j x 0.8 us) for
* trim[5 - j]. It is valid from 80 ns before that edge to 20 ns after and
* inverted at every other time, so a sample at any other edge gives a
* wrong code.
vdecision decision_source 0 pwl(
+ 0 {vddd*(1-d5)} 3.97u {vddd*(1-d5)} 3.9701u {vddd*d5} 4.07u {vddd*d5} 4.0701u {vddd*(1-d4)}
+ 4.77u {vddd*(1-d4)} 4.7701u {vddd*d4} 4.87u {vddd*d4} 4.8701u {vddd*(1-d3)}
+ 5.57u {vddd*(1-d3)} 5.5701u {vddd*d3} 5.67u {vddd*d3} 5.6701u {vddd*(1-d2)}
+ 6.37u {vddd*(1-d2)} 6.3701u {vddd*d2} 6.47u {vddd*d2} 6.4701u {vddd*(1-d1)}
+ 7.17u {vddd*(1-d1)} 7.1701u {vddd*d1} 7.27u {vddd*d1} 7.2701u {vddd*(1-d0)}
+ 7.97u {vddd*(1-d0)} 7.9701u {vddd*d0} 8.07u {vddd*d0} 8.0701u {vddd*(1-d0)})
rdecision decision_source decision 1k

xlogic clk rst_n decision cal amp_rst strobe trim0 trim1 trim2 trim3 trim4 trim5 half_on_e1 done vddd 0
+ laktrim_logic

* gate loads
ccal cal 0 50f
camp_rst amp_rst 0 50f
cstrobe strobe 0 50f
ctrim0 trim0 0 50f
ctrim1 trim1 0 50f
ctrim2 trim2 0 50f
ctrim3 trim3 0 50f
ctrim4 trim4 0 50f
ctrim5 trim5 0 50f
chalf_on_e1 half_on_e1 0 50f
cdone done 0 50f

.save clk rst_n cal amp_rst strobe trim0 trim1 trim2 trim3 trim4 trim5 half_on_e1 done

.control
tran 10n 10u

let half = vddd / 2
let n = length(time)
let failures = 0

* rising clk edges after the release of rst_n, up to the one that raises done
let t_release = -1
let t_done = -1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cycles = -1
if t_release gt 0 and t_done gt t_release
  let clk_high = v(clk) gt half
  let rising = (clk_high[1,n-1] - clk_high[0,n-2]) gt 0.5
  let inside = (time[1,n-1] gt t_release) * (time[1,n-1] lt t_done)
  let cycles = floor(mean(rising * inside) * (n - 1) + 0.5)
else
  echo error: no release of rst_n or no rise of done
  let failures = failures + 1
end

* outputs 1.95 us after done, trim first, then two high and three low
let trim_code = 0
let weight = 1
let end_state_ok = 1
let i = 0
foreach name trim0 trim1 trim2 trim3 trim4 trim5 done half_on_e1 cal amp_rst strobe
  let level = v($name)[n-1]
  if level lt -0.1 * vddd or level gt 0.1 * vddd and level lt 0.9 * vddd or level gt 1.1 * vddd
    echo error: $name at $&level V is not at a rail
    let failures = failures + 1
  end
  let high = level gt half
  if i lt 6
    let trim_code = trim_code + weight * high
    let weight = 2 * weight
  end
  if i ge 6 and i lt 8 and high eq 0 or i ge 8 and high eq 1
    let end_state_ok = 0
  end
  let i = i + 1
end

echo cal_cycles = $&cycles
echo trim_code = $&trim_code
echo expected_code = $&expected_code
let code_match = trim_code eq expected_code
echo code_match = $&code_match
echo end_state_ok = $&end_state_ok
if failures gt 0 or cycles ne 51 or code_match eq 0 or end_state_ok eq 0
  echo error: logic_cosim check failed
end
.endc

.end
