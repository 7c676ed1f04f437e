.subckt laktrim_logic clk rst_n decision cal amp_rst strobe trim0 trim1 trim2 trim3 trim4 trim5 half_on_e1 done vddd vss

* input buffers
xclk_buf clk_buf clk vddd vss sg13g2_buf_1
xrst_n_buf rst_n_buf rst_n vddd vss sg13g2_buf_1
xdecision_buf decision_buf decision vddd vss sg13g2_buf_1

* to digital at half the logic supply
ainputs [%vd(clk_buf vss) %vd(rst_n_buf vss) %vd(decision_buf vss)]
+ [clk_d rst_n_d decision_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* Icarus orders the ports by direction and each vector from its MSB. The
* model laktrim_cal_image is defined by the deck, which alone knows where the
* compiled image is.
acal [clk_d rst_n_d decision_d]
+ [cal_d amp_rst_d strobe_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_on_e1_d done_d]
+ laktrim_cal_image

* back to analog with real edges. At 100 ps the transient stalled on the
* edges that raise cal and amp_rst; 300 ps is still sharp for a stdcell input.
aoutputs [cal_d amp_rst_d strobe_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d half_on_e1_d done_d]
+ [%vd(cal_a vss) %vd(amp_rst_a vss) %vd(strobe_a vss) %vd(trim0_a vss) %vd(trim1_a vss)
+ %vd(trim2_a vss) %vd(trim3_a vss) %vd(trim4_a vss) %vd(trim5_a vss) %vd(half_on_e1_a vss)
+ %vd(done_a vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=300p t_fall=300p

* output buffers
xcal_buf cal cal_a vddd vss sg13g2_buf_2
xamp_rst_buf amp_rst amp_rst_a vddd vss sg13g2_buf_2
xstrobe_buf strobe strobe_a vddd vss sg13g2_buf_2
xtrim0_buf trim0 trim0_a vddd vss sg13g2_buf_2
xtrim1_buf trim1 trim1_a vddd vss sg13g2_buf_2
xtrim2_buf trim2 trim2_a vddd vss sg13g2_buf_2
xtrim3_buf trim3 trim3_a vddd vss sg13g2_buf_2
xtrim4_buf trim4 trim4_a vddd vss sg13g2_buf_2
xtrim5_buf trim5 trim5_a vddd vss sg13g2_buf_2
xhalf_on_e1_buf half_on_e1 half_on_e1_a vddd vss sg13g2_buf_2
xdone_buf done done_a vddd vss sg13g2_buf_2

.ends laktrim_logic
