Crossings
=========

Written by scripts/crossings.tcl (`make crossings`), which ran each job
below, starting on 2026-12-26 at commit e02ac4b.
Each job is one signoff sim; its output is quoted whole, so every
figure is here, met or not. A row that a job names was judged at the
job's own corner. CPU time is the user and system time of each
ngspice run, sampled once a second while it ran.

short_slow_cold
---------------

Command, 55 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner slow_cold --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_slow_cold

Output::

    ac slow_cold vicm=-0.1: dc_gain_ac_db=82.125..82.125, ugb=2.8367e+08, phase_ugb=-116.48, ugb_mhz=283.67, pm_deg=63.521, dc_gain_slope_db=81.697, dc_gain_db=81.697
    ac slow_cold vicm=0.0: dc_gain_ac_db=82.113..82.113, ugb=2.8346e+08, phase_ugb=-116.57, ugb_mhz=283.46, pm_deg=63.433, dc_gain_slope_db=81.661, dc_gain_db=81.661
    ac slow_cold vicm=0.1: dc_gain_ac_db=82.094, ugb=2.8312e+08, phase_ugb=-116.7, ugb_mhz=283.12, pm_deg=63.296, dc_gain_slope_db=81.607, dc_gain_db=81.607
    degen slow_cold vicm=-0.1: bit0_v=0.70987, bit1_v=0.69355, bit2_v=0.67699, bit3_v=0.65999, bit4_v=0.6421, bit5_v=0.62253, half_v=0.72608, master_v=0.62318, min_v=0.62253, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen slow_cold vicm=0.0: bit0_v=0.70989, bit1_v=0.69357, bit2_v=0.67702, bit3_v=0.66003, bit4_v=0.64218, bit5_v=0.62266, half_v=0.7261, master_v=0.62318, min_v=0.62266, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen slow_cold vicm=0.1: bit0_v=0.7099, bit1_v=0.69358, bit2_v=0.67703, bit3_v=0.66005, bit4_v=0.64221, bit5_v=0.62272, half_v=0.72611, master_v=0.62318, min_v=0.62272, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    trim slow_cold vicm=-0.1: untrimmed_mv=0.014397, code=32, offset_mv=0.014397, input_current_ua=0.13971, input_current_p_ua=0.13971, input_current_n_ua=0.1397, input_offset_current_na=0.013435, output_cm_mv=0.20274
    trim slow_cold vicm=0.0: untrimmed_mv=0.01392, code=32, offset_mv=0.01392, input_current_ua=0.13998, input_current_p_ua=0.13998, input_current_n_ua=0.13996, input_offset_current_na=0.012996, output_cm_mv=0.16781
    trim slow_cold vicm=0.1: untrimmed_mv=0.013688, code=32, offset_mv=0.013688, input_current_ua=0.14028, input_current_p_ua=0.14028, input_current_n_ua=0.14027, input_offset_current_na=0.012786, output_cm_mv=0.14872
    trim slow_cold temp=100 vdd=3.0 vicm=-0.1: untrimmed_mv=0.013647, code=32, offset_mv=0.013647, input_current_ua=0.25403, input_current_p_ua=0.25403, input_current_n_ua=0.25401, input_offset_current_na=0.012641, output_cm_mv=2.4477
    trim slow_cold temp=100 vdd=3.0 vicm=0.0: untrimmed_mv=0.013295, code=32, offset_mv=0.013295, input_current_ua=0.25523, input_current_p_ua=0.25523, input_current_n_ua=0.25522, input_offset_current_na=0.012437, output_cm_mv=2.4202
    trim slow_cold temp=100 vdd=3.0 vicm=0.1: untrimmed_mv=0.013149, code=32, offset_mv=0.013149, input_current_ua=0.25805, input_current_p_ua=0.25805, input_current_n_ua=0.25804, input_offset_current_na=0.012756, output_cm_mv=2.4086
    row dc_gain, met on the schematic: 81.6072 dB (at least 66) at slow_cold vicm=0.1; 3 values from 81.607 to 81.697
    row unity_gain_bandwidth, met on the schematic: 283.118 MHz (at least 40) at slow_cold vicm=0.1; 3 values from 283.12 to 283.67
    row phase_margin, met on the schematic: 63.2963 deg (at least 55) at slow_cold vicm=0.1; 3 values from 63.296 to 63.521
    row mirror_margin, met on the schematic: 0.394699 V (at least 0.3) at slow_cold vicm=-0.1; 3 values from 0.3947 to 0.3947
    row input_bias_current, met on the schematic: 0.14028 uA (at most 0.5) at slow_cold vicm=0.1; 3 values from 0.13971 to 0.14028
    row input_bias_current_low_supply_hot, met on the schematic: 0.258049 uA (at most 0.5) at slow_cold temp=100 vdd=3.0 vicm=0.1; 3 values from 0.25403 to 0.25805
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/short_slow_cold/spec

CPU time of each run::

    ac         slow_cold_vicm_-0.1                          11.0 s
    ac         slow_cold_vicm_0.0                           12.0 s
    ac         slow_cold_vicm_0.1                            8.0 s
    degen      slow_cold_vicm_-0.1                           3.9 s
    degen      slow_cold_vicm_0.0                            5.0 s
    degen      slow_cold_vicm_0.1                            4.9 s
    trim       slow_cold_temp_100_vdd_3.0_vicm_-0.1         38.5 s
    trim       slow_cold_temp_100_vdd_3.0_vicm_0.0          30.8 s
    trim       slow_cold_temp_100_vdd_3.0_vicm_0.1          37.2 s
    trim       slow_cold_vicm_-0.1                          17.1 s
    trim       slow_cold_vicm_0.0                           18.5 s
    trim       slow_cold_vicm_0.1                           17.1 s

loops_slow_cold
---------------

Command, 56 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner slow_cold --samples 0 -j 6 --out /work/main/build/crossings/loops_slow_cold

Output::

    cmfb slow_cold: loop_dc_db=75.548, cm_ugb=1.9351e+07, cm_phase=-111.83, pm_deg=68.169
    startup slow_cold: cm_end=0.31394, cm_offset_mv=0.31394, settle_us=1.7227
    startup slow_cold temp=100 vdd=3.0: cm_end=2.7312, cm_offset_mv=2.7312, settle_us=1.5853
    overload slow_cold: rev1_max=0.8315, rev2_max=0.83154, spread_max=0.90445, vbe_reverse_max_v=0.90445, inp_ma_max=3.6812, inn_ma_max=3.6812, vce_max_v=0.90445
    row cmfb_phase_margin, met on the schematic: 68.1689 deg (at least 45) at slow_cold
    row startup, met on the schematic: 1.72268 us (at most 3) at slow_cold
    row startup_low_supply_hot, met on the schematic: 1.58528 us (at most 3) at slow_cold temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.904453 V (at most 1) at slow_cold
    row vbe_reverse, met on the schematic: 0.904453 V (at most 1) at slow_cold
    Not a sign-off. Schematic of bias, cascode_load, cmfb, neutralise, base_cancel and 6 more; runs in build/crossings/loops_slow_cold/spec

CPU time of each run::

    cmfb       slow_cold                                     3.9 s
    overload   slow_cold                                    52.2 s
    startup    slow_cold                                    30.0 s
    startup    slow_cold_temp_100_vdd_3.0                   27.0 s

switched_slow_cold
------------------

Command, 56 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range gain2 integrator --corner slow_cold --samples 0 -j 6 --out /work/main/build/crossings/switched_slow_cold

Output::

    range slow_cold: gain_min_db=80.125, gain_min_db_below=81.184, gain_min_db_at=81.02, gain_min_db_above=80.125, gain_edge_db=77.791, gain_zero_db=81.659, range_v=0.79738, outcm_offset_mv=0.3487, outcm_offset_signed_mv=0.3487
    gain2 slow_cold: t_amp=1.5016e-07, vin_zero=-1.6813e-14..1.2974e-13, vin_step=0.25, vd_zero=-0.00011777..-9.76e-05, vd_end=0.50156..0.5018, t_band=1.7027e-07..1.707e-07, t_fine=1.7477e-07..1.7589e-07, gain_error_pct=0.3797, gain_error_signed_pct_at=0.3797, gain_error_signed_pct_above=0.33549, settle_ns=20.542, settle_ns_at=20.115, settle_ns_above=20.542, settle_fine_ns=25.732, hold_error_pct=0.36083, hold_droop_mv_at=-0.09435, hold_droop_mv_above=-0.071081
    gain2 slow_cold temp=100 vdd=3.0: t_amp=1.5016e-07, vin_zero=2.4191e-12..7.2369e-12, vin_step=0.25, vd_zero=-9.4596e-05..-7.3903e-05, vd_end=0.49681..0.4977, t_band=1.756e-07..1.7596e-07, t_fine=1.8048e-07..1.8265e-07, gain_error_pct=0.62354, gain_error_signed_pct_at=-0.44108, gain_error_signed_pct_above=-0.62354, settle_ns=25.805, settle_ns_at=25.805, settle_ns_above=25.439, settle_fine_ns=32.49, hold_error_pct=0.89971, hold_droop_mv_at=-0.35015, hold_droop_mv_above=-1.3809
    integrator slow_cold: code=32, held_output=-6.4292e-05..-1.6877e-05, error_mv=0.012554, error_signed_mv=-0.012554
    row output_range_gain, met on the schematic: 80.1247 dB (at least 66) at slow_cold
    row gain2_error, met on the schematic: 0.3797 % (at most 1) at slow_cold
    row gain2_error_low_supply_hot, met on the schematic: 0.623539 % (at most 1) at slow_cold temp=100 vdd=3.0
    row gain2_settling, met on the schematic: 20.5424 ns (at most 40) at slow_cold
    row gain2_settling_low_supply_hot, met on the schematic: 25.8053 ns (at most 40) at slow_cold temp=100 vdd=3.0
    row integrator_error, met on the schematic: 0.0125543 mV (at most 0.5) at slow_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/switched_slow_cold/spec

CPU time of each run::

    gain2      slow_cold                                    33.2 s
    gain2      slow_cold_temp_100_vdd_3.0                   52.4 s
    integrator slow_cold                                    48.3 s
    range      slow_cold                                    30.2 s

short_ff_hot_low
----------------

Command, 58 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ff_hot_low --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ff_hot_low

Output::

    ac ff_hot_low vicm=-0.1: dc_gain_ac_db=73.947..73.947, ugb=2.8591e+08, phase_ugb=-113.33, ugb_mhz=285.91, pm_deg=66.671, dc_gain_slope_db=73.703, dc_gain_db=73.703
    ac ff_hot_low vicm=0.0: dc_gain_ac_db=73.9..73.9, ugb=2.8544e+08, phase_ugb=-113.43, ugb_mhz=285.44, pm_deg=66.572, dc_gain_slope_db=73.622, dc_gain_db=73.622
    ac ff_hot_low vicm=0.1: dc_gain_ac_db=73.743..73.743, ugb=2.8427e+08, phase_ugb=-113.49, ugb_mhz=284.26, pm_deg=66.507, dc_gain_slope_db=73.361, dc_gain_db=73.361
    degen ff_hot_low vicm=-0.1: bit0_v=0.92095, bit1_v=0.89846, bit2_v=0.87578, bit3_v=0.85275, bit4_v=0.829, bit5_v=0.8039, half_v=0.94336, master_v=0.80479, min_v=0.8039, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    degen ff_hot_low vicm=0.0: bit0_v=0.92097, bit1_v=0.89848, bit2_v=0.8758, bit3_v=0.85278, bit4_v=0.82906, bit5_v=0.80399, half_v=0.94338, master_v=0.80479, min_v=0.80399, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    degen ff_hot_low vicm=0.1: bit0_v=0.92098, bit1_v=0.89849, bit2_v=0.87581, bit3_v=0.85279, bit4_v=0.82908, bit5_v=0.80402, half_v=0.94338, master_v=0.80479, min_v=0.80402, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    trim ff_hot_low vicm=-0.1: untrimmed_mv=0.022188, code=32, offset_mv=0.022188, input_current_ua=0.098472, input_current_p_ua=0.098472, input_current_n_ua=0.098446, input_offset_current_na=0.02543, output_cm_mv=1.0334
    trim ff_hot_low vicm=0.0: untrimmed_mv=0.021854, code=32, offset_mv=0.021854, input_current_ua=0.098861, input_current_p_ua=0.098861, input_current_n_ua=0.098836, input_offset_current_na=0.025128, output_cm_mv=1.0086
    trim ff_hot_low vicm=0.1: untrimmed_mv=0.021736, code=32, offset_mv=0.021736, input_current_ua=0.099552, input_current_p_ua=0.099552, input_current_n_ua=0.099526, input_offset_current_na=0.025174, output_cm_mv=0.99747
    trim ff_hot_low temp=100 vdd=3.0 vicm=-0.1: untrimmed_mv=0.022188, code=32, offset_mv=0.022188, input_current_ua=0.098472, input_current_p_ua=0.098472, input_current_n_ua=0.098446, input_offset_current_na=0.02543, output_cm_mv=1.0334
    trim ff_hot_low temp=100 vdd=3.0 vicm=0.0: untrimmed_mv=0.021854, code=32, offset_mv=0.021854, input_current_ua=0.098861, input_current_p_ua=0.098861, input_current_n_ua=0.098836, input_offset_current_na=0.025128, output_cm_mv=1.0086
    trim ff_hot_low temp=100 vdd=3.0 vicm=0.1: untrimmed_mv=0.021736, code=32, offset_mv=0.021736, input_current_ua=0.099552, input_current_p_ua=0.099552, input_current_n_ua=0.099526, input_offset_current_na=0.025174, output_cm_mv=0.99747
    row dc_gain, met on the schematic: 73.3611 dB (at least 66) at ff_hot_low vicm=0.1; 3 values from 73.361 to 73.703
    row unity_gain_bandwidth, met on the schematic: 284.265 MHz (at least 40) at ff_hot_low vicm=0.1; 3 values from 284.26 to 285.91
    row phase_margin, met on the schematic: 66.5071 deg (at least 55) at ff_hot_low vicm=0.1; 3 values from 66.507 to 66.671
    row mirror_margin, met on the schematic: 0.564037 V (at least 0.3) at ff_hot_low vicm=-0.1; 3 values from 0.56404 to 0.56404
    row input_bias_current, met on the schematic: 0.0995515 uA (at most 0.5) at ff_hot_low vicm=0.1; 3 values from 0.098472 to 0.099552
    row input_bias_current_low_supply_hot, met on the schematic: 0.0995515 uA (at most 0.5) at ff_hot_low temp=100 vdd=3.0 vicm=0.1; 3 values from 0.098472 to 0.099552
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/short_ff_hot_low/spec

CPU time of each run::

    ac         ff_hot_low_vicm_-0.1                          8.1 s
    ac         ff_hot_low_vicm_0.0                           8.1 s
    ac         ff_hot_low_vicm_0.1                           7.1 s
    degen      ff_hot_low_vicm_-0.1                          7.1 s
    degen      ff_hot_low_vicm_0.0                           8.1 s
    degen      ff_hot_low_vicm_0.1                           6.2 s
    trim       ff_hot_low_temp_100_vdd_3.0_vicm_-0.1        40.9 s
    trim       ff_hot_low_temp_100_vdd_3.0_vicm_0.0         44.7 s
    trim       ff_hot_low_temp_100_vdd_3.0_vicm_0.1         41.4 s
    trim       ff_hot_low_vicm_-0.1                         39.7 s
    trim       ff_hot_low_vicm_0.0                          40.9 s
    trim       ff_hot_low_vicm_0.1                          40.6 s

loops_ff_hot_low
----------------

Command, 75 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ff_hot_low --samples 0 -j 6 --out /work/main/build/crossings/loops_ff_hot_low

Output::

    cmfb ff_hot_low: loop_dc_db=66.287, cm_ugb=1.8481e+07, cm_phase=-114.44, pm_deg=65.555
    startup ff_hot_low: cm_end=1.1093, cm_offset_mv=1.1093, settle_us=1.3695
    startup ff_hot_low temp=100 vdd=3.0: cm_end=1.1093, cm_offset_mv=1.1093, settle_us=1.3695
    overload ff_hot_low: rev1_max=0.76437, rev2_max=0.76439, spread_max=0.80613, vbe_reverse_max_v=0.80613, inp_ma_max=4.4734, inn_ma_max=4.4734, vce_max_v=0.81176
    row cmfb_phase_margin, met on the schematic: 65.5555 deg (at least 45) at ff_hot_low
    row startup, met on the schematic: 1.36952 us (at most 3) at ff_hot_low
    row startup_low_supply_hot, met on the schematic: 1.36952 us (at most 3) at ff_hot_low temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.811758 V (at most 1) at ff_hot_low
    row vbe_reverse, met on the schematic: 0.806133 V (at most 1) at ff_hot_low
    Not a sign-off. Schematic of bias, cascode_load, cmfb, neutralise, base_cancel and 6 more; runs in build/crossings/loops_ff_hot_low/spec

CPU time of each run::

    cmfb       ff_hot_low                                    4.7 s
    overload   ff_hot_low                                   71.1 s
    startup    ff_hot_low                                   27.8 s
    startup    ff_hot_low_temp_100_vdd_3.0                  25.8 s

switched_ff_hot_low
-------------------

Command, 69 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range gain2 integrator --corner ff_hot_low --samples 0 -j 6 --out /work/main/build/crossings/switched_ff_hot_low

Output::

    range ff_hot_low: gain_min_db=67.699, gain_min_db_below=72.409, gain_min_db_at=71.576, gain_min_db_above=67.699, gain_edge_db=62.985, gain_zero_db=73.614, range_v=0.4421, outcm_offset_mv=1.134, outcm_offset_signed_mv=1.134
    gain2 ff_hot_low: t_amp=1.5016e-07, vin_zero=-1.4936e-14..2.6382e-14, vin_step=0.25, vd_zero=-5.1979e-05..-3.1808e-05, vd_end=0.5015..0.50305, t_band=1.6847e-07..1.6901e-07, t_fine=1.7269e-07..1.9113e-07, gain_error_pct=0.62074, gain_error_signed_pct_at=0.62074, gain_error_signed_pct_above=0.30722, settle_ns=18.855, settle_ns_at=18.855, settle_ns_above=18.308, settle_fine_ns=40.971, hold_error_pct=0.51437, hold_droop_mv_at=-0.53185, hold_droop_mv_above=-2.4199
    gain2 ff_hot_low temp=100 vdd=3.0: t_amp=1.5016e-07, vin_zero=-1.4936e-14..2.6382e-14, vin_step=0.25, vd_zero=-5.1979e-05..-3.1808e-05, vd_end=0.5015..0.50305, t_band=1.6847e-07..1.6901e-07, t_fine=1.7269e-07..1.9113e-07, gain_error_pct=0.62074, gain_error_signed_pct_at=0.62074, gain_error_signed_pct_above=0.30722, settle_ns=18.855, settle_ns_at=18.855, settle_ns_above=18.308, settle_fine_ns=40.971, hold_error_pct=0.51437, hold_droop_mv_at=-0.53185, hold_droop_mv_above=-2.4199
    integrator ff_hot_low: code=32, held_output=-0.00010321..-2.6289e-05, error_mv=0.020544, error_signed_mv=-0.020544
    row output_range_gain, met on the schematic: 67.6989 dB (at least 66) at ff_hot_low
    row gain2_error, met on the schematic: 0.620736 % (at most 1) at ff_hot_low
    row gain2_error_low_supply_hot, met on the schematic: 0.620736 % (at most 1) at ff_hot_low temp=100 vdd=3.0
    row gain2_settling, met on the schematic: 18.8555 ns (at most 40) at ff_hot_low
    row gain2_settling_low_supply_hot, met on the schematic: 18.8555 ns (at most 40) at ff_hot_low temp=100 vdd=3.0
    row integrator_error, met on the schematic: 0.0205439 mV (at most 0.5) at ff_hot_low
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/switched_ff_hot_low/spec

CPU time of each run::

    gain2      ff_hot_low                                   54.1 s
    gain2      ff_hot_low_temp_100_vdd_3.0                  56.1 s
    integrator ff_hot_low                                   64.2 s
    range      ff_hot_low                                   27.0 s

short_ss_hot_low
----------------

Command, 58 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ss_hot_low --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ss_hot_low

Output::

    ac ss_hot_low vicm=-0.1: dc_gain_ac_db=77.362..77.362, ugb=2.12e+08, phase_ugb=-112.2, ugb_mhz=212, pm_deg=67.8, dc_gain_slope_db=77.087, dc_gain_db=77.087
    ac ss_hot_low vicm=0.0: dc_gain_ac_db=77.324..77.324, ugb=2.1165e+08, phase_ugb=-112.36, ugb_mhz=211.65, pm_deg=67.642, dc_gain_slope_db=77.014, dc_gain_db=77.014
    ac ss_hot_low vicm=0.1: dc_gain_ac_db=76.986..76.986, ugb=2.1105e+08, phase_ugb=-112.64, ugb_mhz=211.05, pm_deg=67.358, dc_gain_slope_db=76.65, dc_gain_db=76.65
    degen ss_hot_low vicm=-0.1: bit0_v=0.97091, bit1_v=0.94833, bit2_v=0.92551, bit3_v=0.90225, bit4_v=0.87809, bit5_v=0.85221, half_v=0.99337, master_v=0.853, min_v=0.85221, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen ss_hot_low vicm=0.0: bit0_v=0.97094, bit1_v=0.94836, bit2_v=0.92555, bit3_v=0.90229, bit4_v=0.87816, bit5_v=0.85232, half_v=0.99341, master_v=0.85301, min_v=0.85232, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen ss_hot_low vicm=0.1: bit0_v=0.97095, bit1_v=0.94837, bit2_v=0.92556, bit3_v=0.90231, bit4_v=0.87818, bit5_v=0.85237, half_v=0.99342, master_v=0.85301, min_v=0.85237, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    trim ss_hot_low vicm=-0.1: untrimmed_mv=0.013647, code=32, offset_mv=0.013647, input_current_ua=0.25403, input_current_p_ua=0.25403, input_current_n_ua=0.25401, input_offset_current_na=0.012641, output_cm_mv=2.4477
    trim ss_hot_low vicm=0.0: untrimmed_mv=0.013295, code=32, offset_mv=0.013295, input_current_ua=0.25523, input_current_p_ua=0.25523, input_current_n_ua=0.25522, input_offset_current_na=0.012437, output_cm_mv=2.4202
    trim ss_hot_low vicm=0.1: untrimmed_mv=0.013149, code=32, offset_mv=0.013149, input_current_ua=0.25805, input_current_p_ua=0.25805, input_current_n_ua=0.25804, input_offset_current_na=0.012756, output_cm_mv=2.4086
    trim ss_hot_low temp=100 vdd=3.0 vicm=-0.1: untrimmed_mv=0.013647, code=32, offset_mv=0.013647, input_current_ua=0.25403, input_current_p_ua=0.25403, input_current_n_ua=0.25401, input_offset_current_na=0.012641, output_cm_mv=2.4477
    trim ss_hot_low temp=100 vdd=3.0 vicm=0.0: untrimmed_mv=0.013295, code=32, offset_mv=0.013295, input_current_ua=0.25523, input_current_p_ua=0.25523, input_current_n_ua=0.25522, input_offset_current_na=0.012437, output_cm_mv=2.4202
    trim ss_hot_low temp=100 vdd=3.0 vicm=0.1: untrimmed_mv=0.013149, code=32, offset_mv=0.013149, input_current_ua=0.25805, input_current_p_ua=0.25805, input_current_n_ua=0.25804, input_offset_current_na=0.012756, output_cm_mv=2.4086
    row dc_gain, met on the schematic: 76.6504 dB (at least 66) at ss_hot_low vicm=0.1; 3 values from 76.65 to 77.087
    row unity_gain_bandwidth, met on the schematic: 211.053 MHz (at least 40) at ss_hot_low vicm=0.1; 3 values from 211.05 to 212
    row phase_margin, met on the schematic: 67.358 deg (at least 55) at ss_hot_low vicm=0.1; 3 values from 67.358 to 67.8
    row mirror_margin, met on the schematic: 0.394699 V (at least 0.3) at ss_hot_low vicm=-0.1; 3 values from 0.3947 to 0.3947
    row input_bias_current, met on the schematic: 0.258049 uA (at most 0.5) at ss_hot_low vicm=0.1; 3 values from 0.25403 to 0.25805
    row input_bias_current_low_supply_hot, met on the schematic: 0.258049 uA (at most 0.5) at ss_hot_low temp=100 vdd=3.0 vicm=0.1; 3 values from 0.25403 to 0.25805
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/short_ss_hot_low/spec

CPU time of each run::

    ac         ss_hot_low_vicm_-0.1                          9.7 s
    ac         ss_hot_low_vicm_0.0                          10.7 s
    ac         ss_hot_low_vicm_0.1                          12.7 s
    degen      ss_hot_low_vicm_-0.1                          6.7 s
    degen      ss_hot_low_vicm_0.0                           7.7 s
    degen      ss_hot_low_vicm_0.1                           8.7 s
    trim       ss_hot_low_temp_100_vdd_3.0_vicm_-0.1        42.8 s
    trim       ss_hot_low_temp_100_vdd_3.0_vicm_0.0         39.5 s
    trim       ss_hot_low_temp_100_vdd_3.0_vicm_0.1         40.8 s
    trim       ss_hot_low_vicm_-0.1                         40.1 s
    trim       ss_hot_low_vicm_0.0                          36.6 s
    trim       ss_hot_low_vicm_0.1                          38.0 s

loops_ss_hot_low
----------------

Command, 83 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ss_hot_low --samples 0 -j 6 --out /work/main/build/crossings/loops_ss_hot_low

Output::

    cmfb ss_hot_low: loop_dc_db=72.166, cm_ugb=1.6685e+07, cm_phase=-112.89, pm_deg=67.111
    startup ss_hot_low: cm_end=2.7312, cm_offset_mv=2.7312, settle_us=1.5853
    startup ss_hot_low temp=100 vdd=3.0: cm_end=2.7312, cm_offset_mv=2.7312, settle_us=1.5853
    overload ss_hot_low: ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.50423e-06, timestep = 2.5e-21: trouble with xdut.xpair.x4:npn13g2_nx_vbic-instance q.xdut.xpair.x4.qnpn13g2, tran simulation(s) aborted and 1 more; see build/crossings/loops_ss_hot_low/spec/overload/ss_hot_low/run.log
    row cmfb_phase_margin, met on the schematic: 67.1109 deg (at least 45) at ss_hot_low
    row startup, met on the schematic: 1.58528 us (at most 3) at ss_hot_low
    row startup_low_supply_hot, met on the schematic: 1.58528 us (at most 3) at ss_hot_low temp=100 vdd=3.0
    row overload_vce, not measured: 1 of 1 runs gave no value: at ss_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.50423e-06, timestep = 2.5e-21: trouble with xdut.xpair.x4:npn13g2_nx_vbic-instance q.xdut.xpair.x4.qnpn13g2, tran simulation(s) aborted and 1 more; see build/crossings/loops_ss_hot_low/spec/overload/ss_hot_low/run.log
    row vbe_reverse, not measured: 1 of 1 runs gave no value: at ss_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.50423e-06, timestep = 2.5e-21: trouble with xdut.xpair.x4:npn13g2_nx_vbic-instance q.xdut.xpair.x4.qnpn13g2, tran simulation(s) aborted and 1 more; see build/crossings/loops_ss_hot_low/spec/overload/ss_hot_low/run.log
    Not a sign-off. Schematic of bias, cascode_load, cmfb, neutralise, base_cancel and 6 more; runs in build/crossings/loops_ss_hot_low/spec
    
    (signoff sim ended with an error: child process exited abnormally)

CPU time of each run::

    cmfb       ss_hot_low                                    7.8 s
    overload   ss_hot_low                                   78.2 s
    startup    ss_hot_low                                   23.9 s
    startup    ss_hot_low_temp_100_vdd_3.0                  23.9 s

switched_ss_hot_low
-------------------

Command, 72 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range gain2 integrator --corner ss_hot_low --samples 0 -j 6 --out /work/main/build/crossings/switched_ss_hot_low

Output::

    range ss_hot_low: gain_min_db=70.85, gain_min_db_below=75.776, gain_min_db_at=74.521, gain_min_db_above=70.85, gain_edge_db=65.796, gain_zero_db=77.002, range_v=0.49666, outcm_offset_mv=2.7579, outcm_offset_signed_mv=2.7579
    gain2 ss_hot_low: t_amp=1.5016e-07, vin_zero=2.4191e-12..7.2369e-12, vin_step=0.25, vd_zero=-9.4596e-05..-7.3903e-05, vd_end=0.49681..0.4977, t_band=1.756e-07..1.7596e-07, t_fine=1.8048e-07..1.8265e-07, gain_error_pct=0.62354, gain_error_signed_pct_at=-0.44108, gain_error_signed_pct_above=-0.62354, settle_ns=25.805, settle_ns_at=25.805, settle_ns_above=25.439, settle_fine_ns=32.49, hold_error_pct=0.89971, hold_droop_mv_at=-0.35015, hold_droop_mv_above=-1.3809
    gain2 ss_hot_low temp=100 vdd=3.0: t_amp=1.5016e-07, vin_zero=2.4191e-12..7.2369e-12, vin_step=0.25, vd_zero=-9.4596e-05..-7.3903e-05, vd_end=0.49681..0.4977, t_band=1.756e-07..1.7596e-07, t_fine=1.8048e-07..1.8265e-07, gain_error_pct=0.62354, gain_error_signed_pct_at=-0.44108, gain_error_signed_pct_above=-0.62354, settle_ns=25.805, settle_ns_at=25.805, settle_ns_above=25.439, settle_fine_ns=32.49, hold_error_pct=0.89971, hold_droop_mv_at=-0.35015, hold_droop_mv_above=-1.3809
    integrator ss_hot_low: code=32, held_output=-5.3179e-05..-1.6371e-05, error_mv=0.009396, error_signed_mv=-0.009396
    row output_range_gain, met on the schematic: 70.8501 dB (at least 66) at ss_hot_low
    row gain2_error, met on the schematic: 0.623539 % (at most 1) at ss_hot_low
    row gain2_error_low_supply_hot, met on the schematic: 0.623539 % (at most 1) at ss_hot_low temp=100 vdd=3.0
    row gain2_settling, met on the schematic: 25.8053 ns (at most 40) at ss_hot_low
    row gain2_settling_low_supply_hot, met on the schematic: 25.8053 ns (at most 40) at ss_hot_low temp=100 vdd=3.0
    row integrator_error, met on the schematic: 0.00939605 mV (at most 0.5) at ss_hot_low
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/switched_ss_hot_low/spec

CPU time of each run::

    gain2      ss_hot_low                                   64.2 s
    gain2      ss_hot_low_temp_100_vdd_3.0                  65.2 s
    integrator ss_hot_low                                   68.2 s
    range      ss_hot_low                                   20.0 s

short_ss_fast_passives_cold
---------------------------

Command, 48 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ss_fast_passives_cold --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ss_fast_passives_cold

Output::

    ac ss_fast_passives_cold vicm=-0.1: dc_gain_ac_db=77.557..77.557, ugb=3.7887e+08, phase_ugb=-117.89, ugb_mhz=378.87, pm_deg=62.112, dc_gain_slope_db=77.232, dc_gain_db=77.232
    ac ss_fast_passives_cold vicm=0.0: dc_gain_ac_db=77.548..77.549, ugb=3.786e+08, phase_ugb=-117.97, ugb_mhz=378.6, pm_deg=62.025, dc_gain_slope_db=77.208, dc_gain_db=77.208
    ac ss_fast_passives_cold vicm=0.1: dc_gain_ac_db=77.538..77.538, ugb=3.7819e+08, phase_ugb=-118.09, ugb_mhz=378.19, pm_deg=61.91, dc_gain_slope_db=77.174, dc_gain_db=77.174
    degen ss_fast_passives_cold vicm=-0.1: bit0_v=0.66896, bit1_v=0.65274, bit2_v=0.63634, bit3_v=0.61962, bit4_v=0.60225, bit5_v=0.58363, half_v=0.68511, master_v=0.58436, min_v=0.58363, master_margin_v=1.1832, rail_margin_v=0.41305, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41305
    degen ss_fast_passives_cold vicm=0.0: bit0_v=0.66898, bit1_v=0.65276, bit2_v=0.63636, bit3_v=0.61966, bit4_v=0.60232, bit5_v=0.58376, half_v=0.68513, master_v=0.58436, min_v=0.58376, master_margin_v=1.1832, rail_margin_v=0.41305, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41305
    degen ss_fast_passives_cold vicm=0.1: bit0_v=0.66899, bit1_v=0.65277, bit2_v=0.63637, bit3_v=0.61968, bit4_v=0.60235, bit5_v=0.58381, half_v=0.68513, master_v=0.58436, min_v=0.58381, master_margin_v=1.1832, rail_margin_v=0.41305, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41305
    trim ss_fast_passives_cold vicm=-0.1: untrimmed_mv=0.018794, code=32, offset_mv=0.018794, input_current_ua=0.053287, input_current_p_ua=0.053287, input_current_n_ua=0.053266, input_offset_current_na=0.021492, output_cm_mv=-0.82185
    trim ss_fast_passives_cold vicm=0.0: untrimmed_mv=0.018283, code=32, offset_mv=0.018283, input_current_ua=0.053415, input_current_p_ua=0.053415, input_current_n_ua=0.053395, input_offset_current_na=0.020906, output_cm_mv=-0.86196
    trim ss_fast_passives_cold vicm=0.1: untrimmed_mv=0.018089, code=32, offset_mv=0.018089, input_current_ua=0.053558, input_current_p_ua=0.053558, input_current_n_ua=0.053537, input_offset_current_na=0.020703, output_cm_mv=-0.88061
    trim ss_fast_passives_cold temp=100 vdd=3.0 vicm=-0.1: untrimmed_mv=0.02279, code=32, offset_mv=0.02279, input_current_ua=0.098738, input_current_p_ua=0.098738, input_current_n_ua=0.098712, input_offset_current_na=0.026223, output_cm_mv=0.19307
    trim ss_fast_passives_cold temp=100 vdd=3.0 vicm=0.0: untrimmed_mv=0.022465, code=32, offset_mv=0.022465, input_current_ua=0.09973, input_current_p_ua=0.09973, input_current_n_ua=0.099704, input_offset_current_na=0.026147, output_cm_mv=0.16803
    trim ss_fast_passives_cold temp=100 vdd=3.0 vicm=0.1: untrimmed_mv=0.022355, code=32, offset_mv=0.022355, input_current_ua=0.10302, input_current_p_ua=0.10302, input_current_n_ua=0.10299, input_offset_current_na=0.027185, output_cm_mv=0.15774
    row dc_gain, met on the schematic: 77.1744 dB (at least 66) at ss_fast_passives_cold vicm=0.1; 3 values from 77.174 to 77.232
    row unity_gain_bandwidth, met on the schematic: 378.193 MHz (at least 40) at ss_fast_passives_cold vicm=0.1; 3 values from 378.19 to 378.87
    row phase_margin, met on the schematic: 61.9096 deg (at least 55) at ss_fast_passives_cold vicm=0.1; 3 values from 61.91 to 62.112
    row mirror_margin, met on the schematic: 0.413046 V (at least 0.3) at ss_fast_passives_cold vicm=-0.1; 3 values from 0.41305 to 0.41305
    row input_bias_current, met on the schematic: 0.0535578 uA (at most 0.5) at ss_fast_passives_cold vicm=0.1; 3 values from 0.053287 to 0.053558
    row input_bias_current_low_supply_hot, met on the schematic: 0.103022 uA (at most 0.5) at ss_fast_passives_cold temp=100 vdd=3.0 vicm=0.1; 3 values from 0.098738 to 0.10302
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/short_ss_fast_passives_cold/spec

CPU time of each run::

    ac         ss_fast_passives_cold_vicm_-0.1              11.4 s
    ac         ss_fast_passives_cold_vicm_0.0                9.4 s
    ac         ss_fast_passives_cold_vicm_0.1               13.4 s
    degen      ss_fast_passives_cold_vicm_-0.1               4.4 s
    degen      ss_fast_passives_cold_vicm_0.0                4.4 s
    degen      ss_fast_passives_cold_vicm_0.1                4.4 s
    trim       ss_fast_passives_cold_temp_100_vdd_3.0_vicm_-0.1     29.9 s
    trim       ss_fast_passives_cold_temp_100_vdd_3.0_vicm_0.0     29.4 s
    trim       ss_fast_passives_cold_temp_100_vdd_3.0_vicm_0.1     28.0 s
    trim       ss_fast_passives_cold_vicm_-0.1              16.3 s
    trim       ss_fast_passives_cold_vicm_0.0               15.2 s
    trim       ss_fast_passives_cold_vicm_0.1               15.2 s

loops_ss_fast_passives_cold
---------------------------

Command, 59 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ss_fast_passives_cold --samples 0 -j 6 --out /work/main/build/crossings/loops_ss_fast_passives_cold

Output::

    cmfb ss_fast_passives_cold: loop_dc_db=66.559, cm_ugb=2.0458e+07, cm_phase=-113.63, pm_deg=66.374
    startup ss_fast_passives_cold: cm_end=-0.81279, cm_offset_mv=0.8128, settle_us=1.3857
    startup ss_fast_passives_cold temp=100 vdd=3.0: cm_end=0.27559, cm_offset_mv=0.27559, settle_us=1.393
    overload ss_fast_passives_cold: rev1_max=0.81846, rev2_max=0.81849, spread_max=0.88467, vbe_reverse_max_v=0.88467, inp_ma_max=4.3432, inn_ma_max=4.3433, vce_max_v=0.88467
    row cmfb_phase_margin, met on the schematic: 66.3736 deg (at least 45) at ss_fast_passives_cold
    row startup, met on the schematic: 1.38574 us (at most 3) at ss_fast_passives_cold
    row startup_low_supply_hot, met on the schematic: 1.39299 us (at most 3) at ss_fast_passives_cold temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.884674 V (at most 1) at ss_fast_passives_cold
    row vbe_reverse, met on the schematic: 0.884674 V (at most 1) at ss_fast_passives_cold
    Not a sign-off. Schematic of bias, cascode_load, cmfb, neutralise, base_cancel and 6 more; runs in build/crossings/loops_ss_fast_passives_cold/spec

CPU time of each run::

    cmfb       ss_fast_passives_cold                         5.5 s
    overload   ss_fast_passives_cold                        53.8 s
    startup    ss_fast_passives_cold                        26.6 s
    startup    ss_fast_passives_cold_temp_100_vdd_3.0       27.6 s

switched_ss_fast_passives_cold
------------------------------

Command, 56 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range gain2 integrator --corner ss_fast_passives_cold --samples 0 -j 6 --out /work/main/build/crossings/switched_ss_fast_passives_cold

Output::

    range ss_fast_passives_cold: gain_min_db=76.181, gain_min_db_below=76.435, gain_min_db_at=76.386, gain_min_db_above=76.181, gain_edge_db=75.114, gain_zero_db=77.207, range_v=0.79733, outcm_offset_mv=0.83113, outcm_offset_signed_mv=-0.83113
    gain2 ss_fast_passives_cold: t_amp=1.5016e-07..1.5016e-07, vin_zero=-1.771e-13..-1.1046e-13, vin_step=0.25, vd_zero=-0.00012244..-0.00011283, vd_end=0.50432..0.50446, t_band=1.6534e-07..1.6546e-07, t_fine=1.6835e-07..1.6862e-07, gain_error_pct=0.91441, gain_error_signed_pct_at=0.91441, gain_error_signed_pct_above=0.88795, settle_ns=15.307, settle_ns_at=15.181, settle_ns_above=15.307, settle_fine_ns=18.466, hold_error_pct=0.89088, hold_droop_mv_at=-0.11765, hold_droop_mv_above=-0.11265
    gain2 ss_fast_passives_cold temp=100 vdd=3.0: t_amp=1.5016e-07, vin_zero=3.1374e-14..2.7021e-13, vin_step=0.25, vd_zero=-8.6989e-05..-1.898e-05, vd_end=0.50221..0.50291, t_band=1.6834e-07..1.691e-07, t_fine=1.7275e-07..1.9116e-07, gain_error_pct=0.59992, gain_error_signed_pct_at=0.59992, gain_error_signed_pct_above=0.44594, settle_ns=18.948, settle_ns_at=18.948, settle_ns_above=18.182, settle_fine_ns=41.003, hold_error_pct=0.47872, hold_droop_mv_at=-0.606, hold_droop_mv_above=-2.4392
    integrator ss_fast_passives_cold: code=32, held_output=-8.8335e-05..-2.2962e-05, error_mv=0.017445, error_signed_mv=-0.017445
    row output_range_gain, met on the schematic: 76.1808 dB (at least 66) at ss_fast_passives_cold
    row gain2_error, met on the schematic: 0.914407 % (at most 1) at ss_fast_passives_cold
    row gain2_error_low_supply_hot, met on the schematic: 0.599918 % (at most 1) at ss_fast_passives_cold temp=100 vdd=3.0
    row gain2_settling, met on the schematic: 15.3071 ns (at most 40) at ss_fast_passives_cold
    row gain2_settling_low_supply_hot, met on the schematic: 18.948 ns (at most 40) at ss_fast_passives_cold temp=100 vdd=3.0
    row integrator_error, met on the schematic: 0.0174454 mV (at most 0.5) at ss_fast_passives_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/switched_ss_fast_passives_cold/spec

CPU time of each run::

    gain2      ss_fast_passives_cold                        45.1 s
    gain2      ss_fast_passives_cold_temp_100_vdd_3.0       52.2 s
    integrator ss_fast_passives_cold                        50.2 s
    range      ss_fast_passives_cold                        34.1 s

short_ff_slow_passives_hot
--------------------------

Command, 56 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ff_slow_passives_hot --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ff_slow_passives_hot

Output::

    ac ff_slow_passives_hot vicm=-0.1: dc_gain_ac_db=78.954..78.954, ugb=2.1391e+08, phase_ugb=-112.03, ugb_mhz=213.91, pm_deg=67.973, dc_gain_slope_db=78.595, dc_gain_db=78.595
    ac ff_slow_passives_hot vicm=0.0: dc_gain_ac_db=78.829..78.829, ugb=2.1318e+08, phase_ugb=-112.06, ugb_mhz=213.18, pm_deg=67.942, dc_gain_slope_db=78.328, dc_gain_db=78.328
    ac ff_slow_passives_hot vicm=0.1: dc_gain_ac_db=77.93..77.93, ugb=2.0912e+08, phase_ugb=-111.2, ugb_mhz=209.12, pm_deg=68.805, dc_gain_slope_db=76.612, dc_gain_db=76.612
    degen ff_slow_passives_hot vicm=-0.1: bit0_v=0.97821, bit1_v=0.95562, bit2_v=0.93279, bit3_v=0.90951, bit4_v=0.88533, bit5_v=0.85941, half_v=1.0007, master_v=0.86022, min_v=0.85941, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    degen ff_slow_passives_hot vicm=0.0: bit0_v=0.97824, bit1_v=0.95566, bit2_v=0.93283, bit3_v=0.90956, bit4_v=0.8854, bit5_v=0.85953, half_v=1.0007, master_v=0.86022, min_v=0.85953, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    degen ff_slow_passives_hot vicm=0.1: bit0_v=0.97825, bit1_v=0.95567, bit2_v=0.93284, bit3_v=0.90958, bit4_v=0.88543, bit5_v=0.85958, half_v=1.0007, master_v=0.86022, min_v=0.85958, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    trim ff_slow_passives_hot vicm=-0.1: untrimmed_mv=0.011896, code=32, offset_mv=0.011896, input_current_ua=0.25314, input_current_p_ua=0.25314, input_current_n_ua=0.25313, input_offset_current_na=0.010979, output_cm_mv=3.064
    trim ff_slow_passives_hot vicm=0.0: untrimmed_mv=0.01152, code=32, offset_mv=0.01152, input_current_ua=0.25353, input_current_p_ua=0.25353, input_current_n_ua=0.25352, input_offset_current_na=0.010633, output_cm_mv=3.0354
    trim ff_slow_passives_hot vicm=0.1: untrimmed_mv=0.011358, code=32, offset_mv=0.011358, input_current_ua=0.25393, input_current_p_ua=0.25393, input_current_n_ua=0.25392, input_offset_current_na=0.010488, output_cm_mv=3.0217
    trim ff_slow_passives_hot temp=100 vdd=3.0 vicm=-0.1: untrimmed_mv=0.013075, code=32, offset_mv=0.013075, input_current_ua=0.25389, input_current_p_ua=0.25389, input_current_n_ua=0.25388, input_offset_current_na=0.012086, output_cm_mv=3.0811
    trim ff_slow_passives_hot temp=100 vdd=3.0 vicm=0.0: untrimmed_mv=0.01271, code=32, offset_mv=0.01271, input_current_ua=0.25453, input_current_p_ua=0.25453, input_current_n_ua=0.25451, input_offset_current_na=0.011762, output_cm_mv=3.0531
    trim ff_slow_passives_hot temp=100 vdd=3.0 vicm=0.1: untrimmed_mv=0.012559, code=32, offset_mv=0.012559, input_current_ua=0.25553, input_current_p_ua=0.25553, input_current_n_ua=0.25552, input_offset_current_na=0.011697, output_cm_mv=3.0404
    row dc_gain, met on the schematic: 76.6119 dB (at least 66) at ff_slow_passives_hot vicm=0.1; 3 values from 76.612 to 78.595
    row unity_gain_bandwidth, met on the schematic: 209.116 MHz (at least 40) at ff_slow_passives_hot vicm=0.1; 3 values from 209.12 to 213.91
    row phase_margin, met on the schematic: 67.9424 deg (at least 55) at ff_slow_passives_hot vicm=0.0; 3 values from 67.942 to 68.805
    row mirror_margin, met on the schematic: 0.544475 V (at least 0.3) at ff_slow_passives_hot vicm=-0.1; 3 values from 0.54448 to 0.54448
    row input_bias_current, met on the schematic: 0.253931 uA (at most 0.5) at ff_slow_passives_hot vicm=0.1; 3 values from 0.25314 to 0.25393
    row input_bias_current_low_supply_hot, met on the schematic: 0.255533 uA (at most 0.5) at ff_slow_passives_hot temp=100 vdd=3.0 vicm=0.1; 3 values from 0.25389 to 0.25553
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/short_ff_slow_passives_hot/spec

CPU time of each run::

    ac         ff_slow_passives_hot_vicm_-0.1                8.7 s
    ac         ff_slow_passives_hot_vicm_0.0                 9.7 s
    ac         ff_slow_passives_hot_vicm_0.1                10.7 s
    degen      ff_slow_passives_hot_vicm_-0.1                7.7 s
    degen      ff_slow_passives_hot_vicm_0.0                 5.7 s
    degen      ff_slow_passives_hot_vicm_0.1                 6.7 s
    trim       ff_slow_passives_hot_temp_100_vdd_3.0_vicm_-0.1     35.1 s
    trim       ff_slow_passives_hot_temp_100_vdd_3.0_vicm_0.0     37.3 s
    trim       ff_slow_passives_hot_temp_100_vdd_3.0_vicm_0.1     39.0 s
    trim       ff_slow_passives_hot_vicm_-0.1               44.4 s
    trim       ff_slow_passives_hot_vicm_0.0                39.6 s
    trim       ff_slow_passives_hot_vicm_0.1                41.8 s

loops_ff_slow_passives_hot
--------------------------

Command, 68 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ff_slow_passives_hot --samples 0 -j 6 --out /work/main/build/crossings/loops_ff_slow_passives_hot

Output::

    cmfb ff_slow_passives_hot: loop_dc_db=80.119, cm_ugb=1.7715e+07, cm_phase=-113.61, pm_deg=66.39
    startup ff_slow_passives_hot: cm_end=3.3231, cm_offset_mv=3.3231, settle_us=1.8302
    startup ff_slow_passives_hot temp=100 vdd=3.0: cm_end=3.3472, cm_offset_mv=3.3472, settle_us=1.5554
    overload ff_slow_passives_hot: rev1_max=0.82898, rev2_max=0.82899, spread_max=0.8448, vbe_reverse_max_v=0.8448, inp_ma_max=4.7643, inn_ma_max=4.7643, vce_max_v=0.89539
    row cmfb_phase_margin, met on the schematic: 66.3903 deg (at least 45) at ff_slow_passives_hot
    row startup, met on the schematic: 1.83019 us (at most 3) at ff_slow_passives_hot
    row startup_low_supply_hot, met on the schematic: 1.5554 us (at most 3) at ff_slow_passives_hot temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.895392 V (at most 1) at ff_slow_passives_hot
    row vbe_reverse, met on the schematic: 0.844801 V (at most 1) at ff_slow_passives_hot
    Not a sign-off. Schematic of bias, cascode_load, cmfb, neutralise, base_cancel and 6 more; runs in build/crossings/loops_ff_slow_passives_hot/spec

CPU time of each run::

    cmfb       ff_slow_passives_hot                         22.9 s
    overload   ff_slow_passives_hot                         64.2 s
    startup    ff_slow_passives_hot                         29.0 s
    startup    ff_slow_passives_hot_temp_100_vdd_3.0        28.0 s

switched_ff_slow_passives_hot
-----------------------------

Command, 68 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range gain2 integrator --corner ff_slow_passives_hot --samples 0 -j 6 --out /work/main/build/crossings/switched_ff_slow_passives_hot

Output::

    range ff_slow_passives_hot: gain_min_db=70.987, gain_min_db_below=77.431, gain_min_db_at=74.023, gain_min_db_above=70.987, gain_edge_db=67.456, gain_zero_db=78.322, range_v=0.52571, outcm_offset_mv=3.3519, outcm_offset_signed_mv=3.3519
    gain2 ff_slow_passives_hot: t_amp=1.5016e-07, vin_zero=-1.3003e-14..-8.427e-15, vin_step=0.25, vd_zero=-9.3512e-05..-6.8509e-05, vd_end=0.49553..0.49719, t_band=1.7725e-07..1.7731e-07, t_fine=1.8377e-07..1.8513e-07, gain_error_pct=0.87618, gain_error_signed_pct_at=-0.54734, gain_error_signed_pct_above=-0.87618, settle_ns=27.151, settle_ns_at=27.096, settle_ns_above=27.151, settle_fine_ns=34.971, hold_error_pct=1.1004, hold_droop_mv_at=-0.25708, hold_droop_mv_above=-1.121
    gain2 ff_slow_passives_hot temp=100 vdd=3.0: t_amp=1.5016e-07, vin_zero=-1.1396e-13..-6.8567e-16, vin_step=0.25, vd_zero=-0.00010988..-9.7706e-05, vd_end=0.49597..0.49744, t_band=1.7595e-07..1.7614e-07, t_fine=1.813e-07..1.8328e-07, gain_error_pct=0.78412, gain_error_signed_pct_at=-0.4927, gain_error_signed_pct_above=-0.78412, settle_ns=25.978, settle_ns_at=25.978, settle_ns_above=25.788, settle_fine_ns=33.119, hold_error_pct=1.0567, hold_droop_mv_at=-0.31385, hold_droop_mv_above=-1.3627
    integrator ff_slow_passives_hot: code=32, held_output=-4.9357e-05..-8.1682e-06, error_mv=0.010708, error_signed_mv=-0.010708
    row output_range_gain, met on the schematic: 70.9872 dB (at least 66) at ff_slow_passives_hot
    row gain2_error, met on the schematic: 0.876178 % (at most 1) at ff_slow_passives_hot
    row gain2_error_low_supply_hot, met on the schematic: 0.784124 % (at most 1) at ff_slow_passives_hot temp=100 vdd=3.0
    row gain2_settling, met on the schematic: 27.1509 ns (at most 40) at ff_slow_passives_hot
    row gain2_settling_low_supply_hot, met on the schematic: 25.9783 ns (at most 40) at ff_slow_passives_hot temp=100 vdd=3.0
    row integrator_error, met on the schematic: 0.0107083 mV (at most 0.5) at ff_slow_passives_hot
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/switched_ff_slow_passives_hot/spec

CPU time of each run::

    gain2      ff_slow_passives_hot                         53.0 s
    gain2      ff_slow_passives_hot_temp_100_vdd_3.0        43.9 s
    integrator ff_slow_passives_hot                         63.0 s
    range      ff_slow_passives_hot                         26.8 s

rejection_slow_cold
-------------------

Command, 26 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml rejection --corner slow_cold --samples 8 --seed 5001 -j 6 --out /work/main/build/crossings/rejection_slow_cold

Output::

    rejection slow_cold mismatch: psrr_db=109.41..150.84(sigma 13.8), cmrr_db=105.57..109.41(sigma 1.6), psrr_1mhz_db=94.284..101.71(sigma 2.43), cmrr_1mhz_db=87.427..99.67(sigma 4.54), vdd_to_cm_db=-77.075..-71.11(sigma 1.88)
    rejection slow_cold temp=100 vdd=3.0 mismatch: psrr_db=102.99..135.41(sigma 11), cmrr_db=102.23..132.22(sigma 9.99), psrr_1mhz_db=86.936..95.639(sigma 2.96), cmrr_1mhz_db=86.02..98.109(sigma 4.65), vdd_to_cm_db=-79.079..-74.852(sigma 1.41)
    row psrr, met on the schematic: 109.406 dB (at least 60) at slow_cold sample 50010003; 8 values from 109.41 to 150.84
    row psrr_low_supply_hot, met on the schematic: 102.988 dB (at least 60) at slow_cold temp=100 vdd=3.0 sample 50010008; 8 values from 102.99 to 135.41
    row cmrr, met on the schematic: 105.572 dB (at least 60) at slow_cold sample 50010004; 8 values from 105.57 to 109.41
    row cmrr_low_supply_hot, met on the schematic: 102.229 dB (at least 60) at slow_cold temp=100 vdd=3.0 sample 50010008; 8 values from 102.23 to 132.22
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/rejection_slow_cold/spec

CPU time of each run::

    rejection  slow_cold_sample_50010001                     6.3 s
    rejection  slow_cold_sample_50010002                     5.3 s
    rejection  slow_cold_sample_50010003                     4.3 s
    rejection  slow_cold_sample_50010004                     6.3 s
    rejection  slow_cold_sample_50010005                     6.3 s
    rejection  slow_cold_sample_50010006                     5.3 s
    rejection  slow_cold_sample_50010007                     6.0 s
    rejection  slow_cold_sample_50010008                     5.5 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010001      8.1 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010002      7.9 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010003      9.7 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010004     11.3 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010005     10.0 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010006      9.3 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010007      7.5 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010008      7.1 s

rejection_ff_hot_low
--------------------

Command, 30 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml rejection --corner ff_hot_low --samples 8 --seed 5002 -j 6 --out /work/main/build/crossings/rejection_ff_hot_low

Output::

    rejection ff_hot_low mismatch: psrr_db=99.132..118.75(sigma 6.68), cmrr_db=107.95..125.74(sigma 6.35), psrr_1mhz_db=95.374..100.07(sigma 1.48), cmrr_1mhz_db=87.334..93.144(sigma 1.72), vdd_to_cm_db=-81.34..-63.206(sigma 5.15)
    rejection ff_hot_low temp=100 vdd=3.0 mismatch: psrr_db=99.132..118.75(sigma 6.68), cmrr_db=107.95..125.74(sigma 6.35), psrr_1mhz_db=95.374..100.07(sigma 1.48), cmrr_1mhz_db=87.334..93.144(sigma 1.72), vdd_to_cm_db=-81.34..-63.206(sigma 5.15)
    row psrr, met on the schematic: 99.1319 dB (at least 60) at ff_hot_low sample 50020002; 8 values from 99.132 to 118.75
    row psrr_low_supply_hot, met on the schematic: 99.1319 dB (at least 60) at ff_hot_low temp=100 vdd=3.0 sample 50020002; 8 values from 99.132 to 118.75
    row cmrr, met on the schematic: 107.951 dB (at least 60) at ff_hot_low sample 50020002; 8 values from 107.95 to 125.74
    row cmrr_low_supply_hot, met on the schematic: 107.951 dB (at least 60) at ff_hot_low temp=100 vdd=3.0 sample 50020002; 8 values from 107.95 to 125.74
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/rejection_ff_hot_low/spec

CPU time of each run::

    rejection  ff_hot_low_sample_50020001                    7.2 s
    rejection  ff_hot_low_sample_50020002                    7.2 s
    rejection  ff_hot_low_sample_50020003                    8.2 s
    rejection  ff_hot_low_sample_50020004                    8.2 s
    rejection  ff_hot_low_sample_50020005                    9.2 s
    rejection  ff_hot_low_sample_50020006                    9.2 s
    rejection  ff_hot_low_sample_50020007                    5.9 s
    rejection  ff_hot_low_sample_50020008                    8.3 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020001      7.3 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020002      8.2 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020003      9.0 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020004      8.9 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020005      9.4 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020006      8.8 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020007      6.3 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020008      8.5 s

rejection_ss_hot_low
--------------------

Command, 41 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml rejection --corner ss_hot_low --samples 8 --seed 5003 -j 6 --out /work/main/build/crossings/rejection_ss_hot_low

Output::

    rejection ss_hot_low mismatch: psrr_db=109.16..134.82(sigma 9.54), cmrr_db=107.31..134.99(sigma 9), psrr_1mhz_db=88.406..92.761(sigma 1.62), cmrr_1mhz_db=87.726..94.43(sigma 2.23), vdd_to_cm_db=-79.221..-73.289(sigma 1.96)
    rejection ss_hot_low temp=100 vdd=3.0 mismatch: psrr_db=109.16..134.82(sigma 9.54), cmrr_db=107.31..134.99(sigma 9), psrr_1mhz_db=88.406..92.761(sigma 1.62), cmrr_1mhz_db=87.726..94.43(sigma 2.23), vdd_to_cm_db=-79.221..-73.289(sigma 1.96)
    row psrr, met on the schematic: 109.163 dB (at least 60) at ss_hot_low sample 50030004; 8 values from 109.16 to 134.82
    row psrr_low_supply_hot, met on the schematic: 109.163 dB (at least 60) at ss_hot_low temp=100 vdd=3.0 sample 50030004; 8 values from 109.16 to 134.82
    row cmrr, met on the schematic: 107.309 dB (at least 60) at ss_hot_low sample 50030007; 8 values from 107.31 to 134.99
    row cmrr_low_supply_hot, met on the schematic: 107.309 dB (at least 60) at ss_hot_low temp=100 vdd=3.0 sample 50030007; 8 values from 107.31 to 134.99
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/rejection_ss_hot_low/spec

CPU time of each run::

    rejection  ss_hot_low_sample_50030001                   14.6 s
    rejection  ss_hot_low_sample_50030002                   13.6 s
    rejection  ss_hot_low_sample_50030003                   13.6 s
    rejection  ss_hot_low_sample_50030004                   15.4 s
    rejection  ss_hot_low_sample_50030005                   14.4 s
    rejection  ss_hot_low_sample_50030006                   12.6 s
    rejection  ss_hot_low_sample_50030007                   10.3 s
    rejection  ss_hot_low_sample_50030008                   12.0 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030001     10.1 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030002      9.7 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030003      9.6 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030004     12.6 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030005      9.8 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030006      9.4 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030007      7.2 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030008     10.1 s

rejection_ss_fast_passives_cold
-------------------------------

Command, 35 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml rejection --corner ss_fast_passives_cold --samples 8 --seed 5004 -j 6 --out /work/main/build/crossings/rejection_ss_fast_passives_cold

Output::

    rejection ss_fast_passives_cold mismatch: psrr_db=99.173..127.57(sigma 10.2), cmrr_db=105.52..111.72(sigma 2.06), psrr_1mhz_db=96.272..108.18(sigma 3.78), cmrr_1mhz_db=88.731..97.482(sigma 2.73), vdd_to_cm_db=-72.742..-62.867(sigma 3.1)
    rejection ss_fast_passives_cold temp=100 vdd=3.0 mismatch: psrr_db=96..110.31(sigma 4.71), cmrr_db=96.597..120.61(sigma 7.38), psrr_1mhz_db=90.381..99.552(sigma 3.06), cmrr_1mhz_db=87.323..94.908(sigma 2.73), vdd_to_cm_db=-70.406..-60.932(sigma 2.93)
    row psrr, met on the schematic: 99.1732 dB (at least 60) at ss_fast_passives_cold sample 50040002; 8 values from 99.173 to 127.57
    row psrr_low_supply_hot, met on the schematic: 95.9998 dB (at least 60) at ss_fast_passives_cold temp=100 vdd=3.0 sample 50040002; 8 values from 96 to 110.31
    row cmrr, met on the schematic: 105.516 dB (at least 60) at ss_fast_passives_cold sample 50040004; 8 values from 105.52 to 111.72
    row cmrr_low_supply_hot, met on the schematic: 96.5974 dB (at least 60) at ss_fast_passives_cold temp=100 vdd=3.0 sample 50040004; 8 values from 96.597 to 120.61
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/rejection_ss_fast_passives_cold/spec

CPU time of each run::

    rejection  ss_fast_passives_cold_sample_50040001         7.8 s
    rejection  ss_fast_passives_cold_sample_50040002         6.8 s
    rejection  ss_fast_passives_cold_sample_50040003         5.8 s
    rejection  ss_fast_passives_cold_sample_50040004         7.7 s
    rejection  ss_fast_passives_cold_sample_50040005         7.8 s
    rejection  ss_fast_passives_cold_sample_50040006         4.8 s
    rejection  ss_fast_passives_cold_sample_50040007         5.7 s
    rejection  ss_fast_passives_cold_sample_50040008        10.2 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040001     13.8 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040002     10.8 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040003     11.4 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040004     13.1 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040005     11.6 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040006     12.0 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040007      9.0 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040008      9.0 s

rejection_ff_slow_passives_hot
------------------------------

Command, 39 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml rejection --corner ff_slow_passives_hot --samples 8 --seed 5005 -j 6 --out /work/main/build/crossings/rejection_ff_slow_passives_hot

Output::

    rejection ff_slow_passives_hot mismatch: psrr_db=102.2..128.57(sigma 8.53), cmrr_db=109.56..117.3(sigma 2.9), psrr_1mhz_db=93.229..98.252(sigma 1.56), cmrr_1mhz_db=89.977..99.165(sigma 3.57), vdd_to_cm_db=-79.347..-77.422(sigma 0.719)
    rejection ff_slow_passives_hot temp=100 vdd=3.0 mismatch: psrr_db=105.29..122.25(sigma 5.56), cmrr_db=110.29..119.39(sigma 3.16), psrr_1mhz_db=91.911..97.728(sigma 1.86), cmrr_1mhz_db=90.402..99.708(sigma 3.81), vdd_to_cm_db=-78.648..-68.981(sigma 3.15)
    row psrr, met on the schematic: 102.205 dB (at least 60) at ff_slow_passives_hot sample 50050001; 8 values from 102.2 to 128.57
    row psrr_low_supply_hot, met on the schematic: 105.294 dB (at least 60) at ff_slow_passives_hot temp=100 vdd=3.0 sample 50050001; 8 values from 105.29 to 122.25
    row cmrr, met on the schematic: 109.564 dB (at least 60) at ff_slow_passives_hot sample 50050005; 8 values from 109.56 to 117.3
    row cmrr_low_supply_hot, met on the schematic: 110.288 dB (at least 60) at ff_slow_passives_hot temp=100 vdd=3.0 sample 50050001; 8 values from 110.29 to 119.39
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/rejection_ff_slow_passives_hot/spec

CPU time of each run::

    rejection  ff_slow_passives_hot_sample_50050001         16.7 s
    rejection  ff_slow_passives_hot_sample_50050002         13.6 s
    rejection  ff_slow_passives_hot_sample_50050003         16.6 s
    rejection  ff_slow_passives_hot_sample_50050004         14.3 s
    rejection  ff_slow_passives_hot_sample_50050005         13.6 s
    rejection  ff_slow_passives_hot_sample_50050006         13.5 s
    rejection  ff_slow_passives_hot_sample_50050007         14.8 s
    rejection  ff_slow_passives_hot_sample_50050008         12.3 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050001     10.1 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050002     10.9 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050003     11.0 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050004      9.3 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050005      9.1 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050006      7.7 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050007      7.9 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050008      7.8 s

integrator_slow_cold
--------------------

Command, 392 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml integrator --corner slow_cold --samples 24 --seed 6001 -j 6 --out /work/main/build/crossings/integrator_slow_cold

Output::

    integrator slow_cold: code=32, held_output=-6.4292e-05..-1.6877e-05, error_mv=0.012554, error_signed_mv=-0.012554
    integrator slow_cold temp=100 vdd=3.0 mismatch: code=26..37(sigma 2.9), held_output=-0.0016004..0.0015619(sigma 0.000442), error_mv=0.0049102..0.38505(sigma 0.106), error_signed_mv=-0.36804..0.38505(sigma 0.17)
    row integrator_error, met on the schematic: 0.0125543 mV (at most 0.5) at slow_cold
    row integrator_error_low_supply_hot, met on the schematic: 0.385054 mV (at most 0.5) at slow_cold temp=100 vdd=3.0 sample 60010024; 24 values from 0.0049102 to 0.38505
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/integrator_slow_cold/spec

CPU time of each run::

    integrator slow_cold                                    62.5 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010001     81.2 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010002     86.5 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010003     69.1 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010004     69.2 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010005     74.4 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010006     84.4 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010007     83.8 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010008     88.7 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010009     87.8 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010010     93.3 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010011     92.0 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010012     88.8 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010013     79.6 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010014     96.6 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010015     89.1 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010016     78.4 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010017     84.1 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010018     96.0 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010019     76.6 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010020     85.9 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010021    100.5 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010022     85.1 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010023     84.2 s
    integrator slow_cold_temp_100_vdd_3.0_sample_60010024     72.0 s

integrator_ff_hot_low
---------------------

Command, 371 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml integrator --corner ff_hot_low --samples 24 --seed 6002 -j 6 --out /work/main/build/crossings/integrator_ff_hot_low

Output::

    integrator ff_hot_low: code=32, held_output=-0.00010321..-2.6289e-05, error_mv=0.020544, error_signed_mv=-0.020544
    integrator ff_hot_low temp=100 vdd=3.0 mismatch: code=24..38(sigma 3.83), held_output=-0.0017238..0.0013368(sigma 0.00051), error_mv=0.019553..0.35806(sigma 0.106), error_signed_mv=-0.35806..0.34425(sigma 0.169)
    row integrator_error, met on the schematic: 0.0205439 mV (at most 0.5) at ff_hot_low
    row integrator_error_low_supply_hot, met on the schematic: 0.358059 mV (at most 0.5) at ff_hot_low temp=100 vdd=3.0 sample 60020017; 24 values from 0.019553 to 0.35806
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/integrator_ff_hot_low/spec

CPU time of each run::

    integrator ff_hot_low                                   83.3 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020001    102.4 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020002     79.0 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020003     78.0 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020004     75.9 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020005     68.2 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020006     80.8 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020007     72.2 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020008     70.8 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020009     73.6 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020010     77.7 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020011     82.0 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020012     78.7 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020013     76.2 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020014     74.8 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020015     83.1 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020016     79.5 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020017     87.5 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020018     78.2 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020019    104.1 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020020     83.0 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020021     84.4 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020022     85.9 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020023     66.2 s
    integrator ff_hot_low_temp_100_vdd_3.0_sample_60020024     60.8 s

integrator_ss_hot_low
---------------------

Command, 409 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml integrator --corner ss_hot_low --samples 24 --seed 6003 -j 6 --out /work/main/build/crossings/integrator_ss_hot_low

Output::

    integrator ss_hot_low: code=32, held_output=-5.3179e-05..-1.6371e-05, error_mv=0.009396, error_signed_mv=-0.009396
    integrator ss_hot_low temp=100 vdd=3.0 mismatch: code=24..37(sigma 3.17), held_output=-0.0011174..0.0021014(sigma 0.000557), error_mv=0.01044..0.48644(sigma 0.121), error_signed_mv=-0.24334..0.48644(sigma 0.183)
    row integrator_error, met on the schematic: 0.00939605 mV (at most 0.5) at ss_hot_low
    row integrator_error_low_supply_hot, met on the schematic: 0.486438 mV (at most 0.5) at ss_hot_low temp=100 vdd=3.0 sample 60030003; 24 values from 0.01044 to 0.48644
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/integrator_ss_hot_low/spec

CPU time of each run::

    integrator ss_hot_low                                   87.0 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030001     87.1 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030002     86.3 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030003     98.2 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030004     85.3 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030005     88.3 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030006     96.3 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030007     90.1 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030008     92.0 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030009     85.8 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030010     95.9 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030011     81.0 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030012     66.7 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030013     85.6 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030014     84.0 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030015     87.7 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030016     81.4 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030017     86.9 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030018     90.2 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030019     84.2 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030020     87.3 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030021     79.6 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030022     87.6 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030023    107.5 s
    integrator ss_hot_low_temp_100_vdd_3.0_sample_60030024     72.1 s

integrator_ss_fast_passives_cold
--------------------------------

Command, 327 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml integrator --corner ss_fast_passives_cold --samples 24 --seed 6004 -j 6 --out /work/main/build/crossings/integrator_ss_fast_passives_cold

Output::

    integrator ss_fast_passives_cold: code=32, held_output=-8.8335e-05..-2.2962e-05, error_mv=0.017445, error_signed_mv=-0.017445
    integrator ss_fast_passives_cold temp=100 vdd=3.0 mismatch: code=28..40(sigma 3.03), held_output=-0.00099319..0.0011768(sigma 0.00038), error_mv=0.019445..0.29425(sigma 0.0751), error_signed_mv=-0.24798..0.29425(sigma 0.142)
    row integrator_error, met on the schematic: 0.0174454 mV (at most 0.5) at ss_fast_passives_cold
    row integrator_error_low_supply_hot, met on the schematic: 0.294251 mV (at most 0.5) at ss_fast_passives_cold temp=100 vdd=3.0 sample 60040018; 24 values from 0.019445 to 0.29425
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/integrator_ss_fast_passives_cold/spec

CPU time of each run::

    integrator ss_fast_passives_cold                        59.5 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040001     75.7 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040002     82.1 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040003     80.7 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040004     76.0 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040005     72.5 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040006     74.5 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040007     73.3 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040008     68.8 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040009     69.8 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040010     72.4 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040011     65.7 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040012     52.4 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040013     50.9 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040014     51.1 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040015     52.5 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040016     56.5 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040017     62.0 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040018     60.2 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040019     57.9 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040020     63.3 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040021     87.5 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040022     74.8 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040023     67.7 s
    integrator ss_fast_passives_cold_temp_100_vdd_3.0_sample_60040024     72.7 s

integrator_ff_slow_passives_hot
-------------------------------

Command, 388 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml integrator --corner ff_slow_passives_hot --samples 24 --seed 6005 -j 6 --out /work/main/build/crossings/integrator_ff_slow_passives_hot

Output::

    integrator ff_slow_passives_hot: code=32, held_output=-4.9357e-05..-8.1682e-06, error_mv=0.010708, error_signed_mv=-0.010708
    integrator ff_slow_passives_hot temp=100 vdd=3.0 mismatch: code=26..37(sigma 2.87), held_output=-0.001481..0.0013691(sigma 0.000451), error_mv=0.0040384..0.33582(sigma 0.087), error_signed_mv=-0.33582..0.30887(sigma 0.146)
    row integrator_error, met on the schematic: 0.0107083 mV (at most 0.5) at ff_slow_passives_hot
    row integrator_error_low_supply_hot, met on the schematic: 0.33582 mV (at most 0.5) at ff_slow_passives_hot temp=100 vdd=3.0 sample 60050016; 24 values from 0.0040384 to 0.33582
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/integrator_ff_slow_passives_hot/spec

CPU time of each run::

    integrator ff_slow_passives_hot                         75.3 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050001     82.8 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050002     70.2 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050003     65.1 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050004     63.7 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050005     67.7 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050006     65.7 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050007     83.8 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050008     58.5 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050009     59.8 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050010     65.3 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050011     65.3 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050012     57.3 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050013     60.8 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050014     91.2 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050015     74.2 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050016     77.6 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050017     74.7 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050018     73.3 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050019     70.3 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050020     70.2 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050021     89.1 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050022     87.1 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050023     82.6 s
    integrator ff_slow_passives_hot_temp_100_vdd_3.0_sample_60050024     75.2 s

range_ff_hot_low
----------------

Command, 52 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range --corner ff_hot_low --samples 8 --seed 7001 -j 6 --out /work/main/build/crossings/range_ff_hot_low

Output::

    range ff_hot_low: gain_min_db=67.699, gain_min_db_below=72.409, gain_min_db_at=71.576, gain_min_db_above=67.699, gain_edge_db=62.985, gain_zero_db=73.614, range_v=0.4421, outcm_offset_mv=1.134, outcm_offset_signed_mv=1.134
    range ff_hot_low temp=100 vdd=3.0 mismatch: gain_min_db=67.329..68.146(sigma 0.245), gain_min_db_below=72.062..72.869(sigma 0.298), gain_min_db_at=70.942..72.072(sigma 0.352), gain_min_db_above=67.329..68.146(sigma 0.245), gain_edge_db=62.591..63.494(sigma 0.306), gain_zero_db=73.33..74.124(sigma 0.276), range_v=0.43574..0.45127(sigma 0.00537), outcm_offset_mv=0.23164..7.0776(sigma 2.24), outcm_offset_signed_mv=-1.4816..7.0776(sigma 2.9)
    row output_range_gain, met on the schematic: 67.6989 dB (at least 66) at ff_hot_low
    row output_range_gain_low_supply_hot, met on the schematic: 67.3294 dB (at least 66) at ff_hot_low temp=100 vdd=3.0 sample 70010004; 8 values from 67.329 to 68.146
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/range_ff_hot_low/spec

CPU time of each run::

    range      ff_hot_low                                   28.2 s
    range      ff_hot_low_temp_100_vdd_3.0_sample_70010001     24.1 s
    range      ff_hot_low_temp_100_vdd_3.0_sample_70010002     21.9 s
    range      ff_hot_low_temp_100_vdd_3.0_sample_70010003     25.2 s
    range      ff_hot_low_temp_100_vdd_3.0_sample_70010004     21.0 s
    range      ff_hot_low_temp_100_vdd_3.0_sample_70010005     20.1 s
    range      ff_hot_low_temp_100_vdd_3.0_sample_70010006     18.6 s
    range      ff_hot_low_temp_100_vdd_3.0_sample_70010007     25.7 s
    range      ff_hot_low_temp_100_vdd_3.0_sample_70010008     19.2 s

range_ss_hot_low
----------------

Command, 49 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range --corner ss_hot_low --samples 8 --seed 7002 -j 6 --out /work/main/build/crossings/range_ss_hot_low

Output::

    range ss_hot_low: gain_min_db=70.85, gain_min_db_below=75.776, gain_min_db_at=74.521, gain_min_db_above=70.85, gain_edge_db=65.796, gain_zero_db=77.002, range_v=0.49666, outcm_offset_mv=2.7579, outcm_offset_signed_mv=2.7579
    range ss_hot_low temp=100 vdd=3.0 mismatch: gain_min_db=70.531..71.203(sigma 0.247), gain_min_db_below=75.58..76.211(sigma 0.213), gain_min_db_at=74.289..74.946(sigma 0.229), gain_min_db_above=70.531..71.203(sigma 0.247), gain_edge_db=65.377..66.155(sigma 0.273), gain_zero_db=76.86..77.398(sigma 0.182), range_v=0.48998..0.50255(sigma 0.00443), outcm_offset_mv=0.17373..5.8504(sigma 1.78), outcm_offset_signed_mv=-0.17373..5.8504(sigma 1.86)
    row output_range_gain, met on the schematic: 70.8501 dB (at least 66) at ss_hot_low
    row output_range_gain_low_supply_hot, met on the schematic: 70.5306 dB (at least 66) at ss_hot_low temp=100 vdd=3.0 sample 70020007; 8 values from 70.531 to 71.203
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/range_ss_hot_low/spec

CPU time of each run::

    range      ss_hot_low                                   24.9 s
    range      ss_hot_low_temp_100_vdd_3.0_sample_70020001     25.9 s
    range      ss_hot_low_temp_100_vdd_3.0_sample_70020002     24.9 s
    range      ss_hot_low_temp_100_vdd_3.0_sample_70020003     25.9 s
    range      ss_hot_low_temp_100_vdd_3.0_sample_70020004     26.9 s
    range      ss_hot_low_temp_100_vdd_3.0_sample_70020005     22.9 s
    range      ss_hot_low_temp_100_vdd_3.0_sample_70020006     19.1 s
    range      ss_hot_low_temp_100_vdd_3.0_sample_70020007     19.6 s
    range      ss_hot_low_temp_100_vdd_3.0_sample_70020008     18.2 s

range_ss_fast_passives_hot_low
------------------------------

Command, 41 s wall::

    signoff sim signoff/laktrim.toml range --corner ss_fast_passives_cold --at vdd=3.0 --at temp=100 --samples 8 --seed 7003 -j 6 --out /work/main/build/crossings/range_ss_fast_passives_hot_low

Output::

    range ss_fast_passives_cold temp=100.0 vdd=3.0: gain_min_db=66.722, gain_min_db_below=70.786, gain_min_db_at=70.195, gain_min_db_above=66.722, gain_edge_db=61.403, gain_zero_db=72.193, range_v=0.41673, outcm_offset_mv=0.29966, outcm_offset_signed_mv=0.29966
    range ss_fast_passives_cold temp=100.0 vdd=3.0 mismatch: gain_min_db=65.992..67.03(sigma 0.3), gain_min_db_below=69.722..71.505(sigma 0.532), gain_min_db_at=69.223..70.783(sigma 0.466), gain_min_db_above=65.992..67.03(sigma 0.3), gain_edge_db=60.817..61.706(sigma 0.321), gain_zero_db=71.265..73.035(sigma 0.529), range_v=0.39981..0.42224(sigma 0.0068), outcm_offset_mv=0.15703..4.9752(sigma 1.7), outcm_offset_signed_mv=-4.9752..3.6371(sigma 2.88)
    row output_range_gain, met on the schematic: 66.7217 dB (at least 66) at ss_fast_passives_cold temp=100.0 vdd=3.0
    row output_range_gain_low_supply_hot, missed on the schematic: 65.9924 dB (at least 66) at ss_fast_passives_cold temp=100.0 vdd=3.0 sample 70030007; 8 values from 65.992 to 67.03, 1 outside
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/range_ss_fast_passives_hot_low/spec
    
    (signoff sim ended with an error: child process exited abnormally)

CPU time of each run::

    range      ss_fast_passives_cold_temp_100.0_vdd_3.0     17.3 s
    range      ss_fast_passives_cold_temp_100.0_vdd_3.0_sample_70030001     21.3 s
    range      ss_fast_passives_cold_temp_100.0_vdd_3.0_sample_70030002     17.3 s
    range      ss_fast_passives_cold_temp_100.0_vdd_3.0_sample_70030003     20.3 s
    range      ss_fast_passives_cold_temp_100.0_vdd_3.0_sample_70030004     15.3 s
    range      ss_fast_passives_cold_temp_100.0_vdd_3.0_sample_70030005     16.3 s
    range      ss_fast_passives_cold_temp_100.0_vdd_3.0_sample_70030006     15.5 s
    range      ss_fast_passives_cold_temp_100.0_vdd_3.0_sample_70030007     16.4 s
    range      ss_fast_passives_cold_temp_100.0_vdd_3.0_sample_70030008     19.6 s

mismatch_tt
-----------

Command, 1387 s wall::

    signoff sim signoff/laktrim.toml trim drift degen transfer --corner tt --samples 24 --seed 3001 -j 6 --out /work/main/build/crossings/mismatch_tt

Output::

    trim tt mismatch: 1 of 24 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/mismatch_tt/spec/trim/tt_sample_30010013/run.log
    drift tt mismatch: 1 of 24 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/mismatch_tt/spec/drift/tt_sample_30010013/run.log
    degen tt temp=0 mismatch: bit0_v=0.67806..0.72186(sigma 0.0102), bit1_v=0.65571..0.7038(sigma 0.00961), bit2_v=0.64471..0.68878(sigma 0.00989), bit3_v=0.62292..0.67209(sigma 0.0109), bit4_v=0.60765..0.65799(sigma 0.0103), bit5_v=0.59121..0.63652(sigma 0.0103), half_v=0.69136..0.73509(sigma 0.00995), master_v=0.59394..0.63696(sigma 0.00975), min_v=0.59121..0.63652(sigma 0.0103), master_margin_v=1.1208..1.1916(sigma 0.0148), rail_margin_v=0.43221..0.49972(sigma 0.0143), widlar_in_margin_v=2.0612..2.073(sigma 0.00285), widlar_out_margin_v=1.242..1.2654(sigma 0.00642), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.43221..0.49972(sigma 0.0143)
    degen tt temp=100 mismatch: bit0_v=0.93095..0.98825(sigma 0.0134), bit1_v=0.89999..0.96326(sigma 0.0125), bit2_v=0.88479..0.94253(sigma 0.0129), bit3_v=0.85485..0.91962(sigma 0.0142), bit4_v=0.83409..0.90045(sigma 0.0134), bit5_v=0.81205..0.87176(sigma 0.0135), half_v=0.94939..1.0066(sigma 0.0129), master_v=0.81568..0.87233(sigma 0.0127), min_v=0.81205..0.87176(sigma 0.0135), master_margin_v=1.1208..1.1916(sigma 0.0148), rail_margin_v=0.43221..0.49972(sigma 0.0143), widlar_in_margin_v=2.0612..2.073(sigma 0.00285), widlar_out_margin_v=1.242..1.2654(sigma 0.00642), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.43221..0.49972(sigma 0.0143)
    degen tt mismatch: bit0_v=0.74567..0.79315(sigma 0.0111), bit1_v=0.72102..0.77324(sigma 0.0104), bit2_v=0.7089..0.7567(sigma 0.0107), bit3_v=0.68495..0.73835(sigma 0.0118), bit4_v=0.66822..0.7229(sigma 0.0111), bit5_v=0.6503..0.69953(sigma 0.0112), half_v=0.76034..0.80775(sigma 0.0108), master_v=0.65326..0.7(sigma 0.0106), min_v=0.6503..0.69953(sigma 0.0112), master_margin_v=1.1208..1.1916(sigma 0.0148), rail_margin_v=0.43221..0.49972(sigma 0.0143), widlar_in_margin_v=2.0612..2.073(sigma 0.00285), widlar_out_margin_v=1.242..1.2654(sigma 0.00642), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.43221..0.49972(sigma 0.0143)
    degen tt: bit0_v=0.7628, bit1_v=0.74485, bit2_v=0.72669, bit3_v=0.70815, bit4_v=0.68884, bit5_v=0.66805, half_v=0.78065, master_v=0.66865, min_v=0.66805, master_margin_v=1.1629, rail_margin_v=0.48034, widlar_in_margin_v=2.0695, widlar_out_margin_v=1.2549, reference_margin_v=1.7205, mirror_margin_v=0.48034
    transfer tt mismatch: settled=-9.7413..10.23(sigma 4.97), span_low_mv=8.1664..8.7985(sigma 0.148), span_high_mv=8.3401..8.9811(sigma 0.138), span_mv=8.1664..8.7985(sigma 0.148), step_mean_mv=0.26201..0.28222(sigma 0.00447), step_max_mv=0.29841..0.31765(sigma 0.00451), step_min_mv=-0.30028..-0.089713(sigma 0.0485), end_low_mv=7.4293..10.23(sigma 0.804), end_high_mv=6.8748..9.7413(sigma 0.757), span_low_mv_0=7.4275..8.0123(sigma 0.137), span_high_mv_0=7.5868..8.1744(sigma 0.126), span_low_mv_100=10.193..10.963(sigma 0.179), span_high_mv_100=10.404..11.176(sigma 0.165)
    transfer tt: settled=-8.5646..8.4134, span_low_mv=8.4016, span_high_mv=8.5764, span_mv=8.4016, step_mean_mv=0.26949, step_max_mv=0.30189, step_min_mv=-0.18162, end_low_mv=8.4134, end_high_mv=8.5646, span_low_mv_0=7.6409, span_high_mv_0=7.8109, span_low_mv_100=10.468, span_high_mv_100=10.692
    trim tt: untrimmed_mv=0.015357, code=32, offset_mv=0.015357, input_current_ua=0.1082, input_current_p_ua=0.1082, input_current_n_ua=0.10818, input_offset_current_na=0.015732, output_cm_mv=0.39684
    trim tt temp=100 vdd=3.0: untrimmed_mv=0.016993, code=32, offset_mv=0.016993, input_current_ua=0.16107, input_current_p_ua=0.16107, input_current_n_ua=0.16105, input_offset_current_na=0.017458, output_cm_mv=1.4694
    row offset_calibrated, not measured: 1 of 24 runs gave no value: at tt sample 30010013, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/mismatch_tt/spec/trim/tt_sample_30010013/run.log
    row drift_to_cold, not measured: 1 of 24 runs gave no value: at tt sample 30010013, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/mismatch_tt/spec/drift/tt_sample_30010013/run.log
    row drift_to_hot, not measured: 1 of 24 runs gave no value: at tt sample 30010013, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/mismatch_tt/spec/drift/tt_sample_30010013/run.log
    row offset_sigma_untrimmed, not measured: 1 of 24 runs gave no value: at tt sample 30010013, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/mismatch_tt/spec/trim/tt_sample_30010013/run.log
    row degeneration, met on the schematic: 0.591213 V (at least 0.5) at tt temp=0 sample 30010016; 48 values from 0.59121 to 0.87176
    row degeneration_crossing, met on the schematic: 0.650298 V (at least 0.55) at tt sample 30010016; 24 values from 0.6503 to 0.69953
    row mirror_margin, met on the schematic: 0.480337 V (at least 0.3) at tt
    row trim_span, met on the schematic: 8.16641 mV (at least 8) at tt sample 30010016; 24 values from 8.1664 to 8.7985
    row trim_step_mean, met on the schematic: 0.269493 mV (at least 0.25, at most 0.28) at tt
    row trim_step_max, met on the schematic: 0.301887 mV (at most 0.32) at tt
    row input_bias_current, met on the schematic: 0.108198 uA (at most 0.5) at tt
    row input_bias_current_low_supply_hot, met on the schematic: 0.161066 uA (at most 0.5) at tt temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/mismatch_tt/spec
    
    (signoff sim ended with an error: child process exited abnormally)

CPU time of each run::

    degen      tt                                            8.6 s
    degen      tt_sample_30010001                            8.3 s
    degen      tt_sample_30010002                            6.9 s
    degen      tt_sample_30010003                            6.2 s
    degen      tt_sample_30010004                            7.2 s
    degen      tt_sample_30010005                            6.2 s
    degen      tt_sample_30010006                            6.7 s
    degen      tt_sample_30010007                            8.3 s
    degen      tt_sample_30010008                            5.9 s
    degen      tt_sample_30010009                            5.3 s
    degen      tt_sample_30010010                            7.8 s
    degen      tt_sample_30010011                            5.5 s
    degen      tt_sample_30010012                            7.3 s
    degen      tt_sample_30010013                            4.1 s
    degen      tt_sample_30010014                            4.2 s
    degen      tt_sample_30010015                            6.2 s
    degen      tt_sample_30010016                            6.8 s
    degen      tt_sample_30010017                            8.3 s
    degen      tt_sample_30010018                            5.6 s
    degen      tt_sample_30010019                            8.7 s
    degen      tt_sample_30010020                            8.1 s
    degen      tt_sample_30010021                            7.3 s
    degen      tt_sample_30010022                            9.2 s
    degen      tt_sample_30010023                            7.8 s
    degen      tt_sample_30010024                            6.7 s
    degen      tt_temp_0_sample_30010001                     6.4 s
    degen      tt_temp_0_sample_30010002                     7.1 s
    degen      tt_temp_0_sample_30010003                     6.1 s
    degen      tt_temp_0_sample_30010004                     8.8 s
    degen      tt_temp_0_sample_30010005                     6.3 s
    degen      tt_temp_0_sample_30010006                     7.1 s
    degen      tt_temp_0_sample_30010007                     8.4 s
    degen      tt_temp_0_sample_30010008                     6.0 s
    degen      tt_temp_0_sample_30010009                     6.2 s
    degen      tt_temp_0_sample_30010010                     7.7 s
    degen      tt_temp_0_sample_30010011                     7.5 s
    degen      tt_temp_0_sample_30010012                     9.0 s
    degen      tt_temp_0_sample_30010013                     6.5 s
    degen      tt_temp_0_sample_30010014                     6.3 s
    degen      tt_temp_0_sample_30010015                     5.6 s
    degen      tt_temp_0_sample_30010016                     6.2 s
    degen      tt_temp_0_sample_30010017                     8.1 s
    degen      tt_temp_0_sample_30010018                     6.7 s
    degen      tt_temp_0_sample_30010019                     8.2 s
    degen      tt_temp_0_sample_30010020                     9.1 s
    degen      tt_temp_0_sample_30010021                     8.4 s
    degen      tt_temp_0_sample_30010022                     9.5 s
    degen      tt_temp_0_sample_30010023                     8.8 s
    degen      tt_temp_0_sample_30010024                     6.5 s
    degen      tt_temp_100_sample_30010001                   7.2 s
    degen      tt_temp_100_sample_30010002                  10.3 s
    degen      tt_temp_100_sample_30010003                   8.2 s
    degen      tt_temp_100_sample_30010004                  11.3 s
    degen      tt_temp_100_sample_30010005                   8.3 s
    degen      tt_temp_100_sample_30010006                  10.1 s
    degen      tt_temp_100_sample_30010007                   9.3 s
    degen      tt_temp_100_sample_30010008                   7.3 s
    degen      tt_temp_100_sample_30010009                   9.0 s
    degen      tt_temp_100_sample_30010010                  10.2 s
    degen      tt_temp_100_sample_30010011                   8.5 s
    degen      tt_temp_100_sample_30010012                  11.9 s
    degen      tt_temp_100_sample_30010013                   7.5 s
    degen      tt_temp_100_sample_30010014                   8.9 s
    degen      tt_temp_100_sample_30010015                   6.9 s
    degen      tt_temp_100_sample_30010016                   8.8 s
    degen      tt_temp_100_sample_30010017                   9.0 s
    degen      tt_temp_100_sample_30010018                   7.9 s
    degen      tt_temp_100_sample_30010019                   8.6 s
    degen      tt_temp_100_sample_30010020                   7.4 s
    degen      tt_temp_100_sample_30010021                   7.4 s
    degen      tt_temp_100_sample_30010022                   7.7 s
    degen      tt_temp_100_sample_30010023                   5.8 s
    degen      tt_temp_100_sample_30010024                   7.5 s
    drift      tt_sample_30010001                           31.7 s
    drift      tt_sample_30010002                           34.7 s
    drift      tt_sample_30010003                           36.9 s
    drift      tt_sample_30010004                           30.0 s
    drift      tt_sample_30010005                           32.2 s
    drift      tt_sample_30010006                           24.5 s
    drift      tt_sample_30010007                           34.4 s
    drift      tt_sample_30010008                           34.4 s
    drift      tt_sample_30010009                           28.9 s
    drift      tt_sample_30010010                           32.2 s
    drift      tt_sample_30010011                           30.5 s
    drift      tt_sample_30010012                           30.1 s
    drift      tt_sample_30010013                          210.8 s
    drift      tt_sample_30010014                           41.8 s
    drift      tt_sample_30010015                           45.1 s
    drift      tt_sample_30010016                           48.6 s
    drift      tt_sample_30010017                           49.0 s
    drift      tt_sample_30010018                           38.7 s
    drift      tt_sample_30010019                           44.2 s
    drift      tt_sample_30010020                           45.7 s
    drift      tt_sample_30010021                           36.5 s
    drift      tt_sample_30010022                           40.3 s
    drift      tt_sample_30010023                           29.8 s
    drift      tt_sample_30010024                           42.5 s
    transfer   tt                                          167.6 s
    transfer   tt_sample_30010001                          205.3 s
    transfer   tt_sample_30010002                          180.1 s
    transfer   tt_sample_30010003                          180.9 s
    transfer   tt_sample_30010004                          172.4 s
    transfer   tt_sample_30010005                          187.3 s
    transfer   tt_sample_30010006                          189.9 s
    transfer   tt_sample_30010007                           98.0 s
    transfer   tt_sample_30010008                           94.0 s
    transfer   tt_sample_30010009                          116.4 s
    transfer   tt_sample_30010010                          102.4 s
    transfer   tt_sample_30010011                          117.5 s
    transfer   tt_sample_30010012                          124.9 s
    transfer   tt_sample_30010013                          170.4 s
    transfer   tt_sample_30010014                          167.8 s
    transfer   tt_sample_30010015                          199.1 s
    transfer   tt_sample_30010016                          190.9 s
    transfer   tt_sample_30010017                          198.1 s
    transfer   tt_sample_30010018                          164.2 s
    transfer   tt_sample_30010019                          166.3 s
    transfer   tt_sample_30010020                          179.7 s
    transfer   tt_sample_30010021                          145.2 s
    transfer   tt_sample_30010022                          182.5 s
    transfer   tt_sample_30010023                          146.3 s
    transfer   tt_sample_30010024                          158.6 s
    trim       tt                                           38.0 s
    trim       tt_sample_30010001                           29.3 s
    trim       tt_sample_30010002                           33.4 s
    trim       tt_sample_30010003                           38.4 s
    trim       tt_sample_30010004                           31.3 s
    trim       tt_sample_30010005                           33.3 s
    trim       tt_sample_30010006                           32.3 s
    trim       tt_sample_30010007                           38.3 s
    trim       tt_sample_30010008                           36.4 s
    trim       tt_sample_30010009                           34.1 s
    trim       tt_sample_30010010                           35.0 s
    trim       tt_sample_30010011                           34.6 s
    trim       tt_sample_30010012                           35.0 s
    trim       tt_sample_30010013                          184.9 s
    trim       tt_sample_30010014                           35.6 s
    trim       tt_sample_30010015                           32.8 s
    trim       tt_sample_30010016                           37.7 s
    trim       tt_sample_30010017                           38.1 s
    trim       tt_sample_30010018                           29.1 s
    trim       tt_sample_30010019                           33.5 s
    trim       tt_sample_30010020                           40.3 s
    trim       tt_sample_30010021                           27.0 s
    trim       tt_sample_30010022                           34.9 s
    trim       tt_sample_30010023                           27.5 s
    trim       tt_sample_30010024                           37.3 s
    trim       tt_temp_100_vdd_3.0                          52.1 s

mismatch_slow_cold
------------------

Command, 1138 s wall::

    signoff sim signoff/laktrim.toml trim drift degen transfer --corner slow_cold --samples 24 --seed 3002 -j 6 --out /work/main/build/crossings/mismatch_slow_cold

Output::

    trim slow_cold mismatch: untrimmed_mv=-0.93098..1.1833(sigma 0.49), code=27..37(sigma 2.46), offset_mv=0.0057181..0.13792(sigma 0.0445), input_current_ua=0.12575..0.16239(sigma 0.00901), input_current_p_ua=0.12575..0.16239(sigma 0.0091), input_current_n_ua=0.12556..0.16042(sigma 0.00883), input_offset_current_na=-1.0871..1.9633(sigma 0.798), output_cm_mv=-6.4209..3.553(sigma 2.24)
    drift slow_cold mismatch: code=27..37(sigma 2.46), offset_27_uv=-153.35..136.33(sigma 92.7), offset_0_uv=-137.92..126.7(sigma 83.3), offset_100_uv=-200.56..163.52(sigma 120), cold_uv_per_c=0.0018963..0.78189(sigma 0.221), hot_uv_per_c=0.00034247..0.80723(sigma 0.24)
    degen slow_cold temp=0 mismatch: bit0_v=0.70367..0.7289(sigma 0.00812), bit1_v=0.68944..0.71454(sigma 0.00691), bit2_v=0.66931..0.69679(sigma 0.00816), bit3_v=0.65007..0.68159(sigma 0.00748), bit4_v=0.63551..0.65817(sigma 0.00687), bit5_v=0.61508..0.64345(sigma 0.00853), half_v=0.71832..0.74667(sigma 0.0082), master_v=0.61457..0.63762(sigma 0.00753), min_v=0.61508..0.64345(sigma 0.00853), master_margin_v=1.1119..1.1476(sigma 0.0108), rail_margin_v=0.36373..0.41017(sigma 0.0115), widlar_in_margin_v=2.0517..2.0606(sigma 0.00254), widlar_out_margin_v=1.1868..1.2145(sigma 0.00651), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36373..0.41017(sigma 0.0115)
    degen slow_cold temp=100 mismatch: bit0_v=0.96377..0.99529(sigma 0.0105), bit1_v=0.94152..0.97647(sigma 0.00913), bit2_v=0.91634..0.952(sigma 0.0106), bit3_v=0.89005..0.93118(sigma 0.00977), bit4_v=0.87033..0.89787(sigma 0.00892), bit5_v=0.84356..0.88014(sigma 0.011), half_v=0.98436..1.021(sigma 0.0107), master_v=0.84155..0.87309(sigma 0.00966), min_v=0.84356..0.88014(sigma 0.011), master_margin_v=1.1119..1.1476(sigma 0.0108), rail_margin_v=0.36373..0.41017(sigma 0.0115), widlar_in_margin_v=2.0517..2.0606(sigma 0.00254), widlar_out_margin_v=1.1868..1.2145(sigma 0.00651), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36373..0.41017(sigma 0.0115)
    degen slow_cold mismatch: bit0_v=0.70367..0.7289(sigma 0.00812), bit1_v=0.68944..0.71454(sigma 0.00691), bit2_v=0.66931..0.69679(sigma 0.00816), bit3_v=0.65007..0.68159(sigma 0.00748), bit4_v=0.63551..0.65817(sigma 0.00687), bit5_v=0.61508..0.64345(sigma 0.00853), half_v=0.71832..0.74667(sigma 0.0082), master_v=0.61457..0.63762(sigma 0.00753), min_v=0.61508..0.64345(sigma 0.00853), master_margin_v=1.1119..1.1476(sigma 0.0108), rail_margin_v=0.36373..0.41017(sigma 0.0115), widlar_in_margin_v=2.0517..2.0606(sigma 0.00254), widlar_out_margin_v=1.1868..1.2145(sigma 0.00651), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36373..0.41017(sigma 0.0115)
    degen slow_cold: bit0_v=0.70989, bit1_v=0.69357, bit2_v=0.67702, bit3_v=0.66003, bit4_v=0.64218, bit5_v=0.62266, half_v=0.7261, master_v=0.62318, min_v=0.62266, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    transfer slow_cold mismatch: settled=-9.6949..9.7312(sigma 5.02), span_low_mv=8.3683..8.7659(sigma 0.119), span_high_mv=8.5947..8.8996(sigma 0.0942), span_mv=8.3683..8.7659(sigma 0.119), step_mean_mv=0.26955..0.28041(sigma 0.00333), step_max_mv=0.30536..0.31709(sigma 0.00381), step_min_mv=-0.26808..-0.093679(sigma 0.0445), end_low_mv=7.436..9.7312(sigma 0.509), end_high_mv=7.331..9.6949(sigma 0.576), span_low_mv_0=7.6163..7.9807(sigma 0.11), span_high_mv_0=7.8312..8.1122(sigma 0.0872), span_low_mv_100=10.411..10.899(sigma 0.142), span_high_mv_100=10.706..11.069(sigma 0.113)
    transfer slow_cold: settled=-8.6477..8.4959, span_low_mv=8.4858, span_high_mv=8.6578, span_mv=8.4858, step_mean_mv=0.27212, step_max_mv=0.30691, step_min_mv=-0.17687, end_low_mv=8.4959, end_high_mv=8.6477, span_low_mv_0=7.7229, span_high_mv_0=7.8914, span_low_mv_100=10.554, span_high_mv_100=10.773
    trim slow_cold: untrimmed_mv=0.01392, code=32, offset_mv=0.01392, input_current_ua=0.13998, input_current_p_ua=0.13998, input_current_n_ua=0.13996, input_offset_current_na=0.012996, output_cm_mv=0.16781
    trim slow_cold temp=100 vdd=3.0: untrimmed_mv=0.013295, code=32, offset_mv=0.013295, input_current_ua=0.25523, input_current_p_ua=0.25523, input_current_n_ua=0.25522, input_offset_current_na=0.012437, output_cm_mv=2.4202
    row offset_calibrated, met on the schematic: 0.137924 mV (at most 0.5) at slow_cold sample 30020008; 24 values from 0.0057181 to 0.13792
    row drift_to_cold, met on the schematic: 0.781889 uV/C (at most 4) at slow_cold sample 30020012; 24 values from 0.0018963 to 0.78189
    row drift_to_hot, met on the schematic: 0.807233 uV/C (at most 4) at slow_cold sample 30020012; 24 values from 0.00034247 to 0.80723
    row offset_sigma_untrimmed, met on the schematic: 0.4896166 mV (at most 2) at slow_cold, sigma of 24 samples
    row degeneration, met on the schematic: 0.615083 V (at least 0.5) at slow_cold temp=0 sample 30020014; 48 values from 0.61508 to 0.88014
    row degeneration_crossing, met on the schematic: 0.615083 V (at least 0.55) at slow_cold sample 30020014; 24 values from 0.61508 to 0.64345
    row mirror_margin, met on the schematic: 0.394699 V (at least 0.3) at slow_cold
    row trim_span, met on the schematic: 8.36833 mV (at least 8) at slow_cold sample 30020009; 24 values from 8.3683 to 8.7659
    row trim_step_mean, met on the schematic: 0.272121 mV (at least 0.25, at most 0.28) at slow_cold
    row trim_step_max, met on the schematic: 0.306915 mV (at most 0.32) at slow_cold
    row input_bias_current, met on the schematic: 0.139977 uA (at most 0.5) at slow_cold
    row input_bias_current_low_supply_hot, met on the schematic: 0.25523 uA (at most 0.5) at slow_cold temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/mismatch_slow_cold/spec

CPU time of each run::

    degen      slow_cold                                    10.9 s
    degen      slow_cold_sample_30020001                     7.2 s
    degen      slow_cold_sample_30020002                     8.7 s
    degen      slow_cold_sample_30020003                     7.6 s
    degen      slow_cold_sample_30020004                     9.8 s
    degen      slow_cold_sample_30020005                     8.7 s
    degen      slow_cold_sample_30020006                     9.1 s
    degen      slow_cold_sample_30020007                    12.6 s
    degen      slow_cold_sample_30020008                    11.1 s
    degen      slow_cold_sample_30020009                    10.7 s
    degen      slow_cold_sample_30020010                     6.2 s
    degen      slow_cold_sample_30020011                     8.9 s
    degen      slow_cold_sample_30020012                     8.6 s
    degen      slow_cold_sample_30020013                     8.1 s
    degen      slow_cold_sample_30020014                    10.8 s
    degen      slow_cold_sample_30020015                     8.5 s
    degen      slow_cold_sample_30020016                     5.7 s
    degen      slow_cold_sample_30020017                     9.9 s
    degen      slow_cold_sample_30020018                     7.2 s
    degen      slow_cold_sample_30020019                     9.3 s
    degen      slow_cold_sample_30020020                    11.3 s
    degen      slow_cold_sample_30020021                     6.7 s
    degen      slow_cold_sample_30020022                     9.5 s
    degen      slow_cold_sample_30020023                    10.8 s
    degen      slow_cold_sample_30020024                    10.2 s
    degen      slow_cold_temp_0_sample_30020001              8.3 s
    degen      slow_cold_temp_0_sample_30020002              8.4 s
    degen      slow_cold_temp_0_sample_30020003              9.1 s
    degen      slow_cold_temp_0_sample_30020004             10.3 s
    degen      slow_cold_temp_0_sample_30020005              9.3 s
    degen      slow_cold_temp_0_sample_30020006              7.8 s
    degen      slow_cold_temp_0_sample_30020007             14.7 s
    degen      slow_cold_temp_0_sample_30020008              8.4 s
    degen      slow_cold_temp_0_sample_30020009              9.0 s
    degen      slow_cold_temp_0_sample_30020010              7.4 s
    degen      slow_cold_temp_0_sample_30020011              8.7 s
    degen      slow_cold_temp_0_sample_30020012              9.3 s
    degen      slow_cold_temp_0_sample_30020013              7.2 s
    degen      slow_cold_temp_0_sample_30020014              8.3 s
    degen      slow_cold_temp_0_sample_30020015              6.9 s
    degen      slow_cold_temp_0_sample_30020016              7.3 s
    degen      slow_cold_temp_0_sample_30020017              8.7 s
    degen      slow_cold_temp_0_sample_30020018              8.3 s
    degen      slow_cold_temp_0_sample_30020019             10.0 s
    degen      slow_cold_temp_0_sample_30020020              9.5 s
    degen      slow_cold_temp_0_sample_30020021              9.2 s
    degen      slow_cold_temp_0_sample_30020022              9.7 s
    degen      slow_cold_temp_0_sample_30020023             12.3 s
    degen      slow_cold_temp_0_sample_30020024              7.6 s
    degen      slow_cold_temp_100_sample_30020001            7.8 s
    degen      slow_cold_temp_100_sample_30020002           10.8 s
    degen      slow_cold_temp_100_sample_30020003           11.1 s
    degen      slow_cold_temp_100_sample_30020004           15.5 s
    degen      slow_cold_temp_100_sample_30020005           11.3 s
    degen      slow_cold_temp_100_sample_30020006           12.0 s
    degen      slow_cold_temp_100_sample_30020007           15.8 s
    degen      slow_cold_temp_100_sample_30020008           10.5 s
    degen      slow_cold_temp_100_sample_30020009           11.4 s
    degen      slow_cold_temp_100_sample_30020010            8.7 s
    degen      slow_cold_temp_100_sample_30020011           10.9 s
    degen      slow_cold_temp_100_sample_30020012           11.1 s
    degen      slow_cold_temp_100_sample_30020013           10.3 s
    degen      slow_cold_temp_100_sample_30020014           10.5 s
    degen      slow_cold_temp_100_sample_30020015            7.8 s
    degen      slow_cold_temp_100_sample_30020016           10.3 s
    degen      slow_cold_temp_100_sample_30020017           13.3 s
    degen      slow_cold_temp_100_sample_30020018            9.4 s
    degen      slow_cold_temp_100_sample_30020019            9.7 s
    degen      slow_cold_temp_100_sample_30020020           11.4 s
    degen      slow_cold_temp_100_sample_30020021           10.1 s
    degen      slow_cold_temp_100_sample_30020022           11.3 s
    degen      slow_cold_temp_100_sample_30020023           14.7 s
    degen      slow_cold_temp_100_sample_30020024           11.4 s
    drift      slow_cold_sample_30020001                    34.7 s
    drift      slow_cold_sample_30020002                    37.5 s
    drift      slow_cold_sample_30020003                    44.3 s
    drift      slow_cold_sample_30020004                    43.3 s
    drift      slow_cold_sample_30020005                    40.8 s
    drift      slow_cold_sample_30020006                    40.2 s
    drift      slow_cold_sample_30020007                    45.0 s
    drift      slow_cold_sample_30020008                    42.5 s
    drift      slow_cold_sample_30020009                    41.6 s
    drift      slow_cold_sample_30020010                    42.0 s
    drift      slow_cold_sample_30020011                    37.7 s
    drift      slow_cold_sample_30020012                    38.9 s
    drift      slow_cold_sample_30020013                    40.4 s
    drift      slow_cold_sample_30020014                    38.1 s
    drift      slow_cold_sample_30020015                    36.2 s
    drift      slow_cold_sample_30020016                    41.6 s
    drift      slow_cold_sample_30020017                    34.1 s
    drift      slow_cold_sample_30020018                    39.1 s
    drift      slow_cold_sample_30020019                    43.2 s
    drift      slow_cold_sample_30020020                    43.2 s
    drift      slow_cold_sample_30020021                    38.0 s
    drift      slow_cold_sample_30020022                    45.0 s
    drift      slow_cold_sample_30020023                    44.1 s
    drift      slow_cold_sample_30020024                    42.0 s
    transfer   slow_cold                                   164.6 s
    transfer   slow_cold_sample_30020001                   149.7 s
    transfer   slow_cold_sample_30020002                   143.6 s
    transfer   slow_cold_sample_30020003                   158.2 s
    transfer   slow_cold_sample_30020004                   153.5 s
    transfer   slow_cold_sample_30020005                   169.5 s
    transfer   slow_cold_sample_30020006                   175.1 s
    transfer   slow_cold_sample_30020007                   154.0 s
    transfer   slow_cold_sample_30020008                   146.5 s
    transfer   slow_cold_sample_30020009                   146.1 s
    transfer   slow_cold_sample_30020010                   141.0 s
    transfer   slow_cold_sample_30020011                   163.2 s
    transfer   slow_cold_sample_30020012                   135.4 s
    transfer   slow_cold_sample_30020013                   132.5 s
    transfer   slow_cold_sample_30020014                   129.8 s
    transfer   slow_cold_sample_30020015                   134.0 s
    transfer   slow_cold_sample_30020016                   144.1 s
    transfer   slow_cold_sample_30020017                   133.9 s
    transfer   slow_cold_sample_30020018                   135.4 s
    transfer   slow_cold_sample_30020019                   156.0 s
    transfer   slow_cold_sample_30020020                   139.7 s
    transfer   slow_cold_sample_30020021                   142.7 s
    transfer   slow_cold_sample_30020022                   148.4 s
    transfer   slow_cold_sample_30020023                   152.0 s
    transfer   slow_cold_sample_30020024                   143.5 s
    trim       slow_cold                                    25.3 s
    trim       slow_cold_sample_30020001                    32.7 s
    trim       slow_cold_sample_30020002                    28.7 s
    trim       slow_cold_sample_30020003                    27.6 s
    trim       slow_cold_sample_30020004                    25.6 s
    trim       slow_cold_sample_30020005                    28.6 s
    trim       slow_cold_sample_30020006                    27.7 s
    trim       slow_cold_sample_30020007                    30.1 s
    trim       slow_cold_sample_30020008                    25.7 s
    trim       slow_cold_sample_30020009                    23.3 s
    trim       slow_cold_sample_30020010                    26.4 s
    trim       slow_cold_sample_30020011                    20.1 s
    trim       slow_cold_sample_30020012                    18.5 s
    trim       slow_cold_sample_30020013                    26.1 s
    trim       slow_cold_sample_30020014                    22.9 s
    trim       slow_cold_sample_30020015                    21.5 s
    trim       slow_cold_sample_30020016                    21.8 s
    trim       slow_cold_sample_30020017                    28.1 s
    trim       slow_cold_sample_30020018                    21.4 s
    trim       slow_cold_sample_30020019                    28.7 s
    trim       slow_cold_sample_30020020                    27.5 s
    trim       slow_cold_sample_30020021                    30.4 s
    trim       slow_cold_sample_30020022                    26.3 s
    trim       slow_cold_sample_30020023                    29.9 s
    trim       slow_cold_sample_30020024                    29.5 s
    trim       slow_cold_temp_100_vdd_3.0                   50.9 s

mismatch_fast_hot
-----------------

Command, 1328 s wall::

    signoff sim signoff/laktrim.toml trim drift degen transfer --corner fast_hot --samples 24 --seed 3003 -j 6 --out /work/main/build/crossings/mismatch_fast_hot

Output::

    trim fast_hot mismatch: untrimmed_mv=-1.2943..2.3106(sigma 0.971), code=27..39(sigma 3.44), offset_mv=0.008026..0.18685(sigma 0.0502), input_current_ua=0.080043..0.10981(sigma 0.00602), input_current_p_ua=0.079788..0.10876(sigma 0.00596), input_current_n_ua=0.080043..0.10981(sigma 0.00599), input_offset_current_na=-1.0535..1.0565(sigma 0.565), output_cm_mv=-7.4303..7.0479(sigma 3.33)
    drift fast_hot mismatch: code=27..39(sigma 3.44), offset_27_uv=-144.54..119.88(sigma 79.3), offset_0_uv=-129.73..111.47(sigma 71.1), offset_100_uv=-186.85..142.53(sigma 104), cold_uv_per_c=0.014267..0.65975(sigma 0.194), hot_uv_per_c=0.053227..0.73498(sigma 0.206)
    degen fast_hot temp=0 mismatch: bit0_v=0.6597..0.68818(sigma 0.00751), bit1_v=0.64676..0.67984(sigma 0.00791), bit2_v=0.62526..0.65593(sigma 0.00761), bit3_v=0.61299..0.64297(sigma 0.00792), bit4_v=0.5921..0.62612(sigma 0.00838), bit5_v=0.57443..0.60529(sigma 0.00835), half_v=0.67719..0.70575(sigma 0.00754), master_v=0.57538..0.60286(sigma 0.00699), min_v=0.57443..0.60529(sigma 0.00835), master_margin_v=1.1607..1.2084(sigma 0.0112), rail_margin_v=0.53959..0.58918(sigma 0.0114), widlar_in_margin_v=2.0774..2.0863(sigma 0.00216), widlar_out_margin_v=1.293..1.3171(sigma 0.00737), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53959..0.58918(sigma 0.0114)
    degen fast_hot temp=100 mismatch: bit0_v=0.90747..0.94454(sigma 0.00997), bit1_v=0.88793..0.93298(sigma 0.0106), bit2_v=0.85881..0.8999(sigma 0.01), bit3_v=0.84057..0.88206(sigma 0.0106), bit4_v=0.81211..0.859(sigma 0.0112), bit5_v=0.78945..0.83089(sigma 0.0111), half_v=0.93077..0.96891(sigma 0.0101), master_v=0.79073..0.82766(sigma 0.00931), min_v=0.78945..0.83089(sigma 0.0111), master_margin_v=1.1607..1.2084(sigma 0.0112), rail_margin_v=0.53959..0.58918(sigma 0.0114), widlar_in_margin_v=2.0774..2.0863(sigma 0.00216), widlar_out_margin_v=1.293..1.3171(sigma 0.00737), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53959..0.58918(sigma 0.0114)
    degen fast_hot mismatch: bit0_v=0.90747..0.94454(sigma 0.00997), bit1_v=0.88793..0.93298(sigma 0.0106), bit2_v=0.85881..0.8999(sigma 0.01), bit3_v=0.84057..0.88206(sigma 0.0106), bit4_v=0.81211..0.859(sigma 0.0112), bit5_v=0.78945..0.83089(sigma 0.0111), half_v=0.93077..0.96891(sigma 0.0101), master_v=0.79073..0.82766(sigma 0.00931), min_v=0.78945..0.83089(sigma 0.0111), master_margin_v=1.1607..1.2084(sigma 0.0112), rail_margin_v=0.53959..0.58918(sigma 0.0114), widlar_in_margin_v=2.0774..2.0863(sigma 0.00216), widlar_out_margin_v=1.293..1.3171(sigma 0.00737), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53959..0.58918(sigma 0.0114)
    degen fast_hot: bit0_v=0.92573, bit1_v=0.90324, bit2_v=0.88055, bit3_v=0.85752, bit4_v=0.83378, bit5_v=0.80869, half_v=0.94814, master_v=0.80949, min_v=0.80869, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    transfer fast_hot mismatch: settled=-9.5456..10.041(sigma 4.9), span_low_mv=8.0983..8.533(sigma 0.118), span_high_mv=8.2828..8.7353(sigma 0.11), span_mv=8.0983..8.533(sigma 0.118), step_mean_mv=0.26002..0.2741(sigma 0.00357), step_max_mv=0.29537..0.30943(sigma 0.00342), step_min_mv=-0.25483..-0.10966(sigma 0.0357), end_low_mv=7.0675..10.041(sigma 0.776), end_high_mv=6.4278..9.5456(sigma 0.804), span_low_mv_0=7.3585..7.7668(sigma 0.109), span_high_mv_0=7.5377..7.9415(sigma 0.1), span_low_mv_100=10.108..10.656(sigma 0.145), span_high_mv_100=10.341..10.89(sigma 0.134)
    transfer fast_hot: settled=-8.4566..8.3064, span_low_mv=8.2874, span_high_mv=8.4756, span_mv=8.2874, step_mean_mv=0.26608, step_max_mv=0.30206, step_min_mv=-0.18848, end_low_mv=8.3064, end_high_mv=8.4566, span_low_mv_0=7.5387, span_high_mv_0=7.7106, span_low_mv_100=10.341, span_high_mv_100=10.572
    trim fast_hot: untrimmed_mv=0.020654, code=32, offset_mv=0.020654, input_current_ua=0.098151, input_current_p_ua=0.098151, input_current_n_ua=0.098128, input_offset_current_na=0.023597, output_cm_mv=1.1452
    trim fast_hot temp=100 vdd=3.0: untrimmed_mv=0.021854, code=32, offset_mv=0.021854, input_current_ua=0.098861, input_current_p_ua=0.098861, input_current_n_ua=0.098836, input_offset_current_na=0.025124, output_cm_mv=1.0086
    row offset_calibrated, met on the schematic: 0.186851 mV (at most 0.5) at fast_hot sample 30030011; 24 values from 0.008026 to 0.18685
    row drift_to_cold, met on the schematic: 0.659748 uV/C (at most 4) at fast_hot sample 30030019; 24 values from 0.014267 to 0.65975
    row drift_to_hot, met on the schematic: 0.734979 uV/C (at most 4) at fast_hot sample 30030019; 24 values from 0.053227 to 0.73498
    row offset_sigma_untrimmed, met on the schematic: 0.9713707 mV (at most 2) at fast_hot, sigma of 24 samples
    row degeneration, met on the schematic: 0.57443 V (at least 0.5) at fast_hot temp=0 sample 30030020; 48 values from 0.57443 to 0.83089
    row degeneration_crossing, met on the schematic: 0.789447 V (at least 0.55) at fast_hot sample 30030020; 24 values from 0.78945 to 0.83089
    row mirror_margin, met on the schematic: 0.564037 V (at least 0.3) at fast_hot
    row trim_span, met on the schematic: 8.09833 mV (at least 8) at fast_hot sample 30030020; 24 values from 8.0983 to 8.533
    row trim_step_mean, met on the schematic: 0.266079 mV (at least 0.25, at most 0.28) at fast_hot
    row trim_step_max, met on the schematic: 0.302065 mV (at most 0.32) at fast_hot
    row input_bias_current, met on the schematic: 0.0981514 uA (at most 0.5) at fast_hot
    row input_bias_current_low_supply_hot, met on the schematic: 0.0988611 uA (at most 0.5) at fast_hot temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/mismatch_fast_hot/spec

CPU time of each run::

    degen      fast_hot                                     11.8 s
    degen      fast_hot_sample_30030001                     12.3 s
    degen      fast_hot_sample_30030002                     13.1 s
    degen      fast_hot_sample_30030003                     11.3 s
    degen      fast_hot_sample_30030004                     11.7 s
    degen      fast_hot_sample_30030005                     10.5 s
    degen      fast_hot_sample_30030006                      9.3 s
    degen      fast_hot_sample_30030007                     10.3 s
    degen      fast_hot_sample_30030008                     13.0 s
    degen      fast_hot_sample_30030009                      8.8 s
    degen      fast_hot_sample_30030010                     12.0 s
    degen      fast_hot_sample_30030011                     10.8 s
    degen      fast_hot_sample_30030012                      7.5 s
    degen      fast_hot_sample_30030013                     10.3 s
    degen      fast_hot_sample_30030014                     11.1 s
    degen      fast_hot_sample_30030015                      8.0 s
    degen      fast_hot_sample_30030016                      8.9 s
    degen      fast_hot_sample_30030017                     10.5 s
    degen      fast_hot_sample_30030018                     10.4 s
    degen      fast_hot_sample_30030019                     12.5 s
    degen      fast_hot_sample_30030020                     11.1 s
    degen      fast_hot_sample_30030021                     12.3 s
    degen      fast_hot_sample_30030022                      9.0 s
    degen      fast_hot_sample_30030023                     10.3 s
    degen      fast_hot_sample_30030024                     10.9 s
    degen      fast_hot_temp_0_sample_30030001               7.4 s
    degen      fast_hot_temp_0_sample_30030002               9.7 s
    degen      fast_hot_temp_0_sample_30030003               7.9 s
    degen      fast_hot_temp_0_sample_30030004               8.2 s
    degen      fast_hot_temp_0_sample_30030005               7.2 s
    degen      fast_hot_temp_0_sample_30030006               6.4 s
    degen      fast_hot_temp_0_sample_30030007               7.4 s
    degen      fast_hot_temp_0_sample_30030008               7.5 s
    degen      fast_hot_temp_0_sample_30030009               6.8 s
    degen      fast_hot_temp_0_sample_30030010               8.7 s
    degen      fast_hot_temp_0_sample_30030011               6.6 s
    degen      fast_hot_temp_0_sample_30030012               7.5 s
    degen      fast_hot_temp_0_sample_30030013               8.5 s
    degen      fast_hot_temp_0_sample_30030014               8.3 s
    degen      fast_hot_temp_0_sample_30030015               9.2 s
    degen      fast_hot_temp_0_sample_30030016               6.7 s
    degen      fast_hot_temp_0_sample_30030017               9.3 s
    degen      fast_hot_temp_0_sample_30030018               8.9 s
    degen      fast_hot_temp_0_sample_30030019               7.6 s
    degen      fast_hot_temp_0_sample_30030020               7.9 s
    degen      fast_hot_temp_0_sample_30030021               8.1 s
    degen      fast_hot_temp_0_sample_30030022               8.6 s
    degen      fast_hot_temp_0_sample_30030023               7.3 s
    degen      fast_hot_temp_0_sample_30030024               8.2 s
    degen      fast_hot_temp_100_sample_30030001            11.0 s
    degen      fast_hot_temp_100_sample_30030002            11.6 s
    degen      fast_hot_temp_100_sample_30030003            10.0 s
    degen      fast_hot_temp_100_sample_30030004            11.3 s
    degen      fast_hot_temp_100_sample_30030005            10.0 s
    degen      fast_hot_temp_100_sample_30030006             9.3 s
    degen      fast_hot_temp_100_sample_30030007            10.1 s
    degen      fast_hot_temp_100_sample_30030008            11.9 s
    degen      fast_hot_temp_100_sample_30030009             9.3 s
    degen      fast_hot_temp_100_sample_30030010            10.6 s
    degen      fast_hot_temp_100_sample_30030011            11.3 s
    degen      fast_hot_temp_100_sample_30030012             7.9 s
    degen      fast_hot_temp_100_sample_30030013             9.8 s
    degen      fast_hot_temp_100_sample_30030014            12.0 s
    degen      fast_hot_temp_100_sample_30030015            10.0 s
    degen      fast_hot_temp_100_sample_30030016            10.3 s
    degen      fast_hot_temp_100_sample_30030017            10.9 s
    degen      fast_hot_temp_100_sample_30030018            10.8 s
    degen      fast_hot_temp_100_sample_30030019            12.3 s
    degen      fast_hot_temp_100_sample_30030020            11.6 s
    degen      fast_hot_temp_100_sample_30030021            13.4 s
    degen      fast_hot_temp_100_sample_30030022             8.8 s
    degen      fast_hot_temp_100_sample_30030023            11.3 s
    degen      fast_hot_temp_100_sample_30030024            12.1 s
    drift      fast_hot_sample_30030001                     52.3 s
    drift      fast_hot_sample_30030002                     48.9 s
    drift      fast_hot_sample_30030003                     53.7 s
    drift      fast_hot_sample_30030004                     52.6 s
    drift      fast_hot_sample_30030005                     46.5 s
    drift      fast_hot_sample_30030006                     63.3 s
    drift      fast_hot_sample_30030007                     54.7 s
    drift      fast_hot_sample_30030008                     48.2 s
    drift      fast_hot_sample_30030009                     50.2 s
    drift      fast_hot_sample_30030010                     61.0 s
    drift      fast_hot_sample_30030011                     47.5 s
    drift      fast_hot_sample_30030012                     55.1 s
    drift      fast_hot_sample_30030013                     56.0 s
    drift      fast_hot_sample_30030014                     50.4 s
    drift      fast_hot_sample_30030015                     61.8 s
    drift      fast_hot_sample_30030016                     53.4 s
    drift      fast_hot_sample_30030017                     56.3 s
    drift      fast_hot_sample_30030018                     54.8 s
    drift      fast_hot_sample_30030019                     51.5 s
    drift      fast_hot_sample_30030020                     60.4 s
    drift      fast_hot_sample_30030021                     50.1 s
    drift      fast_hot_sample_30030022                     46.3 s
    drift      fast_hot_sample_30030023                     50.3 s
    drift      fast_hot_sample_30030024                     55.0 s
    transfer   fast_hot                                    165.3 s
    transfer   fast_hot_sample_30030001                    163.0 s
    transfer   fast_hot_sample_30030002                    163.0 s
    transfer   fast_hot_sample_30030003                    175.6 s
    transfer   fast_hot_sample_30030004                    163.3 s
    transfer   fast_hot_sample_30030005                    173.4 s
    transfer   fast_hot_sample_30030006                    170.8 s
    transfer   fast_hot_sample_30030007                    158.7 s
    transfer   fast_hot_sample_30030008                    149.7 s
    transfer   fast_hot_sample_30030009                    150.5 s
    transfer   fast_hot_sample_30030010                    146.0 s
    transfer   fast_hot_sample_30030011                    149.7 s
    transfer   fast_hot_sample_30030012                    154.2 s
    transfer   fast_hot_sample_30030013                    138.3 s
    transfer   fast_hot_sample_30030014                    142.7 s
    transfer   fast_hot_sample_30030015                    183.7 s
    transfer   fast_hot_sample_30030016                    177.8 s
    transfer   fast_hot_sample_30030017                    138.5 s
    transfer   fast_hot_sample_30030018                    143.7 s
    transfer   fast_hot_sample_30030019                    148.8 s
    transfer   fast_hot_sample_30030020                    162.0 s
    transfer   fast_hot_sample_30030021                    155.0 s
    transfer   fast_hot_sample_30030022                    158.6 s
    transfer   fast_hot_sample_30030023                    155.5 s
    transfer   fast_hot_sample_30030024                    146.4 s
    trim       fast_hot                                     47.0 s
    trim       fast_hot_sample_30030001                     54.5 s
    trim       fast_hot_sample_30030002                     55.6 s
    trim       fast_hot_sample_30030003                     57.7 s
    trim       fast_hot_sample_30030004                     59.5 s
    trim       fast_hot_sample_30030005                     56.4 s
    trim       fast_hot_sample_30030006                     46.2 s
    trim       fast_hot_sample_30030007                     51.1 s
    trim       fast_hot_sample_30030008                     56.6 s
    trim       fast_hot_sample_30030009                     52.1 s
    trim       fast_hot_sample_30030010                     50.9 s
    trim       fast_hot_sample_30030011                     49.3 s
    trim       fast_hot_sample_30030012                     44.9 s
    trim       fast_hot_sample_30030013                     58.6 s
    trim       fast_hot_sample_30030014                     58.5 s
    trim       fast_hot_sample_30030015                     46.6 s
    trim       fast_hot_sample_30030016                     51.2 s
    trim       fast_hot_sample_30030017                     50.5 s
    trim       fast_hot_sample_30030018                     52.9 s
    trim       fast_hot_sample_30030019                     55.1 s
    trim       fast_hot_sample_30030020                     58.4 s
    trim       fast_hot_sample_30030021                     51.9 s
    trim       fast_hot_sample_30030022                     44.6 s
    trim       fast_hot_sample_30030023                     47.0 s
    trim       fast_hot_sample_30030024                     45.0 s
    trim       fast_hot_temp_100_vdd_3.0                    44.9 s

system_slow_cold
----------------

Command, 316 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner slow_cold --samples 3 --seed 4001 -j 6 --out /work/main/build/crossings/system_slow_cold

Output::

    system slow_cold: offset_v=1.392e-05, offset_mv=0.01392, code_t0=1.2191e-09, code_t1=3.5956e-09, code_t2=3.5964e-09, code_t3=3.5992e-09, code_t4=3.5974e-09, code_t5=1.08, code=32, done_at=1.0103e-05, done_p=1.3999e-07, done_n=1.3998e-07, held_cal=1.2249e-06, held_amp_rst=2.1383e-09, held_strobe=1.0331e-06, held_t5=1.08, held_t4=3.6671e-09, held_t3=3.6662e-09, held_t2=3.671e-09, held_t1=3.667e-09, held_t0=4.0375e-08, held_half=1.08, held_done=1.08, input_current_done_p_ua=0.13999, input_current_done_n_ua=0.13998, input_current_settled_p_ua=0.13998, input_current_settled_n_ua=0.13996, input_current_done_ua=0.13999, input_current_done_error_pct=0.0083557, held_offset_mv=0.01392 and 2 more
    system slow_cold mismatch: offset_v=-9.1608e-05..7.5107e-05(sigma 8.34e-05), offset_mv=0.0099299..0.091608(sigma 0.0432), code_t0=-1.6132e-07..1.08(sigma 0.624), code_t1=3.565e-09..1.08(sigma 0.624), code_t2=3.8519e-09..1.08(sigma 0.624), code_t3=3.8001e-09..1.08(sigma 0.624), code_t4=3.6982e-09..1.08(sigma 0.624), code_t5=3.5872e-09..1.08(sigma 0.624), code=29..35(sigma 3.21), done_at=1.0103e-05..1.0103e-05(sigma 3.79e-11), done_p=1.3716e-07..1.5807e-07(sigma 1.13e-08), done_n=1.371e-07..1.6058e-07(sigma 1.32e-08), held_cal=-2.3547e-06..8.3605e-07(sigma 1.62e-06), held_amp_rst=1.8637e-09..2.2907e-09(sigma 2.31e-10), held_strobe=-1.3893e-06..5.7061e-07(sigma 1.06e-06), held_t5=3.5624e-09..1.08(sigma 0.624), held_t4=3.6163e-09..1.08(sigma 0.624), held_t3=3.7175e-09..1.08(sigma 0.624), held_t2=3.7675e-09..1.08(sigma 0.624), held_t1=3.5477e-09..1.08(sigma 0.624), held_t0=1.7195e-07..1.08(sigma 0.624), held_half=1.08..1.08(sigma 1.73e-06), held_done=1.08..1.08(sigma 5.77e-07), input_current_done_p_ua=0.13716..0.15807(sigma 0.0113), input_current_done_n_ua=0.1371..0.16058(sigma 0.0132), input_current_settled_p_ua=0.13714..0.15806(sigma 0.0113), input_current_settled_n_ua=0.13708..0.16057(sigma 0.0132), input_current_done_ua=0.13716..0.16058(sigma 0.0128), input_current_done_error_pct=0.004216..0.011604(sigma 0.0037), held_offset_mv=0.0099299..0.091608(sigma 0.0432) and 2 more
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at slow_cold
    row hbt_vce, met on the schematic: 0.870324 V (at most 1.2) at slow_cold
    row whole_circuit_typical, met on the schematic: 0.091608 mV (at most 0.5) at slow_cold sample 40010003; 3 values from 0.0099299 to 0.091608
    row whole_circuit_corners, met on the schematic: 0.0139202 mV (at most 0.5) at slow_cold
    row input_current_at_done, met on the schematic: 0.139989 uA (at most 0.5) at slow_cold
    row input_current_settled_at_done, met on the schematic: 0.0083557 % (at most 20) at slow_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 7 more; runs in build/crossings/system_slow_cold/spec

CPU time of each run::

    system     slow_cold                                   305.7 s
    system     slow_cold_sample_40010001                   301.3 s
    system     slow_cold_sample_40010002                   308.8 s
    system     slow_cold_sample_40010003                   303.6 s

system_ff_hot_low
-----------------

Command, 322 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ff_hot_low --samples 3 --seed 4002 -j 6 --out /work/main/build/crossings/system_ff_hot_low

Output::

    system ff_hot_low: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/system_ff_hot_low/spec/system/ff_hot_low/run.log
    system ff_hot_low mismatch: offset_v=-1.0664e-05..2.9409e-05(sigma 2.01e-05), offset_mv=0.010664..0.029409(sigma 0.0105), code_t0=7.4919e-06..1.08(sigma 0.624), code_t1=9.075e-06..1.08(sigma 0.624), code_t2=7.8018e-06..8.2485e-06(sigma 2.43e-07), code_t3=6.9578e-06..8.7994e-06(sigma 1.06e-06), code_t4=7.1895e-06..8.3818e-06(sigma 6.03e-07), code_t5=1.08..1.08(sigma 1e-06), code=33..35(sigma 1), done_at=1.0102e-05..1.0102e-05(sigma 1.53e-11), done_p=9.182e-08..1.0971e-07(sigma 9.68e-09), done_n=9.2152e-08..1.0913e-07(sigma 9.31e-09), held_cal=7.716e-06..9.3904e-06(sigma 8.46e-07), held_amp_rst=7.1279e-06..8.6953e-06(sigma 7.9e-07), held_strobe=7.2839e-06..9.7053e-06(sigma 1.38e-06), held_t5=1.08..1.08(sigma 1e-06), held_t4=7.1893e-06..8.3816e-06(sigma 6.03e-07), held_t3=6.9575e-06..8.7992e-06(sigma 1.06e-06), held_t2=7.8015e-06..8.2487e-06(sigma 2.44e-07), held_t1=9.0747e-06..1.08(sigma 0.624), held_t0=7.7193e-06..1.08(sigma 0.624), held_half=1.08..1.08(sigma 1e-06), held_done=1.08..1.08(sigma 2.52e-06), input_current_done_p_ua=0.09182..0.10971(sigma 0.00968), input_current_done_n_ua=0.092152..0.10913(sigma 0.00931), input_current_settled_p_ua=0.091819..0.10971(sigma 0.00968), input_current_settled_n_ua=0.092151..0.10912(sigma 0.00931), input_current_done_ua=0.092152..0.10971(sigma 0.00956), input_current_done_error_pct=0.0011062..0.001445(sigma 0.000173), held_offset_mv=0.010664..0.029409(sigma 0.0105) and 2 more
    row calibration_cycles, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/system_ff_hot_low/spec/system/ff_hot_low/run.log
    row hbt_vce, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/system_ff_hot_low/spec/system/ff_hot_low/run.log
    row whole_circuit_typical, met on the schematic: 0.0294088 mV (at most 0.5) at ff_hot_low sample 40020003; 3 values from 0.010664 to 0.029409
    row whole_circuit_corners, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/system_ff_hot_low/spec/system/ff_hot_low/run.log
    row input_current_at_done, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/system_ff_hot_low/spec/system/ff_hot_low/run.log
    row input_current_settled_at_done, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/system_ff_hot_low/spec/system/ff_hot_low/run.log
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 7 more; runs in build/crossings/system_ff_hot_low/spec
    
    (signoff sim ended with an error: child process exited abnormally)

CPU time of each run::

    system     ff_hot_low                                  302.8 s
    system     ff_hot_low_sample_40020001                  313.9 s
    system     ff_hot_low_sample_40020002                  311.4 s
    system     ff_hot_low_sample_40020003                  301.2 s

system_ss_hot_low
-----------------

Command, 314 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ss_hot_low --samples 3 --seed 4003 -j 6 --out /work/main/build/crossings/system_ss_hot_low

Output::

    system ss_hot_low: offset_v=1.3295e-05, offset_mv=0.013295, code_t0=2.0007e-07, code_t1=1.9326e-07, code_t2=1.9326e-07, code_t3=1.9326e-07, code_t4=1.9326e-07, code_t5=1.08, code=32, done_at=1.0103e-05, done_p=2.5525e-07, done_n=2.5523e-07, held_cal=-1.5005e-07, held_amp_rst=1.9041e-07, held_strobe=-2.3442e-07, held_t5=1.08, held_t4=1.9329e-07, held_t3=1.9329e-07, held_t2=1.9329e-07, held_t1=1.933e-07, held_t0=2.072e-07, held_half=1.08, held_done=1.08, input_current_done_p_ua=0.25525, input_current_done_n_ua=0.25523, input_current_settled_p_ua=0.25523, input_current_settled_n_ua=0.25522, input_current_done_ua=0.25525, input_current_done_error_pct=0.0065216, held_offset_mv=0.013295 and 2 more
    system ss_hot_low mismatch: 2 of 3 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/system_ss_hot_low/spec/system/ss_hot_low_sample_40030001/run.log
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ss_hot_low
    row hbt_vce, met on the schematic: 0.777539 V (at most 1.2) at ss_hot_low
    row whole_circuit_typical, not measured: 2 of 3 runs gave no value: at ss_hot_low sample 40030001, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/system_ss_hot_low/spec/system/ss_hot_low_sample_40030001/run.log
    row whole_circuit_corners, met on the schematic: 0.0132948 mV (at most 0.5) at ss_hot_low
    row input_current_at_done, met on the schematic: 0.255246 uA (at most 0.5) at ss_hot_low
    row input_current_settled_at_done, met on the schematic: 0.00652161 % (at most 20) at ss_hot_low
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 7 more; runs in build/crossings/system_ss_hot_low/spec
    
    (signoff sim ended with an error: child process exited abnormally)

CPU time of each run::

    system     ss_hot_low                                  292.5 s
    system     ss_hot_low_sample_40030001                  309.0 s
    system     ss_hot_low_sample_40030002                  293.7 s
    system     ss_hot_low_sample_40030003                  299.8 s

system_ss_fast_passives_cold
----------------------------

Command, 307 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ss_fast_passives_cold --samples 3 --seed 4004 -j 6 --out /work/main/build/crossings/system_ss_fast_passives_cold

Output::

    system ss_fast_passives_cold: offset_v=1.8283e-05, offset_mv=0.018283, code_t0=-3.4285e-09, code_t1=3.6418e-09, code_t2=3.643e-09, code_t3=3.6429e-09, code_t4=3.6424e-09, code_t5=1.08, code=32, done_at=1.0103e-05, done_p=5.3418e-08, done_n=5.3397e-08, held_cal=2.6153e-06, held_amp_rst=2.1279e-09, held_strobe=2.0611e-06, held_t5=1.08, held_t4=3.5868e-09, held_t3=3.5863e-09, held_t2=3.5904e-09, held_t1=3.5886e-09, held_t0=1.3216e-07, held_half=1.08, held_done=1.08, input_current_done_p_ua=0.053417, input_current_done_n_ua=0.053397, input_current_settled_p_ua=0.053415, input_current_settled_n_ua=0.053395, input_current_done_ua=0.053417, input_current_done_error_pct=0.0039401, held_offset_mv=0.018283 and 2 more
    system ss_fast_passives_cold mismatch: offset_v=-9.125e-05..-7.4847e-05(sigma 9.42e-06), offset_mv=0.074847..0.09125(sigma 0.00942), code_t0=-9.5164e-07..1.08(sigma 0.624), code_t1=3.5795e-09..1.08(sigma 0.624), code_t2=3.5559e-09..1.08(sigma 0.624), code_t3=3.4414e-09..1.08(sigma 0.624), code_t4=3.6569e-09..1.08(sigma 0.624), code_t5=3.7477e-09..1.08(sigma 0.624), code=30..34(sigma 2.08), done_at=1.0103e-05..1.0103e-05(sigma 2e-11), done_p=4.7913e-08..5.4871e-08(sigma 3.74e-09), done_n=4.8041e-08..5.467e-08(sigma 3.63e-09), held_cal=-1.25e-08..7.7331e-07(sigma 4.08e-07), held_amp_rst=1.9533e-09..2.1985e-09(sigma 1.33e-10), held_strobe=-9.8556e-07..1.4573e-06(sigma 1.23e-06), held_t5=3.7439e-09..1.08(sigma 0.624), held_t4=3.4697e-09..1.08(sigma 0.624), held_t3=3.2641e-09..1.08(sigma 0.624), held_t2=3.38e-09..1.08(sigma 0.624), held_t1=3.6036e-09..1.08(sigma 0.624), held_t0=1.1799e-08..1.08(sigma 0.624), held_half=1.08..1.08(sigma 5.77e-07), held_done=1.08..1.08(sigma 5.77e-07), input_current_done_p_ua=0.047913..0.054871(sigma 0.00374), input_current_done_n_ua=0.048041..0.05467(sigma 0.00363), input_current_settled_p_ua=0.047912..0.054869(sigma 0.00374), input_current_settled_n_ua=0.04804..0.054669(sigma 0.00363), input_current_done_ua=0.048041..0.054871(sigma 0.0037), input_current_done_error_pct=0.0020199..0.0035426(sigma 0.000761), held_offset_mv=0.074847..0.09125(sigma 0.00942) and 2 more
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ss_fast_passives_cold
    row hbt_vce, met on the schematic: 0.855303 V (at most 1.2) at ss_fast_passives_cold
    row whole_circuit_typical, met on the schematic: 0.0912498 mV (at most 0.5) at ss_fast_passives_cold sample 40040002; 3 values from 0.074847 to 0.09125
    row whole_circuit_corners, met on the schematic: 0.0182829 mV (at most 0.5) at ss_fast_passives_cold
    row input_current_at_done, met on the schematic: 0.0534175 uA (at most 0.5) at ss_fast_passives_cold
    row input_current_settled_at_done, met on the schematic: 0.00394012 % (at most 20) at ss_fast_passives_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 7 more; runs in build/crossings/system_ss_fast_passives_cold/spec

CPU time of each run::

    system     ss_fast_passives_cold                       284.8 s
    system     ss_fast_passives_cold_sample_40040001       285.7 s
    system     ss_fast_passives_cold_sample_40040002       298.0 s
    system     ss_fast_passives_cold_sample_40040003       299.0 s

system_ff_slow_passives_hot
---------------------------

Command, 293 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ff_slow_passives_hot --samples 3 --seed 4005 -j 6 --out /work/main/build/crossings/system_ff_slow_passives_hot

Output::

    system ff_slow_passives_hot: offset_v=1.152e-05, offset_mv=0.01152, code_t0=7.6291e-06, code_t1=7.6836e-06, code_t2=7.6836e-06, code_t3=7.6836e-06, code_t4=7.6836e-06, code_t5=1.32, code=32, done_at=1.0102e-05, done_p=2.5354e-07, done_n=2.5353e-07, held_cal=7.2576e-06, held_amp_rst=7.6389e-06, held_strobe=7.1378e-06, held_t5=1.32, held_t4=7.6838e-06, held_t3=7.6838e-06, held_t2=7.6838e-06, held_t1=7.6838e-06, held_t0=7.6137e-06, held_half=1.32, held_done=1.32, input_current_done_p_ua=0.25354, input_current_done_n_ua=0.25353, input_current_settled_p_ua=0.25353, input_current_settled_n_ua=0.25352, input_current_done_ua=0.25354, input_current_done_error_pct=0.0035706, held_offset_mv=0.01152 and 2 more
    system ff_slow_passives_hot mismatch: offset_v=-4.982e-05..0.00010265(sigma 7.74e-05), offset_mv=0.00374..0.10265(sigma 0.0495), code_t0=7.43e-06..9.8851e-06(sigma 1.33e-06), code_t1=7.46e-06..1.32(sigma 0.762), code_t2=8.4026e-06..1.32(sigma 0.762), code_t3=1.32..1.32(sigma 5.77e-07), code_t4=1.32..1.32(sigma 5.77e-07), code_t5=8.8796e-06..9.3584e-06(sigma 2.39e-07), code=26..28(sigma 1.15), done_at=1.0102e-05..1.0102e-05(sigma 5.77e-12), done_p=2.4226e-07..2.5883e-07(sigma 8.61e-09), done_n=2.4094e-07..2.5695e-07(sigma 8.71e-09), held_cal=7.0026e-06..8.5542e-06(sigma 7.77e-07), held_amp_rst=7.5006e-06..8.2059e-06(sigma 3.68e-07), held_strobe=7.4084e-06..8.5024e-06(sigma 5.48e-07), held_t5=8.8794e-06..9.3584e-06(sigma 2.4e-07), held_t4=1.32..1.32(sigma 5.77e-07), held_t3=1.32..1.32(sigma 5.77e-07), held_t2=8.4024e-06..1.32(sigma 0.762), held_t1=7.46e-06..1.32(sigma 0.762), held_t0=7.7772e-06..9.0322e-06(sigma 6.4e-07), held_half=1.32..1.32(sigma 5.77e-07), held_done=1.32..1.32(sigma 1.15e-06), input_current_done_p_ua=0.24226..0.25883(sigma 0.00861), input_current_done_n_ua=0.24094..0.25695(sigma 0.00871), input_current_settled_p_ua=0.24225..0.25882(sigma 0.00861), input_current_settled_n_ua=0.24093..0.25694(sigma 0.00871), input_current_done_ua=0.24226..0.25883(sigma 0.00861), input_current_done_error_pct=0.0037966..0.0040769(sigma 0.000149), held_offset_mv=0.0037399..0.10265(sigma 0.0495) and 2 more
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ff_slow_passives_hot
    row hbt_vce, met on the schematic: 0.800613 V (at most 1.2) at ff_slow_passives_hot
    row whole_circuit_typical, met on the schematic: 0.102653 mV (at most 0.5) at ff_slow_passives_hot sample 40050003; 3 values from 0.00374 to 0.10265
    row whole_circuit_corners, met on the schematic: 0.0115195 mV (at most 0.5) at ff_slow_passives_hot
    row input_current_at_done, met on the schematic: 0.253537 uA (at most 0.5) at ff_slow_passives_hot
    row input_current_settled_at_done, met on the schematic: 0.00357059 % (at most 20) at ff_slow_passives_hot
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 7 more; runs in build/crossings/system_ff_slow_passives_hot/spec

CPU time of each run::

    system     ff_slow_passives_hot                        283.4 s
    system     ff_slow_passives_hot_sample_40050001        285.5 s
    system     ff_slow_passives_hot_sample_40050002        271.2 s
    system     ff_slow_passives_hot_sample_40050003        274.3 s

draws_ff_hot_low
----------------

Command, 444 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml trim drift --corner ff_hot_low --samples 24 --seed 17 -j 6 --out /work/main/build/crossings/draws_ff_hot_low

Output::

    trim ff_hot_low mismatch: 2 of 24 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/draws_ff_hot_low/spec/trim/ff_hot_low_sample_170016/run.log
    drift ff_hot_low mismatch: 1 of 24 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/draws_ff_hot_low/spec/drift/ff_hot_low_sample_170023/run.log
    trim ff_hot_low: untrimmed_mv=0.021854, code=32, offset_mv=0.021854, input_current_ua=0.098861, input_current_p_ua=0.098861, input_current_n_ua=0.098836, input_offset_current_na=0.025128, output_cm_mv=1.0086
    trim ff_hot_low temp=100 vdd=3.0: untrimmed_mv=0.021854, code=32, offset_mv=0.021854, input_current_ua=0.098861, input_current_p_ua=0.098861, input_current_n_ua=0.098836, input_offset_current_na=0.025128, output_cm_mv=1.0086
    row offset_calibrated, not measured: 2 of 24 runs gave no value: at ff_hot_low sample 170016, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/draws_ff_hot_low/spec/trim/ff_hot_low_sample_170016/run.log
    row drift_to_cold, not measured: 1 of 24 runs gave no value: at ff_hot_low sample 170023, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/draws_ff_hot_low/spec/drift/ff_hot_low_sample_170023/run.log
    row drift_to_hot, not measured: 1 of 24 runs gave no value: at ff_hot_low sample 170023, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/draws_ff_hot_low/spec/drift/ff_hot_low_sample_170023/run.log
    row offset_sigma_untrimmed, not measured: 2 of 24 runs gave no value: at ff_hot_low sample 170016, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/draws_ff_hot_low/spec/trim/ff_hot_low_sample_170016/run.log
    row input_bias_current, met on the schematic: 0.0988611 uA (at most 0.5) at ff_hot_low
    row input_bias_current_low_supply_hot, met on the schematic: 0.0988611 uA (at most 0.5) at ff_hot_low temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/draws_ff_hot_low/spec
    
    (signoff sim ended with an error: child process exited abnormally)

CPU time of each run::

    drift      ff_hot_low_sample_170001                     19.5 s
    drift      ff_hot_low_sample_170002                     22.3 s
    drift      ff_hot_low_sample_170003                     26.9 s
    drift      ff_hot_low_sample_170004                     27.0 s
    drift      ff_hot_low_sample_170005                     18.1 s
    drift      ff_hot_low_sample_170006                     22.0 s
    drift      ff_hot_low_sample_170007                     21.7 s
    drift      ff_hot_low_sample_170008                     25.4 s
    drift      ff_hot_low_sample_170009                     26.4 s
    drift      ff_hot_low_sample_170010                     20.5 s
    drift      ff_hot_low_sample_170011                     26.7 s
    drift      ff_hot_low_sample_170012                     30.3 s
    drift      ff_hot_low_sample_170013                     24.8 s
    drift      ff_hot_low_sample_170014                     35.6 s
    drift      ff_hot_low_sample_170015                     26.9 s
    drift      ff_hot_low_sample_170016                     25.9 s
    drift      ff_hot_low_sample_170017                     27.8 s
    drift      ff_hot_low_sample_170018                     26.6 s
    drift      ff_hot_low_sample_170019                     23.7 s
    drift      ff_hot_low_sample_170020                     26.9 s
    drift      ff_hot_low_sample_170021                     32.8 s
    drift      ff_hot_low_sample_170022                     28.7 s
    drift      ff_hot_low_sample_170023                    182.7 s
    drift      ff_hot_low_sample_170024                     22.2 s
    trim       ff_hot_low                                   43.0 s
    trim       ff_hot_low_sample_170001                     39.5 s
    trim       ff_hot_low_sample_170002                     39.5 s
    trim       ff_hot_low_sample_170003                     42.9 s
    trim       ff_hot_low_sample_170004                     39.4 s
    trim       ff_hot_low_sample_170005                     35.4 s
    trim       ff_hot_low_sample_170006                     34.4 s
    trim       ff_hot_low_sample_170007                     27.8 s
    trim       ff_hot_low_sample_170008                     34.4 s
    trim       ff_hot_low_sample_170009                     27.9 s
    trim       ff_hot_low_sample_170010                     26.6 s
    trim       ff_hot_low_sample_170011                     26.3 s
    trim       ff_hot_low_sample_170012                     32.5 s
    trim       ff_hot_low_sample_170013                     18.4 s
    trim       ff_hot_low_sample_170014                     27.9 s
    trim       ff_hot_low_sample_170015                     29.3 s
    trim       ff_hot_low_sample_170016                    158.7 s
    trim       ff_hot_low_sample_170017                     29.9 s
    trim       ff_hot_low_sample_170018                     36.5 s
    trim       ff_hot_low_sample_170019                     36.8 s
    trim       ff_hot_low_sample_170020                     31.3 s
    trim       ff_hot_low_sample_170021                     27.0 s
    trim       ff_hot_low_sample_170022                     39.9 s
    trim       ff_hot_low_sample_170023                    187.7 s
    trim       ff_hot_low_sample_170024                     35.1 s
    trim       ff_hot_low_temp_100_vdd_3.0                  37.6 s
