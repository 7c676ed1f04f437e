Crossings
=========

Written by scripts/crossings.tcl (`make crossings`), which ran each job
below, starting on 2026-12-26 at commit 0ecfacb.
Each job is one signoff sim; its output is quoted whole, so every
figure is here, met or not. A row that a job names was judged at the
job's own corner. CPU time is the user and system time of each
ngspice run, sampled once a second while it ran.

short_slow_cold
---------------

Command, 37 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner slow_cold --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_slow_cold

Output::

    ac slow_cold vicm=-0.1: dc_gain_db=77.597..77.597, ugb=2.8529e+08, phase_ugb=-116.45, ugb_mhz=285.29, pm_deg=63.546
    ac slow_cold vicm=0.0: dc_gain_db=77.589..77.589, ugb=2.8508e+08, phase_ugb=-116.54, ugb_mhz=285.08, pm_deg=63.457
    ac slow_cold vicm=0.1: dc_gain_db=77.577..77.577, ugb=2.8472e+08, phase_ugb=-116.68, ugb_mhz=284.72, pm_deg=63.317
    degen slow_cold vicm=-0.1: bit0_v=0.70987, bit1_v=0.69355, bit2_v=0.67699, bit3_v=0.65999, bit4_v=0.6421, bit5_v=0.62252, half_v=0.72608, master_v=0.62318, min_v=0.62252, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen slow_cold vicm=0.0: bit0_v=0.70989, bit1_v=0.69357, bit2_v=0.67702, bit3_v=0.66003, bit4_v=0.64218, bit5_v=0.62266, half_v=0.7261, master_v=0.62318, min_v=0.62266, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen slow_cold vicm=0.1: bit0_v=0.7099, bit1_v=0.69358, bit2_v=0.67703, bit3_v=0.66005, bit4_v=0.64221, bit5_v=0.62272, half_v=0.72611, master_v=0.62318, min_v=0.62272, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    trim slow_cold vicm=-0.1: untrimmed_mv=0.014407, code=32, offset_mv=0.014407, input_current_ua=0.13931, input_current_p_ua=0.13931, input_current_n_ua=0.1393, input_offset_current_na=0.013437
    trim slow_cold vicm=0.0: untrimmed_mv=0.013927, code=32, offset_mv=0.013927, input_current_ua=0.1396, input_current_p_ua=0.1396, input_current_n_ua=0.13959, input_offset_current_na=0.012994
    trim slow_cold vicm=0.1: untrimmed_mv=0.01369, code=32, offset_mv=0.01369, input_current_ua=0.13993, input_current_p_ua=0.13993, input_current_n_ua=0.13992, input_offset_current_na=0.012781
    trim slow_cold temp=100 vdd=3.0 vicm=-0.1: untrimmed_mv=0.013654, code=32, offset_mv=0.013654, input_current_ua=0.25325, input_current_p_ua=0.25325, input_current_n_ua=0.25323, input_offset_current_na=0.012632
    trim slow_cold temp=100 vdd=3.0 vicm=0.0: untrimmed_mv=0.013298, code=32, offset_mv=0.013298, input_current_ua=0.25452, input_current_p_ua=0.25452, input_current_n_ua=0.25451, input_offset_current_na=0.012436
    trim slow_cold temp=100 vdd=3.0 vicm=0.1: untrimmed_mv=0.01315, code=32, offset_mv=0.01315, input_current_ua=0.25752, input_current_p_ua=0.25752, input_current_n_ua=0.2575, input_offset_current_na=0.01279
    row dc_gain, met on the schematic: 77.5774 dB (at least 66) at slow_cold vicm=0.1; 6 values from 77.577 to 77.597
    row unity_gain_bandwidth, met on the schematic: 284.723 MHz (at least 40) at slow_cold vicm=0.1; 3 values from 284.72 to 285.29
    row phase_margin, met on the schematic: 63.3174 deg (at least 55) at slow_cold vicm=0.1; 3 values from 63.317 to 63.546
    row mirror_margin, met on the schematic: 0.394698 V (at least 0.3) at slow_cold vicm=-0.1; 3 values from 0.3947 to 0.3947
    row input_bias_current, met on the schematic: 0.139932 uA (at most 0.5) at slow_cold vicm=0.1; 3 values from 0.13931 to 0.13993
    row input_bias_current_low_supply_hot, met on the schematic: 0.257517 uA (at most 0.5) at slow_cold temp=100 vdd=3.0 vicm=0.1; 3 values from 0.25325 to 0.25752
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/short_slow_cold/spec

CPU time of each run::

    ac         slow_cold_vicm_-0.1                           4.4 s
    ac         slow_cold_vicm_0.0                            5.4 s
    ac         slow_cold_vicm_0.1                            4.4 s
    degen      slow_cold_vicm_-0.1                           5.3 s
    degen      slow_cold_vicm_0.0                            5.5 s
    degen      slow_cold_vicm_0.1                            5.4 s
    trim       slow_cold_temp_100_vdd_3.0_vicm_-0.1         25.5 s
    trim       slow_cold_temp_100_vdd_3.0_vicm_0.0          25.3 s
    trim       slow_cold_temp_100_vdd_3.0_vicm_0.1          23.2 s
    trim       slow_cold_vicm_-0.1                          20.4 s
    trim       slow_cold_vicm_0.0                           20.9 s
    trim       slow_cold_vicm_0.1                           19.7 s

loops_slow_cold
---------------

Command, 56 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner slow_cold --samples 0 -j 6 --out /work/main/build/crossings/loops_slow_cold

Output::

    cmfb slow_cold: loop_dc_db=63.885, cm_ugb=2.2744e+07, cm_phase=-118.23, pm_deg=61.773
    startup slow_cold: cm_end=-1.6576, cm_offset_mv=1.6576, settle_us=1.6602
    startup slow_cold temp=100 vdd=3.0: cm_end=0.98473, cm_offset_mv=0.98473, settle_us=1.2073
    overload slow_cold: rev1_max=0.80729, rev2_max=0.80729, spread_max=0.90471, vbe_reverse_max_v=0.90471, inp_ma_max=3.6659, inn_ma_max=3.6668, vce_max_v=0.90471
    row cmfb_phase_margin, met on the schematic: 61.7731 deg (at least 45) at slow_cold
    row startup, met on the schematic: 1.66023 us (at most 3) at slow_cold
    row startup_low_supply_hot, met on the schematic: 1.20735 us (at most 3) at slow_cold temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.904709 V (at most 1) at slow_cold
    row vbe_reverse, met on the schematic: 0.904709 V (at most 1) at slow_cold
    Not a sign-off. Schematic of bias, cascode_load, cmfb, neutralise, base_cancel and 6 more; runs in build/crossings/loops_slow_cold/spec

CPU time of each run::

    cmfb       slow_cold                                     3.9 s
    overload   slow_cold                                    50.1 s
    startup    slow_cold                                    28.0 s
    startup    slow_cold_temp_100_vdd_3.0                   30.0 s

switched_slow_cold
------------------

Command, 54 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range gain2 --corner slow_cold --samples 0 -j 6 --out /work/main/build/crossings/switched_slow_cold

Output::

    range slow_cold: gain_min_db=76.521, gain_min_db_below=76.709, gain_min_db_at=76.68, gain_min_db_above=76.521, gain_edge_db=75.504, gain_zero_db=77.592, range_v=0.79982
    range slow_cold temp=100 vdd=3.0: gain_min_db=68.816, gain_min_db_below=71.797, gain_min_db_at=71.356, gain_min_db_above=68.816, gain_edge_db=64.18, gain_zero_db=73.438, range_v=0.46704
    gain2 slow_cold: t_amp=1.5016e-07, vin_zero=5.8259e-14..1.9387e-13, vin_step=0.25, vd_zero=-0.00011656..-9.5558e-05, vd_end=0.50027..0.50051, t_band=1.7003e-07..1.7041e-07, t_fine=1.7432e-07..1.7537e-07, gain_error_pct=0.12181, gain_error_signed_pct_at=0.12181, gain_error_signed_pct_above=0.077971, settle_ns=20.255, settle_ns_at=19.873, settle_ns_above=20.255, settle_fine_ns=25.214, hold_error_pct=0.088317, hold_droop_mv_at=-0.16747, hold_droop_mv_above=-0.14594
    gain2 slow_cold temp=100 vdd=3.0: t_amp=1.5016e-07, vin_zero=-4.3284e-13..-3.3273e-13, vin_step=0.25, vd_zero=-9.1828e-05..-6.3163e-05, vd_end=0.49551..0.49638, t_band=1.7511e-07..1.7555e-07, t_fine=1.7957e-07..1.8179e-07, gain_error_pct=0.88595, gain_error_signed_pct_at=-0.70523, gain_error_signed_pct_above=-0.88595, settle_ns=25.395, settle_ns_at=25.395, settle_ns_above=24.956, settle_fine_ns=31.637, hold_error_pct=1.2084, hold_droop_mv_at=-0.51168, hold_droop_mv_above=-1.6124
    row output_range_gain, met on the schematic: 76.5207 dB (at least 66) at slow_cold
    row output_range_gain_low_supply_hot, met on the schematic: 68.8164 dB (at least 66) at slow_cold temp=100 vdd=3.0
    row gain2_error, met on the schematic: 0.121812 % (at most 1) at slow_cold
    row gain2_error_low_supply_hot, met on the schematic: 0.885947 % (at most 1) at slow_cold temp=100 vdd=3.0
    row gain2_settling, met on the schematic: 20.2549 ns (at most 40) at slow_cold
    row gain2_settling_low_supply_hot, met on the schematic: 25.3949 ns (at most 40) at slow_cold temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/switched_slow_cold/spec

CPU time of each run::

    gain2      slow_cold                                    38.9 s
    gain2      slow_cold_temp_100_vdd_3.0                   40.0 s
    range      slow_cold                                    37.9 s
    range      slow_cold_temp_100_vdd_3.0                   50.0 s

short_ff_hot_low
----------------

Command, 34 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ff_hot_low --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ff_hot_low

Output::

    ac ff_hot_low vicm=-0.1: dc_gain_db=70.795..70.795, ugb=2.8768e+08, phase_ugb=-113.35, ugb_mhz=287.68, pm_deg=66.651
    ac ff_hot_low vicm=0.0: dc_gain_db=70.76, ugb=2.8719e+08, phase_ugb=-113.45, ugb_mhz=287.19, pm_deg=66.549
    ac ff_hot_low vicm=0.1: dc_gain_db=70.636..70.636, ugb=2.8597e+08, phase_ugb=-113.52, ugb_mhz=285.97, pm_deg=66.481
    degen ff_hot_low vicm=-0.1: bit0_v=0.92095, bit1_v=0.89846, bit2_v=0.87578, bit3_v=0.85275, bit4_v=0.829, bit5_v=0.8039, half_v=0.94336, master_v=0.80479, min_v=0.8039, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    degen ff_hot_low vicm=0.0: bit0_v=0.92098, bit1_v=0.89849, bit2_v=0.8758, bit3_v=0.85278, bit4_v=0.82906, bit5_v=0.80399, half_v=0.94338, master_v=0.80479, min_v=0.80399, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    degen ff_hot_low vicm=0.1: bit0_v=0.92098, bit1_v=0.89849, bit2_v=0.87581, bit3_v=0.85279, bit4_v=0.82908, bit5_v=0.80403, half_v=0.94338, master_v=0.80479, min_v=0.80403, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    trim ff_hot_low vicm=-0.1: untrimmed_mv=0.022194, code=32, offset_mv=0.022194, input_current_ua=0.097958, input_current_p_ua=0.097958, input_current_n_ua=0.097933, input_offset_current_na=0.025417
    trim ff_hot_low vicm=0.0: untrimmed_mv=0.021854, code=32, offset_mv=0.021854, input_current_ua=0.098366, input_current_p_ua=0.098366, input_current_n_ua=0.098341, input_offset_current_na=0.025119
    trim ff_hot_low vicm=0.1: untrimmed_mv=0.021735, code=32, offset_mv=0.021735, input_current_ua=0.099114, input_current_p_ua=0.099114, input_current_n_ua=0.099089, input_offset_current_na=0.025179
    trim ff_hot_low temp=100 vdd=3.0 vicm=-0.1: untrimmed_mv=0.022194, code=32, offset_mv=0.022194, input_current_ua=0.097958, input_current_p_ua=0.097958, input_current_n_ua=0.097933, input_offset_current_na=0.025417
    trim ff_hot_low temp=100 vdd=3.0 vicm=0.0: untrimmed_mv=0.021854, code=32, offset_mv=0.021854, input_current_ua=0.098366, input_current_p_ua=0.098366, input_current_n_ua=0.098341, input_offset_current_na=0.025119
    trim ff_hot_low temp=100 vdd=3.0 vicm=0.1: untrimmed_mv=0.021735, code=32, offset_mv=0.021735, input_current_ua=0.099114, input_current_p_ua=0.099114, input_current_n_ua=0.099089, input_offset_current_na=0.025179
    row dc_gain, met on the schematic: 70.63575 dB (at least 66) at ff_hot_low vicm=0.1; 5 values from 70.636 to 70.795
    row unity_gain_bandwidth, met on the schematic: 285.974 MHz (at least 40) at ff_hot_low vicm=0.1; 3 values from 285.97 to 287.68
    row phase_margin, met on the schematic: 66.4808 deg (at least 55) at ff_hot_low vicm=0.1; 3 values from 66.481 to 66.651
    row mirror_margin, met on the schematic: 0.564036 V (at least 0.3) at ff_hot_low vicm=-0.1; 3 values from 0.56404 to 0.56404
    row input_bias_current, met on the schematic: 0.0991145 uA (at most 0.5) at ff_hot_low vicm=0.1; 3 values from 0.097958 to 0.099114
    row input_bias_current_low_supply_hot, met on the schematic: 0.0991145 uA (at most 0.5) at ff_hot_low temp=100 vdd=3.0 vicm=0.1; 3 values from 0.097958 to 0.099114
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/short_ff_hot_low/spec

CPU time of each run::

    ac         ff_hot_low_vicm_-0.1                          4.9 s
    ac         ff_hot_low_vicm_0.0                           4.9 s
    ac         ff_hot_low_vicm_0.1                           4.9 s
    degen      ff_hot_low_vicm_-0.1                          5.9 s
    degen      ff_hot_low_vicm_0.0                           3.9 s
    degen      ff_hot_low_vicm_0.1                           6.9 s
    trim       ff_hot_low_temp_100_vdd_3.0_vicm_-0.1        19.7 s
    trim       ff_hot_low_temp_100_vdd_3.0_vicm_0.0         20.3 s
    trim       ff_hot_low_temp_100_vdd_3.0_vicm_0.1         21.3 s
    trim       ff_hot_low_vicm_-0.1                         19.2 s
    trim       ff_hot_low_vicm_0.0                          19.9 s
    trim       ff_hot_low_vicm_0.1                          22.8 s

loops_ff_hot_low
----------------

Command, 65 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ff_hot_low --samples 0 -j 6 --out /work/main/build/crossings/loops_ff_hot_low

Output::

    cmfb ff_hot_low: loop_dc_db=58.186, cm_ugb=2.2479e+07, cm_phase=-121.57, pm_deg=58.431
    startup ff_hot_low: cm_end=-0.45252, cm_offset_mv=0.45252, settle_us=1.0547
    startup ff_hot_low temp=100 vdd=3.0: cm_end=-0.45252, cm_offset_mv=0.45252, settle_us=1.0547
    overload ff_hot_low: rev1_max=0.73622, rev2_max=0.73635, spread_max=0.80642, vbe_reverse_max_v=0.80642, inp_ma_max=4.4573, inn_ma_max=4.4573, vce_max_v=0.80642
    row cmfb_phase_margin, met on the schematic: 58.4312 deg (at least 45) at ff_hot_low
    row startup, met on the schematic: 1.05474 us (at most 3) at ff_hot_low
    row startup_low_supply_hot, met on the schematic: 1.05474 us (at most 3) at ff_hot_low temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.806424 V (at most 1) at ff_hot_low
    row vbe_reverse, met on the schematic: 0.806424 V (at most 1) at ff_hot_low
    Not a sign-off. Schematic of bias, cascode_load, cmfb, neutralise, base_cancel and 6 more; runs in build/crossings/loops_ff_hot_low/spec

CPU time of each run::

    cmfb       ff_hot_low                                    2.9 s
    overload   ff_hot_low                                   60.1 s
    startup    ff_hot_low                                   30.9 s
    startup    ff_hot_low_temp_100_vdd_3.0                  31.9 s

switched_ff_hot_low
-------------------

Command, 53 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range gain2 --corner ff_hot_low --samples 0 -j 6 --out /work/main/build/crossings/switched_ff_hot_low

Output::

    range ff_hot_low: gain_min_db=66.457, gain_min_db_below=69.157, gain_min_db_at=68.838, gain_min_db_above=66.457, gain_edge_db=61.955, gain_zero_db=70.76, range_v=0.41364
    range ff_hot_low temp=100 vdd=3.0: gain_min_db=66.457, gain_min_db_below=69.157, gain_min_db_at=68.838, gain_min_db_above=66.457, gain_edge_db=61.955, gain_zero_db=70.76, range_v=0.41364
    gain2 ff_hot_low: t_amp=1.5016e-07..1.5016e-07, vin_zero=-4.5862e-14..-4.4903e-14, vin_step=0.25, vd_zero=-4.4827e-05..-1.9803e-05, vd_end=0.50009..0.50164, t_band=1.6807e-07..1.6865e-07, t_fine=1.7976e-07..1.9142e-07, gain_error_pct=0.33687, gain_error_signed_pct_at=0.33687, gain_error_signed_pct_above=0.02108, settle_ns=18.493, settle_ns_at=18.493, settle_ns_above=17.911, settle_fine_ns=41.263, hold_error_pct=0.50357, hold_droop_mv_at=-0.64782, hold_droop_mv_above=-2.6233
    gain2 ff_hot_low temp=100 vdd=3.0: t_amp=1.5016e-07..1.5016e-07, vin_zero=-4.5862e-14..-4.4903e-14, vin_step=0.25, vd_zero=-4.4827e-05..-1.9803e-05, vd_end=0.50009..0.50164, t_band=1.6807e-07..1.6865e-07, t_fine=1.7976e-07..1.9142e-07, gain_error_pct=0.33687, gain_error_signed_pct_at=0.33687, gain_error_signed_pct_above=0.02108, settle_ns=18.493, settle_ns_at=18.493, settle_ns_above=17.911, settle_fine_ns=41.263, hold_error_pct=0.50357, hold_droop_mv_at=-0.64782, hold_droop_mv_above=-2.6233
    row output_range_gain, met on the schematic: 66.4575 dB (at least 66) at ff_hot_low
    row output_range_gain_low_supply_hot, met on the schematic: 66.4575 dB (at least 66) at ff_hot_low temp=100 vdd=3.0
    row gain2_error, met on the schematic: 0.336865 % (at most 1) at ff_hot_low
    row gain2_error_low_supply_hot, met on the schematic: 0.336865 % (at most 1) at ff_hot_low temp=100 vdd=3.0
    row gain2_settling, met on the schematic: 18.4934 ns (at most 40) at ff_hot_low
    row gain2_settling_low_supply_hot, met on the schematic: 18.4934 ns (at most 40) at ff_hot_low temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/switched_ff_hot_low/spec

CPU time of each run::

    gain2      ff_hot_low                                   39.4 s
    gain2      ff_hot_low_temp_100_vdd_3.0                  38.4 s
    range      ff_hot_low                                   47.4 s
    range      ff_hot_low_temp_100_vdd_3.0                  49.4 s

short_ss_hot_low
----------------

Command, 39 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ss_hot_low --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ss_hot_low

Output::

    ac ss_hot_low vicm=-0.1: dc_gain_db=73.465..73.465, ugb=2.1322e+08, phase_ugb=-112.27, ugb_mhz=213.22, pm_deg=67.729
    ac ss_hot_low vicm=0.0: dc_gain_db=73.436..73.436, ugb=2.1286e+08, phase_ugb=-112.44, ugb_mhz=212.86, pm_deg=67.561
    ac ss_hot_low vicm=0.1: dc_gain_db=73.186..73.186, ugb=2.1222e+08, phase_ugb=-112.74, ugb_mhz=212.22, pm_deg=67.257
    degen ss_hot_low vicm=-0.1: bit0_v=0.97091, bit1_v=0.94833, bit2_v=0.92551, bit3_v=0.90225, bit4_v=0.87809, bit5_v=0.8522, half_v=0.99337, master_v=0.853, min_v=0.8522, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen ss_hot_low vicm=0.0: bit0_v=0.97094, bit1_v=0.94836, bit2_v=0.92555, bit3_v=0.90229, bit4_v=0.87816, bit5_v=0.85232, half_v=0.99341, master_v=0.85301, min_v=0.85232, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen ss_hot_low vicm=0.1: bit0_v=0.97095, bit1_v=0.94837, bit2_v=0.92556, bit3_v=0.90231, bit4_v=0.87818, bit5_v=0.85237, half_v=0.99342, master_v=0.85301, min_v=0.85237, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    trim ss_hot_low vicm=-0.1: untrimmed_mv=0.013654, code=32, offset_mv=0.013654, input_current_ua=0.25325, input_current_p_ua=0.25325, input_current_n_ua=0.25323, input_offset_current_na=0.012632
    trim ss_hot_low vicm=0.0: untrimmed_mv=0.013298, code=32, offset_mv=0.013298, input_current_ua=0.25452, input_current_p_ua=0.25452, input_current_n_ua=0.25451, input_offset_current_na=0.012436
    trim ss_hot_low vicm=0.1: untrimmed_mv=0.01315, code=32, offset_mv=0.01315, input_current_ua=0.25752, input_current_p_ua=0.25752, input_current_n_ua=0.2575, input_offset_current_na=0.01279
    trim ss_hot_low temp=100 vdd=3.0 vicm=-0.1: untrimmed_mv=0.013654, code=32, offset_mv=0.013654, input_current_ua=0.25325, input_current_p_ua=0.25325, input_current_n_ua=0.25323, input_offset_current_na=0.012632
    trim ss_hot_low temp=100 vdd=3.0 vicm=0.0: untrimmed_mv=0.013298, code=32, offset_mv=0.013298, input_current_ua=0.25452, input_current_p_ua=0.25452, input_current_n_ua=0.25451, input_offset_current_na=0.012436
    trim ss_hot_low temp=100 vdd=3.0 vicm=0.1: untrimmed_mv=0.01315, code=32, offset_mv=0.01315, input_current_ua=0.25752, input_current_p_ua=0.25752, input_current_n_ua=0.2575, input_offset_current_na=0.01279
    row dc_gain, met on the schematic: 73.1863 dB (at least 66) at ss_hot_low vicm=0.1; 6 values from 73.186 to 73.465
    row unity_gain_bandwidth, met on the schematic: 212.22 MHz (at least 40) at ss_hot_low vicm=0.1; 3 values from 212.22 to 213.22
    row phase_margin, met on the schematic: 67.2572 deg (at least 55) at ss_hot_low vicm=0.1; 3 values from 67.257 to 67.729
    row mirror_margin, met on the schematic: 0.394698 V (at least 0.3) at ss_hot_low vicm=-0.1; 3 values from 0.3947 to 0.3947
    row input_bias_current, met on the schematic: 0.257517 uA (at most 0.5) at ss_hot_low vicm=0.1; 3 values from 0.25325 to 0.25752
    row input_bias_current_low_supply_hot, met on the schematic: 0.257517 uA (at most 0.5) at ss_hot_low temp=100 vdd=3.0 vicm=0.1; 3 values from 0.25325 to 0.25752
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/short_ss_hot_low/spec

CPU time of each run::

    ac         ss_hot_low_vicm_-0.1                          6.8 s
    ac         ss_hot_low_vicm_0.0                           5.8 s
    ac         ss_hot_low_vicm_0.1                           5.7 s
    degen      ss_hot_low_vicm_-0.1                          5.8 s
    degen      ss_hot_low_vicm_0.0                           5.8 s
    degen      ss_hot_low_vicm_0.1                           4.8 s
    trim       ss_hot_low_temp_100_vdd_3.0_vicm_-0.1        27.3 s
    trim       ss_hot_low_temp_100_vdd_3.0_vicm_0.0         27.8 s
    trim       ss_hot_low_temp_100_vdd_3.0_vicm_0.1         26.4 s
    trim       ss_hot_low_vicm_-0.1                         29.0 s
    trim       ss_hot_low_vicm_0.0                          27.5 s
    trim       ss_hot_low_vicm_0.1                          27.2 s

loops_ss_hot_low
----------------

Command, 67 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ss_hot_low --samples 0 -j 6 --out /work/main/build/crossings/loops_ss_hot_low

Output::

    cmfb ss_hot_low: loop_dc_db=61.562, cm_ugb=1.9432e+07, cm_phase=-118.02, pm_deg=61.98
    startup ss_hot_low: cm_end=0.98473, cm_offset_mv=0.98473, settle_us=1.2073
    startup ss_hot_low temp=100 vdd=3.0: cm_end=0.98473, cm_offset_mv=0.98473, settle_us=1.2073
    overload ss_hot_low: rev1_max=0.7582, rev2_max=0.75834, spread_max=0.82807, vbe_reverse_max_v=0.82807, inp_ma_max=3.7774, inn_ma_max=3.7776, vce_max_v=0.82807
    row cmfb_phase_margin, met on the schematic: 61.9798 deg (at least 45) at ss_hot_low
    row startup, met on the schematic: 1.20735 us (at most 3) at ss_hot_low
    row startup_low_supply_hot, met on the schematic: 1.20735 us (at most 3) at ss_hot_low temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.828066 V (at most 1) at ss_hot_low
    row vbe_reverse, met on the schematic: 0.828066 V (at most 1) at ss_hot_low
    Not a sign-off. Schematic of bias, cascode_load, cmfb, neutralise, base_cancel and 6 more; runs in build/crossings/loops_ss_hot_low/spec

CPU time of each run::

    cmfb       ss_hot_low                                    4.6 s
    overload   ss_hot_low                                   61.6 s
    startup    ss_hot_low                                   38.2 s
    startup    ss_hot_low_temp_100_vdd_3.0                  36.3 s

switched_ss_hot_low
-------------------

Command, 50 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range gain2 --corner ss_hot_low --samples 0 -j 6 --out /work/main/build/crossings/switched_ss_hot_low

Output::

    range ss_hot_low: gain_min_db=68.816, gain_min_db_below=71.797, gain_min_db_at=71.356, gain_min_db_above=68.816, gain_edge_db=64.18, gain_zero_db=73.438, range_v=0.46704
    range ss_hot_low temp=100 vdd=3.0: gain_min_db=68.816, gain_min_db_below=71.797, gain_min_db_at=71.356, gain_min_db_above=68.816, gain_edge_db=64.18, gain_zero_db=73.438, range_v=0.46704
    gain2 ss_hot_low: t_amp=1.5016e-07, vin_zero=-4.3284e-13..-3.3273e-13, vin_step=0.25, vd_zero=-9.1828e-05..-6.3163e-05, vd_end=0.49551..0.49638, t_band=1.7511e-07..1.7555e-07, t_fine=1.7957e-07..1.8179e-07, gain_error_pct=0.88595, gain_error_signed_pct_at=-0.70523, gain_error_signed_pct_above=-0.88595, settle_ns=25.395, settle_ns_at=25.395, settle_ns_above=24.956, settle_fine_ns=31.637, hold_error_pct=1.2084, hold_droop_mv_at=-0.51168, hold_droop_mv_above=-1.6124
    gain2 ss_hot_low temp=100 vdd=3.0: t_amp=1.5016e-07, vin_zero=-4.3284e-13..-3.3273e-13, vin_step=0.25, vd_zero=-9.1828e-05..-6.3163e-05, vd_end=0.49551..0.49638, t_band=1.7511e-07..1.7555e-07, t_fine=1.7957e-07..1.8179e-07, gain_error_pct=0.88595, gain_error_signed_pct_at=-0.70523, gain_error_signed_pct_above=-0.88595, settle_ns=25.395, settle_ns_at=25.395, settle_ns_above=24.956, settle_fine_ns=31.637, hold_error_pct=1.2084, hold_droop_mv_at=-0.51168, hold_droop_mv_above=-1.6124
    row output_range_gain, met on the schematic: 68.8164 dB (at least 66) at ss_hot_low
    row output_range_gain_low_supply_hot, met on the schematic: 68.8164 dB (at least 66) at ss_hot_low temp=100 vdd=3.0
    row gain2_error, met on the schematic: 0.885947 % (at most 1) at ss_hot_low
    row gain2_error_low_supply_hot, met on the schematic: 0.885947 % (at most 1) at ss_hot_low temp=100 vdd=3.0
    row gain2_settling, met on the schematic: 25.3949 ns (at most 40) at ss_hot_low
    row gain2_settling_low_supply_hot, met on the schematic: 25.3949 ns (at most 40) at ss_hot_low temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/switched_ss_hot_low/spec

CPU time of each run::

    gain2      ss_hot_low                                   41.1 s
    gain2      ss_hot_low_temp_100_vdd_3.0                  42.2 s
    range      ss_hot_low                                   46.2 s
    range      ss_hot_low_temp_100_vdd_3.0                  46.2 s

short_ss_fast_passives_cold
---------------------------

Command, 24 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ss_fast_passives_cold --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ss_fast_passives_cold

Output::

    ac ss_fast_passives_cold vicm=-0.1: dc_gain_db=73.787..73.787, ugb=3.812e+08, phase_ugb=-117.81, ugb_mhz=381.2, pm_deg=62.188
    ac ss_fast_passives_cold vicm=0.0: dc_gain_db=73.782..73.782, ugb=3.8093e+08, phase_ugb=-117.9, ugb_mhz=380.93, pm_deg=62.1
    ac ss_fast_passives_cold vicm=0.1: dc_gain_db=73.775..73.775, ugb=3.8052e+08, phase_ugb=-118.02, ugb_mhz=380.51, pm_deg=61.983
    degen ss_fast_passives_cold vicm=-0.1: bit0_v=0.66896, bit1_v=0.65274, bit2_v=0.63634, bit3_v=0.61962, bit4_v=0.60224, bit5_v=0.58362, half_v=0.68511, master_v=0.58436, min_v=0.58362, master_margin_v=1.1832, rail_margin_v=0.41304, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41304
    degen ss_fast_passives_cold vicm=0.0: bit0_v=0.66898, bit1_v=0.65276, bit2_v=0.63636, bit3_v=0.61966, bit4_v=0.60232, bit5_v=0.58376, half_v=0.68513, master_v=0.58436, min_v=0.58376, master_margin_v=1.1832, rail_margin_v=0.41304, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41304
    degen ss_fast_passives_cold vicm=0.1: bit0_v=0.66899, bit1_v=0.65277, bit2_v=0.63637, bit3_v=0.61968, bit4_v=0.60235, bit5_v=0.58381, half_v=0.68513, master_v=0.58436, min_v=0.58381, master_margin_v=1.1832, rail_margin_v=0.41304, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41304
    trim ss_fast_passives_cold vicm=-0.1: untrimmed_mv=0.018809, code=32, offset_mv=0.018809, input_current_ua=0.053047, input_current_p_ua=0.053047, input_current_n_ua=0.053025, input_offset_current_na=0.021492
    trim ss_fast_passives_cold vicm=0.0: untrimmed_mv=0.018291, code=32, offset_mv=0.018291, input_current_ua=0.053181, input_current_p_ua=0.053181, input_current_n_ua=0.05316, input_offset_current_na=0.02091
    trim ss_fast_passives_cold vicm=0.1: untrimmed_mv=0.01809, code=32, offset_mv=0.01809, input_current_ua=0.053331, input_current_p_ua=0.053331, input_current_n_ua=0.053311, input_offset_current_na=0.020706
    trim ss_fast_passives_cold temp=100 vdd=3.0 vicm=-0.1: untrimmed_mv=0.022801, code=32, offset_mv=0.022801, input_current_ua=0.098286, input_current_p_ua=0.098286, input_current_n_ua=0.09826, input_offset_current_na=0.026229
    trim ss_fast_passives_cold temp=100 vdd=3.0 vicm=0.0: untrimmed_mv=0.022468, code=32, offset_mv=0.022468, input_current_ua=0.099355, input_current_p_ua=0.099355, input_current_n_ua=0.099329, input_offset_current_na=0.026183
    trim ss_fast_passives_cold temp=100 vdd=3.0 vicm=0.1: untrimmed_mv=0.022355, code=32, offset_mv=0.022355, input_current_ua=0.1029, input_current_p_ua=0.1029, input_current_n_ua=0.10288, input_offset_current_na=0.0273
    row dc_gain, met on the schematic: 73.7751 dB (at least 66) at ss_fast_passives_cold vicm=0.1; 6 values from 73.775 to 73.787
    row unity_gain_bandwidth, met on the schematic: 380.515 MHz (at least 40) at ss_fast_passives_cold vicm=0.1; 3 values from 380.51 to 381.2
    row phase_margin, met on the schematic: 61.9832 deg (at least 55) at ss_fast_passives_cold vicm=0.1; 3 values from 61.983 to 62.188
    row mirror_margin, met on the schematic: 0.413045 V (at least 0.3) at ss_fast_passives_cold vicm=-0.1; 3 values from 0.41304 to 0.41304
    row input_bias_current, met on the schematic: 0.0533315 uA (at most 0.5) at ss_fast_passives_cold vicm=0.1; 3 values from 0.053047 to 0.053331
    row input_bias_current_low_supply_hot, met on the schematic: 0.102903 uA (at most 0.5) at ss_fast_passives_cold temp=100 vdd=3.0 vicm=0.1; 3 values from 0.098286 to 0.1029
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/short_ss_fast_passives_cold/spec

CPU time of each run::

    ac         ss_fast_passives_cold_vicm_-0.1               3.9 s
    ac         ss_fast_passives_cold_vicm_0.0                3.9 s
    ac         ss_fast_passives_cold_vicm_0.1                3.9 s
    degen      ss_fast_passives_cold_vicm_-0.1               3.9 s
    degen      ss_fast_passives_cold_vicm_0.0                3.9 s
    degen      ss_fast_passives_cold_vicm_0.1                3.9 s
    trim       ss_fast_passives_cold_temp_100_vdd_3.0_vicm_-0.1     15.6 s
    trim       ss_fast_passives_cold_temp_100_vdd_3.0_vicm_0.0     14.2 s
    trim       ss_fast_passives_cold_temp_100_vdd_3.0_vicm_0.1     15.1 s
    trim       ss_fast_passives_cold_vicm_-0.1              14.8 s
    trim       ss_fast_passives_cold_vicm_0.0               14.7 s
    trim       ss_fast_passives_cold_vicm_0.1               13.7 s

loops_ss_fast_passives_cold
---------------------------

Command, 52 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ss_fast_passives_cold --samples 0 -j 6 --out /work/main/build/crossings/loops_ss_fast_passives_cold

Output::

    cmfb ss_fast_passives_cold: loop_dc_db=58.282, cm_ugb=2.4936e+07, cm_phase=-121.42, pm_deg=58.579
    startup ss_fast_passives_cold: cm_end=-3.4025, cm_offset_mv=3.4025, settle_us=1.0519
    startup ss_fast_passives_cold temp=100 vdd=3.0: cm_end=-2.5426, cm_offset_mv=2.5426, settle_us=1.1312
    overload ss_fast_passives_cold: rev1_max=0.77491, rev2_max=0.7749, spread_max=0.88498, vbe_reverse_max_v=0.88498, inp_ma_max=4.3157, inn_ma_max=4.3157, vce_max_v=0.88498
    row cmfb_phase_margin, met on the schematic: 58.5786 deg (at least 45) at ss_fast_passives_cold
    row startup, met on the schematic: 1.05195 us (at most 3) at ss_fast_passives_cold
    row startup_low_supply_hot, met on the schematic: 1.13119 us (at most 3) at ss_fast_passives_cold temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.884979 V (at most 1) at ss_fast_passives_cold
    row vbe_reverse, met on the schematic: 0.884979 V (at most 1) at ss_fast_passives_cold
    Not a sign-off. Schematic of bias, cascode_load, cmfb, neutralise, base_cancel and 6 more; runs in build/crossings/loops_ss_fast_passives_cold/spec

CPU time of each run::

    cmfb       ss_fast_passives_cold                         3.2 s
    overload   ss_fast_passives_cold                        46.5 s
    startup    ss_fast_passives_cold                        29.4 s
    startup    ss_fast_passives_cold_temp_100_vdd_3.0       27.4 s

switched_ss_fast_passives_cold
------------------------------

Command, 54 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range gain2 --corner ss_fast_passives_cold --samples 0 -j 6 --out /work/main/build/crossings/switched_ss_fast_passives_cold

Output::

    range ss_fast_passives_cold: gain_min_db=72.71, gain_min_db_below=72.745, gain_min_db_at=72.737, gain_min_db_above=72.71, gain_edge_db=71.907, gain_zero_db=73.782, range_v=0.79651
    range ss_fast_passives_cold temp=100 vdd=3.0: gain_min_db=64.975, gain_min_db_below=67.919, gain_min_db_at=67.62, gain_min_db_above=64.975, gain_edge_db=60.18, gain_zero_db=69.594, range_v=0.3679
    gain2 ss_fast_passives_cold: t_amp=1.5016e-07..1.5016e-07, vin_zero=-5.2216e-14..1.2674e-14, vin_step=0.25, vd_zero=-0.00011856..-0.00010838, vd_end=0.50297..0.50311, t_band=1.6514e-07..1.6525e-07, t_fine=1.6801e-07..1.682e-07, gain_error_pct=0.64428, gain_error_signed_pct_at=0.64428, gain_error_signed_pct_above=0.61681, settle_ns=15.092, settle_ns_at=14.984, settle_ns_above=15.092, settle_fine_ns=18.044, hold_error_pct=0.60957, hold_droop_mv_at=-0.17354, hold_droop_mv_above=-0.169
    gain2 ss_fast_passives_cold temp=100 vdd=3.0: t_amp=1.5016e-07, vin_zero=-1.6877e-13..-1.3002e-13, vin_step=0.25, vd_zero=-7.7904e-05..6.3572e-06, vd_end=0.50079..0.50151, t_band=1.6792e-07..1.6878e-07, t_fine=1.8231e-07..1.9161e-07, gain_error_pct=0.31852, gain_error_signed_pct_at=0.31852, gain_error_signed_pct_above=0.15615, settle_ns=18.624, settle_ns_at=18.624, settle_ns_above=17.767, settle_fine_ns=41.452, hold_error_pct=0.39264, hold_droop_mv_at=-0.73897, hold_droop_mv_above=-2.744
    row output_range_gain, met on the schematic: 72.7102 dB (at least 66) at ss_fast_passives_cold
    row output_range_gain_low_supply_hot, missed on the schematic: 64.9753 dB (at least 66) at ss_fast_passives_cold temp=100 vdd=3.0
    row gain2_error, met on the schematic: 0.644277 % (at most 1) at ss_fast_passives_cold
    row gain2_error_low_supply_hot, met on the schematic: 0.318521 % (at most 1) at ss_fast_passives_cold temp=100 vdd=3.0
    row gain2_settling, met on the schematic: 15.092 ns (at most 40) at ss_fast_passives_cold
    row gain2_settling_low_supply_hot, met on the schematic: 18.6242 ns (at most 40) at ss_fast_passives_cold temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/switched_ss_fast_passives_cold/spec
    
    (signoff sim ended with an error: child process exited abnormally)

CPU time of each run::

    gain2      ss_fast_passives_cold                        47.2 s
    gain2      ss_fast_passives_cold_temp_100_vdd_3.0       41.2 s
    range      ss_fast_passives_cold                        43.2 s
    range      ss_fast_passives_cold_temp_100_vdd_3.0       50.1 s

short_ff_slow_passives_hot
--------------------------

Command, 40 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ff_slow_passives_hot --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ff_slow_passives_hot

Output::

    ac ff_slow_passives_hot vicm=-0.1: dc_gain_db=76.247..76.247, ugb=2.1511e+08, phase_ugb=-112.07, ugb_mhz=215.11, pm_deg=67.93
    ac ff_slow_passives_hot vicm=0.0: dc_gain_db=76.142..76.142, ugb=2.1434e+08, phase_ugb=-112.1, ugb_mhz=214.34, pm_deg=67.902
    ac ff_slow_passives_hot vicm=0.1: dc_gain_db=75.414..75.414, ugb=2.101e+08, phase_ugb=-111.18, ugb_mhz=210.1, pm_deg=68.822
    degen ff_slow_passives_hot vicm=-0.1: bit0_v=0.97821, bit1_v=0.95562, bit2_v=0.93279, bit3_v=0.90951, bit4_v=0.88533, bit5_v=0.85941, half_v=1.0007, master_v=0.86022, min_v=0.85941, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    degen ff_slow_passives_hot vicm=0.0: bit0_v=0.97824, bit1_v=0.95566, bit2_v=0.93283, bit3_v=0.90956, bit4_v=0.8854, bit5_v=0.85953, half_v=1.0007, master_v=0.86022, min_v=0.85953, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    degen ff_slow_passives_hot vicm=0.1: bit0_v=0.97826, bit1_v=0.95567, bit2_v=0.93284, bit3_v=0.90958, bit4_v=0.88543, bit5_v=0.85958, half_v=1.0007, master_v=0.86022, min_v=0.85958, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    trim ff_slow_passives_hot vicm=-0.1: untrimmed_mv=0.011897, code=32, offset_mv=0.011897, input_current_ua=0.25177, input_current_p_ua=0.25177, input_current_n_ua=0.25175, input_offset_current_na=0.010972
    trim ff_slow_passives_hot vicm=0.0: untrimmed_mv=0.01152, code=32, offset_mv=0.01152, input_current_ua=0.25219, input_current_p_ua=0.25219, input_current_n_ua=0.25218, input_offset_current_na=0.010622
    trim ff_slow_passives_hot vicm=0.1: untrimmed_mv=0.011358, code=32, offset_mv=0.011358, input_current_ua=0.25263, input_current_p_ua=0.25263, input_current_n_ua=0.25262, input_offset_current_na=0.010477
    trim ff_slow_passives_hot temp=100 vdd=3.0 vicm=-0.1: untrimmed_mv=0.013077, code=32, offset_mv=0.013077, input_current_ua=0.253, input_current_p_ua=0.253, input_current_n_ua=0.25298, input_offset_current_na=0.012069
    trim ff_slow_passives_hot temp=100 vdd=3.0 vicm=0.0: untrimmed_mv=0.012711, code=32, offset_mv=0.012711, input_current_ua=0.25366, input_current_p_ua=0.25366, input_current_n_ua=0.25364, input_offset_current_na=0.011751
    trim ff_slow_passives_hot temp=100 vdd=3.0 vicm=0.1: untrimmed_mv=0.012558, code=32, offset_mv=0.012558, input_current_ua=0.25472, input_current_p_ua=0.25472, input_current_n_ua=0.2547, input_offset_current_na=0.011685
    row dc_gain, met on the schematic: 75.41405 dB (at least 66) at ff_slow_passives_hot vicm=0.1; 6 values from 75.414 to 76.247
    row unity_gain_bandwidth, met on the schematic: 210.103 MHz (at least 40) at ff_slow_passives_hot vicm=0.1; 3 values from 210.1 to 215.11
    row phase_margin, met on the schematic: 67.9024 deg (at least 55) at ff_slow_passives_hot vicm=0.0; 3 values from 67.902 to 68.822
    row mirror_margin, met on the schematic: 0.544475 V (at least 0.3) at ff_slow_passives_hot vicm=-0.1; 3 values from 0.54448 to 0.54448
    row input_bias_current, met on the schematic: 0.252628 uA (at most 0.5) at ff_slow_passives_hot vicm=0.1; 3 values from 0.25177 to 0.25263
    row input_bias_current_low_supply_hot, met on the schematic: 0.254715 uA (at most 0.5) at ff_slow_passives_hot temp=100 vdd=3.0 vicm=0.1; 3 values from 0.253 to 0.25472
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/short_ff_slow_passives_hot/spec

CPU time of each run::

    ac         ff_slow_passives_hot_vicm_-0.1                6.0 s
    ac         ff_slow_passives_hot_vicm_0.0                 7.0 s
    ac         ff_slow_passives_hot_vicm_0.1                 6.0 s
    degen      ff_slow_passives_hot_vicm_-0.1                7.0 s
    degen      ff_slow_passives_hot_vicm_0.0                 6.0 s
    degen      ff_slow_passives_hot_vicm_0.1                 7.0 s
    trim       ff_slow_passives_hot_temp_100_vdd_3.0_vicm_-0.1     27.9 s
    trim       ff_slow_passives_hot_temp_100_vdd_3.0_vicm_0.0     23.8 s
    trim       ff_slow_passives_hot_temp_100_vdd_3.0_vicm_0.1     24.6 s
    trim       ff_slow_passives_hot_vicm_-0.1               27.9 s
    trim       ff_slow_passives_hot_vicm_0.0                28.9 s
    trim       ff_slow_passives_hot_vicm_0.1                28.3 s

loops_ff_slow_passives_hot
--------------------------

Command, 71 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ff_slow_passives_hot --samples 0 -j 6 --out /work/main/build/crossings/loops_ff_slow_passives_hot

Output::

    cmfb ff_slow_passives_hot: loop_dc_db=68.179, cm_ugb=2.0636e+07, cm_phase=-118.89, pm_deg=61.115
    startup ff_slow_passives_hot: cm_end=2.8728, cm_offset_mv=2.8728, settle_us=1.2974
    startup ff_slow_passives_hot temp=100 vdd=3.0: cm_end=2.6592, cm_offset_mv=2.6592, settle_us=1.3136
    overload ff_slow_passives_hot: rev1_max=0.78656, rev2_max=0.78661, spread_max=0.84325, vbe_reverse_max_v=0.84325, inp_ma_max=4.8658, inn_ma_max=4.8658, vce_max_v=0.84325
    row cmfb_phase_margin, met on the schematic: 61.1147 deg (at least 45) at ff_slow_passives_hot
    row startup, met on the schematic: 1.29743 us (at most 3) at ff_slow_passives_hot
    row startup_low_supply_hot, met on the schematic: 1.31358 us (at most 3) at ff_slow_passives_hot temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.843245 V (at most 1) at ff_slow_passives_hot
    row vbe_reverse, met on the schematic: 0.843245 V (at most 1) at ff_slow_passives_hot
    Not a sign-off. Schematic of bias, cascode_load, cmfb, neutralise, base_cancel and 6 more; runs in build/crossings/loops_ff_slow_passives_hot/spec

CPU time of each run::

    cmfb       ff_slow_passives_hot                          4.8 s
    overload   ff_slow_passives_hot                         66.1 s
    startup    ff_slow_passives_hot                         37.9 s
    startup    ff_slow_passives_hot_temp_100_vdd_3.0        37.0 s

switched_ff_slow_passives_hot
-----------------------------

Command, 71 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml range gain2 --corner ff_slow_passives_hot --samples 0 -j 6 --out /work/main/build/crossings/switched_ff_slow_passives_hot

Output::

    range ff_slow_passives_hot: gain_min_db=71.883, gain_min_db_below=75.688, gain_min_db_at=74.341, gain_min_db_above=71.883, gain_edge_db=67.742, gain_zero_db=76.146, range_v=0.52707
    range ff_slow_passives_hot temp=100 vdd=3.0: gain_min_db=69.637, gain_min_db_below=72.65, gain_min_db_at=71.812, gain_min_db_above=69.637, gain_edge_db=65.517, gain_zero_db=74.249, range_v=0.49129
    gain2 ff_slow_passives_hot: t_amp=1.5016e-07, vin_zero=-2.629e-14..1.8698e-14, vin_step=0.25, vd_zero=-9.4203e-05..-6.8309e-05, vd_end=0.49433..0.49598, t_band=1.7697e-07..1.7699e-07, t_fine=1.8323e-07..1.8471e-07, gain_error_pct=1.1153, gain_error_signed_pct_at=-0.7913, gain_error_signed_pct_above=-1.1153, settle_ns=26.834, settle_ns_at=26.812, settle_ns_above=26.834, settle_fine_ns=34.557, hold_error_pct=1.3597, hold_droop_mv_at=-0.34055, hold_droop_mv_above=-1.2219
    gain2 ff_slow_passives_hot temp=100 vdd=3.0: t_amp=1.5016e-07, vin_zero=-1.091e-13..-1.852e-14, vin_step=0.25, vd_zero=-0.00010749..-9.7102e-05, vd_end=0.49471..0.49614, t_band=1.7549e-07..1.7572e-07, t_fine=1.8055e-07..1.8258e-07, gain_error_pct=1.0367, gain_error_signed_pct_at=-0.75214, gain_error_signed_pct_above=-1.0367, settle_ns=25.562, settle_ns_at=25.562, settle_ns_above=25.335, settle_fine_ns=32.427, hold_error_pct=1.3432, hold_droop_mv_at=-0.45304, hold_droop_mv_above=-1.5326
    row output_range_gain, met on the schematic: 71.883 dB (at least 66) at ff_slow_passives_hot
    row output_range_gain_low_supply_hot, met on the schematic: 69.6368 dB (at least 66) at ff_slow_passives_hot temp=100 vdd=3.0
    row gain2_error, missed on the schematic: 1.11528 % (at most 1) at ff_slow_passives_hot
    row gain2_error_low_supply_hot, missed on the schematic: 1.0367 % (at most 1) at ff_slow_passives_hot temp=100 vdd=3.0
    row gain2_settling, met on the schematic: 26.8345 ns (at most 40) at ff_slow_passives_hot
    row gain2_settling_low_supply_hot, met on the schematic: 25.5619 ns (at most 40) at ff_slow_passives_hot temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/switched_ff_slow_passives_hot/spec
    
    (signoff sim ended with an error: child process exited abnormally)

CPU time of each run::

    gain2      ff_slow_passives_hot                         55.3 s
    gain2      ff_slow_passives_hot_temp_100_vdd_3.0        53.8 s
    range      ff_slow_passives_hot                         54.2 s
    range      ff_slow_passives_hot_temp_100_vdd_3.0        65.3 s

rejection_slow_cold
-------------------

Command, 34 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml rejection --corner slow_cold --samples 8 --seed 5001 -j 6 --out /work/main/build/crossings/rejection_slow_cold

Output::

    rejection slow_cold mismatch: psrr_db=108.73..146.85(sigma 14.3), cmrr_db=105.39..111.5(sigma 2.19), psrr_1mhz_db=95.288..100.46(sigma 1.7), cmrr_1mhz_db=87.537..100.44(sigma 4.69), vdd_to_cm_db=-65.339..-63.538(sigma 0.599)
    rejection slow_cold temp=100 vdd=3.0 mismatch: psrr_db=105.9..126.87(sigma 6.79), cmrr_db=107.29..123.8(sigma 5.57), psrr_1mhz_db=87.752..94.975(sigma 2.37), cmrr_1mhz_db=86.315..98.75(sigma 4.72), vdd_to_cm_db=-65.162..-63.323(sigma 0.623)
    row psrr, met on the schematic: 108.728 dB (at least 60) at slow_cold sample 50010001; 8 values from 108.73 to 146.85
    row psrr_low_supply_hot, met on the schematic: 105.897 dB (at least 60) at slow_cold temp=100 vdd=3.0 sample 50010008; 8 values from 105.9 to 126.87
    row cmrr, met on the schematic: 105.389 dB (at least 60) at slow_cold sample 50010002; 8 values from 105.39 to 111.5
    row cmrr_low_supply_hot, met on the schematic: 107.288 dB (at least 60) at slow_cold temp=100 vdd=3.0 sample 50010004; 8 values from 107.29 to 123.8
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/rejection_slow_cold/spec

CPU time of each run::

    rejection  slow_cold_sample_50010001                     9.4 s
    rejection  slow_cold_sample_50010002                    11.6 s
    rejection  slow_cold_sample_50010003                     7.8 s
    rejection  slow_cold_sample_50010004                     8.3 s
    rejection  slow_cold_sample_50010005                    11.2 s
    rejection  slow_cold_sample_50010006                     9.8 s
    rejection  slow_cold_sample_50010007                     9.7 s
    rejection  slow_cold_sample_50010008                     8.2 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010001     11.4 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010002      8.0 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010003      8.4 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010004      6.3 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010005      7.6 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010006      8.2 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010007      7.9 s
    rejection  slow_cold_temp_100_vdd_3.0_sample_50010008      7.0 s

rejection_ff_hot_low
--------------------

Command, 34 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml rejection --corner ff_hot_low --samples 8 --seed 5002 -j 6 --out /work/main/build/crossings/rejection_ff_hot_low

Output::

    rejection ff_hot_low mismatch: psrr_db=96.616..116.89(sigma 6.4), cmrr_db=106.67..119.79(sigma 4.5), psrr_1mhz_db=93.466..101.09(sigma 2.23), cmrr_1mhz_db=87.88..92.898(sigma 1.55), vdd_to_cm_db=-60.107..-58.797(sigma 0.447)
    rejection ff_hot_low temp=100 vdd=3.0 mismatch: psrr_db=96.616..116.89(sigma 6.4), cmrr_db=106.67..119.79(sigma 4.5), psrr_1mhz_db=93.466..101.09(sigma 2.23), cmrr_1mhz_db=87.88..92.898(sigma 1.55), vdd_to_cm_db=-60.107..-58.797(sigma 0.447)
    row psrr, met on the schematic: 96.6161 dB (at least 60) at ff_hot_low sample 50020005; 8 values from 96.616 to 116.89
    row psrr_low_supply_hot, met on the schematic: 96.6161 dB (at least 60) at ff_hot_low temp=100 vdd=3.0 sample 50020005; 8 values from 96.616 to 116.89
    row cmrr, met on the schematic: 106.669 dB (at least 60) at ff_hot_low sample 50020005; 8 values from 106.67 to 119.79
    row cmrr_low_supply_hot, met on the schematic: 106.669 dB (at least 60) at ff_hot_low temp=100 vdd=3.0 sample 50020005; 8 values from 106.67 to 119.79
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/rejection_ff_hot_low/spec

CPU time of each run::

    rejection  ff_hot_low_sample_50020001                    6.8 s
    rejection  ff_hot_low_sample_50020002                    7.8 s
    rejection  ff_hot_low_sample_50020003                    8.8 s
    rejection  ff_hot_low_sample_50020004                    8.8 s
    rejection  ff_hot_low_sample_50020005                    7.8 s
    rejection  ff_hot_low_sample_50020006                    8.8 s
    rejection  ff_hot_low_sample_50020007                    9.9 s
    rejection  ff_hot_low_sample_50020008                   11.4 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020001      7.3 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020002      8.7 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020003      9.5 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020004      9.0 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020005      7.9 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020006      8.5 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020007      8.4 s
    rejection  ff_hot_low_temp_100_vdd_3.0_sample_50020008     10.7 s

rejection_ss_hot_low
--------------------

Command, 29 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml rejection --corner ss_hot_low --samples 8 --seed 5003 -j 6 --out /work/main/build/crossings/rejection_ss_hot_low

Output::

    rejection ss_hot_low mismatch: psrr_db=98.935..118.23(sigma 7.2), cmrr_db=101.4..127.31(sigma 10.6), psrr_1mhz_db=87.818..94.36(sigma 2.45), cmrr_1mhz_db=85.767..93.507(sigma 2.59), vdd_to_cm_db=-65.767..-61.751(sigma 1.39)
    rejection ss_hot_low temp=100 vdd=3.0 mismatch: psrr_db=98.935..118.23(sigma 7.2), cmrr_db=101.4..127.31(sigma 10.6), psrr_1mhz_db=87.818..94.36(sigma 2.45), cmrr_1mhz_db=85.767..93.507(sigma 2.59), vdd_to_cm_db=-65.767..-61.751(sigma 1.39)
    row psrr, met on the schematic: 98.9351 dB (at least 60) at ss_hot_low sample 50030001; 8 values from 98.935 to 118.23
    row psrr_low_supply_hot, met on the schematic: 98.9351 dB (at least 60) at ss_hot_low temp=100 vdd=3.0 sample 50030001; 8 values from 98.935 to 118.23
    row cmrr, met on the schematic: 101.399 dB (at least 60) at ss_hot_low sample 50030006; 8 values from 101.4 to 127.31
    row cmrr_low_supply_hot, met on the schematic: 101.399 dB (at least 60) at ss_hot_low temp=100 vdd=3.0 sample 50030006; 8 values from 101.4 to 127.31
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/rejection_ss_hot_low/spec

CPU time of each run::

    rejection  ss_hot_low_sample_50030001                    7.7 s
    rejection  ss_hot_low_sample_50030002                    6.6 s
    rejection  ss_hot_low_sample_50030003                    8.7 s
    rejection  ss_hot_low_sample_50030004                   10.6 s
    rejection  ss_hot_low_sample_50030005                    8.7 s
    rejection  ss_hot_low_sample_50030006                    8.6 s
    rejection  ss_hot_low_sample_50030007                    8.4 s
    rejection  ss_hot_low_sample_50030008                    9.1 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030001      8.5 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030002      6.1 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030003     10.1 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030004      9.3 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030005      7.0 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030006      8.0 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030007      6.6 s
    rejection  ss_hot_low_temp_100_vdd_3.0_sample_50030008      6.4 s

rejection_ss_fast_passives_cold
-------------------------------

Command, 26 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml rejection --corner ss_fast_passives_cold --samples 8 --seed 5004 -j 6 --out /work/main/build/crossings/rejection_ss_fast_passives_cold

Output::

    rejection ss_fast_passives_cold mismatch: psrr_db=98.889..126.75(sigma 8.27), cmrr_db=106.38..111.05(sigma 1.59), psrr_1mhz_db=96.582..101.63(sigma 1.49), cmrr_1mhz_db=88.839..95.691(sigma 2.53), vdd_to_cm_db=-59.43..-56.708(sigma 1.02)
    rejection ss_fast_passives_cold temp=100 vdd=3.0 mismatch: psrr_db=96.622..121.1(sigma 8.25), cmrr_db=103.42..126.31(sigma 7.82), psrr_1mhz_db=90.884..98.968(sigma 2.52), cmrr_1mhz_db=87.443..95.066(sigma 2.62), vdd_to_cm_db=-57.515..-54.989(sigma 0.934)
    row psrr, met on the schematic: 98.8889 dB (at least 60) at ss_fast_passives_cold sample 50040008; 8 values from 98.889 to 126.75
    row psrr_low_supply_hot, met on the schematic: 96.6216 dB (at least 60) at ss_fast_passives_cold temp=100 vdd=3.0 sample 50040008; 8 values from 96.622 to 121.1
    row cmrr, met on the schematic: 106.384 dB (at least 60) at ss_fast_passives_cold sample 50040006; 8 values from 106.38 to 111.05
    row cmrr_low_supply_hot, met on the schematic: 103.421 dB (at least 60) at ss_fast_passives_cold temp=100 vdd=3.0 sample 50040004; 8 values from 103.42 to 126.31
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/rejection_ss_fast_passives_cold/spec

CPU time of each run::

    rejection  ss_fast_passives_cold_sample_50040001         8.1 s
    rejection  ss_fast_passives_cold_sample_50040002         6.1 s
    rejection  ss_fast_passives_cold_sample_50040003         8.1 s
    rejection  ss_fast_passives_cold_sample_50040004         7.1 s
    rejection  ss_fast_passives_cold_sample_50040005         8.1 s
    rejection  ss_fast_passives_cold_sample_50040006         7.1 s
    rejection  ss_fast_passives_cold_sample_50040007         6.4 s
    rejection  ss_fast_passives_cold_sample_50040008         6.9 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040001      8.3 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040002      5.9 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040003      6.8 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040004      6.6 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040005      5.5 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040006      5.6 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040007      5.5 s
    rejection  ss_fast_passives_cold_temp_100_vdd_3.0_sample_50040008      5.9 s

rejection_ff_slow_passives_hot
------------------------------

Command, 29 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml rejection --corner ff_slow_passives_hot --samples 8 --seed 5005 -j 6 --out /work/main/build/crossings/rejection_ff_slow_passives_hot

Output::

    rejection ff_slow_passives_hot mismatch: psrr_db=103.5..117.86(sigma 5.91), cmrr_db=107.81..120.68(sigma 3.84), psrr_1mhz_db=97.166..101.02(sigma 1.54), cmrr_1mhz_db=90.145..98.711(sigma 3.03), vdd_to_cm_db=-71.19..-66.817(sigma 1.6)
    rejection ff_slow_passives_hot temp=100 vdd=3.0 mismatch: psrr_db=99.924..132.89(sigma 11), cmrr_db=108.11..122.02(sigma 3.97), psrr_1mhz_db=93.992..97.305(sigma 1.3), cmrr_1mhz_db=90.665..99.044(sigma 2.87), vdd_to_cm_db=-70.072..-64.853(sigma 1.97)
    row psrr, met on the schematic: 103.502 dB (at least 60) at ff_slow_passives_hot sample 50050006; 8 values from 103.5 to 117.86
    row psrr_low_supply_hot, met on the schematic: 99.9245 dB (at least 60) at ff_slow_passives_hot temp=100 vdd=3.0 sample 50050007; 8 values from 99.924 to 132.89
    row cmrr, met on the schematic: 107.805 dB (at least 60) at ff_slow_passives_hot sample 50050001; 8 values from 107.81 to 120.68
    row cmrr_low_supply_hot, met on the schematic: 108.106 dB (at least 60) at ff_slow_passives_hot temp=100 vdd=3.0 sample 50050001; 8 values from 108.11 to 122.02
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/rejection_ff_slow_passives_hot/spec

CPU time of each run::

    rejection  ff_slow_passives_hot_sample_50050001          7.8 s
    rejection  ff_slow_passives_hot_sample_50050002          8.8 s
    rejection  ff_slow_passives_hot_sample_50050003          6.8 s
    rejection  ff_slow_passives_hot_sample_50050004          6.8 s
    rejection  ff_slow_passives_hot_sample_50050005          6.8 s
    rejection  ff_slow_passives_hot_sample_50050006          7.8 s
    rejection  ff_slow_passives_hot_sample_50050007         10.2 s
    rejection  ff_slow_passives_hot_sample_50050008          8.1 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050001      7.0 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050002      8.4 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050003      8.0 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050004      6.5 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050005      7.4 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050006      6.2 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050007      7.1 s
    rejection  ff_slow_passives_hot_temp_100_vdd_3.0_sample_50050008      7.9 s

mismatch_tt
-----------

Command, 1015 s wall::

    signoff sim signoff/laktrim.toml trim drift degen transfer --corner tt --samples 24 --seed 3001 -j 6 --out /work/main/build/crossings/mismatch_tt

Output::

    trim tt mismatch: untrimmed_mv=-1.1322..1.7958(sigma 0.843), code=27..38(sigma 3.55), offset_mv=0.0086078..0.12722(sigma 0.0372), input_current_ua=0.093997..0.13525(sigma 0.0103), input_current_p_ua=0.090307..0.13525(sigma 0.0104), input_current_n_ua=0.092349..0.12701(sigma 0.00997), input_offset_current_na=-4.6772..8.2409(sigma 2.94)
    drift tt mismatch: code=27..38(sigma 3.55), offset_27_uv=-127.22..123.2(sigma 82), offset_0_uv=-118.16..124.35(sigma 76.1), offset_100_uv=-152.06..165.25(sigma 101), cold_uv_per_c=0.0098148..0.83008(sigma 0.208), hot_uv_per_c=0.018137..0.97384(sigma 0.236)
    degen tt temp=0 mismatch: bit0_v=0.67806..0.72186(sigma 0.0102), bit1_v=0.65571..0.70381(sigma 0.00961), bit2_v=0.64471..0.68878(sigma 0.00989), bit3_v=0.62292..0.67209(sigma 0.0109), bit4_v=0.60765..0.65799(sigma 0.0103), bit5_v=0.59121..0.63653(sigma 0.0103), half_v=0.69136..0.73509(sigma 0.00995), master_v=0.59394..0.63696(sigma 0.00975), min_v=0.59121..0.63653(sigma 0.0103), master_margin_v=1.1208..1.1916(sigma 0.0148), rail_margin_v=0.43607..0.50033(sigma 0.0134), widlar_in_margin_v=2.0612..2.073(sigma 0.00285), widlar_out_margin_v=1.242..1.2654(sigma 0.00642), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.43607..0.50033(sigma 0.0134)
    degen tt temp=100 mismatch: bit0_v=0.93095..0.98825(sigma 0.0134), bit1_v=0.89999..0.96326(sigma 0.0125), bit2_v=0.88479..0.94253(sigma 0.0129), bit3_v=0.85486..0.91962(sigma 0.0142), bit4_v=0.83409..0.90045(sigma 0.0134), bit5_v=0.81205..0.87176(sigma 0.0135), half_v=0.94939..1.0066(sigma 0.0129), master_v=0.81569..0.87233(sigma 0.0127), min_v=0.81205..0.87176(sigma 0.0135), master_margin_v=1.1208..1.1916(sigma 0.0148), rail_margin_v=0.43607..0.50033(sigma 0.0134), widlar_in_margin_v=2.0612..2.073(sigma 0.00285), widlar_out_margin_v=1.242..1.2654(sigma 0.00642), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.43607..0.50033(sigma 0.0134)
    degen tt mismatch: bit0_v=0.74567..0.79315(sigma 0.0111), bit1_v=0.72102..0.77325(sigma 0.0104), bit2_v=0.7089..0.7567(sigma 0.0107), bit3_v=0.68495..0.73835(sigma 0.0118), bit4_v=0.66822..0.72291(sigma 0.0111), bit5_v=0.6503..0.69953(sigma 0.0112), half_v=0.76034..0.80775(sigma 0.0108), master_v=0.65326..0.7(sigma 0.0106), min_v=0.6503..0.69953(sigma 0.0112), master_margin_v=1.1208..1.1916(sigma 0.0148), rail_margin_v=0.43607..0.50033(sigma 0.0134), widlar_in_margin_v=2.0612..2.073(sigma 0.00285), widlar_out_margin_v=1.242..1.2654(sigma 0.00642), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.43607..0.50033(sigma 0.0134)
    degen tt: bit0_v=0.7628, bit1_v=0.74485, bit2_v=0.72669, bit3_v=0.70815, bit4_v=0.68884, bit5_v=0.66805, half_v=0.78065, master_v=0.66865, min_v=0.66805, master_margin_v=1.1629, rail_margin_v=0.48034, widlar_in_margin_v=2.0695, widlar_out_margin_v=1.2549, reference_margin_v=1.7205, mirror_margin_v=0.48034
    transfer tt mismatch: settled=-9.7883..10.333(sigma 4.99), span_low_mv=8.1664..8.8022(sigma 0.148), span_high_mv=8.339..8.9762(sigma 0.137), span_mv=8.1664..8.8022(sigma 0.148), step_mean_mv=0.26199..0.2822(sigma 0.00446), step_max_mv=0.29617..0.31514(sigma 0.00443), step_min_mv=-0.30261..-0.092792(sigma 0.0479), end_low_mv=7.3727..10.333(sigma 0.862), end_high_mv=6.8105..9.7883(sigma 0.844), span_low_mv_0=7.4272..8.012(sigma 0.137), span_high_mv_0=7.5865..8.174(sigma 0.126), span_low_mv_100=10.192..10.963(sigma 0.179), span_high_mv_100=10.403..11.176(sigma 0.165)
    transfer tt: settled=-8.5641..8.413, span_low_mv=8.3969, span_high_mv=8.5802, span_mv=8.3969, step_mean_mv=0.26948, step_max_mv=0.30297, step_min_mv=-0.18479, end_low_mv=8.413, end_high_mv=8.5641, span_low_mv_0=7.6405, span_high_mv_0=7.8106, span_low_mv_100=10.467, span_high_mv_100=10.691
    trim tt: untrimmed_mv=0.015361, code=32, offset_mv=0.015361, input_current_ua=0.10777, input_current_p_ua=0.10777, input_current_n_ua=0.10776, input_offset_current_na=0.015739
    trim tt temp=100 vdd=3.0: untrimmed_mv=0.016995, code=32, offset_mv=0.016995, input_current_ua=0.16048, input_current_p_ua=0.16048, input_current_n_ua=0.16046, input_offset_current_na=0.017449
    row offset_calibrated, met on the schematic: 0.127224 mV (at most 0.5) at tt sample 30010008; 24 values from 0.0086078 to 0.12722
    row drift_to_cold, met on the schematic: 0.830081 uV/C (at most 4) at tt sample 30010007; 24 values from 0.0098148 to 0.83008
    row drift_to_hot, met on the schematic: 0.973836 uV/C (at most 4) at tt sample 30010007; 24 values from 0.018137 to 0.97384
    row offset_sigma_untrimmed, met on the schematic: 0.8430637 mV (at most 2) at tt, sigma of 24 samples
    row degeneration, met on the schematic: 0.591212 V (at least 0.5) at tt temp=0 sample 30010016; 48 values from 0.59121 to 0.87176
    row degeneration_crossing, met on the schematic: 0.650297 V (at least 0.55) at tt sample 30010016; 24 values from 0.6503 to 0.69953
    row mirror_margin, met on the schematic: 0.480336 V (at least 0.3) at tt
    row trim_span, met on the schematic: 8.16642 mV (at least 8) at tt sample 30010016; 24 values from 8.1664 to 8.8022
    row trim_step_mean, met on the schematic: 0.269478 mV (at least 0.25, at most 0.28) at tt
    row trim_step_max, met on the schematic: 0.302967 mV (at most 0.32) at tt
    row input_bias_current, met on the schematic: 0.107771 uA (at most 0.5) at tt
    row input_bias_current_low_supply_hot, met on the schematic: 0.16048 uA (at most 0.5) at tt temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/mismatch_tt/spec

CPU time of each run::

    degen      tt                                            7.0 s
    degen      tt_sample_30010001                            5.1 s
    degen      tt_sample_30010002                            5.0 s
    degen      tt_sample_30010003                            4.8 s
    degen      tt_sample_30010004                            3.9 s
    degen      tt_sample_30010005                            6.1 s
    degen      tt_sample_30010006                            5.1 s
    degen      tt_sample_30010007                            6.9 s
    degen      tt_sample_30010008                            6.8 s
    degen      tt_sample_30010009                            5.7 s
    degen      tt_sample_30010010                            4.6 s
    degen      tt_sample_30010011                            6.4 s
    degen      tt_sample_30010012                            6.8 s
    degen      tt_sample_30010013                            4.7 s
    degen      tt_sample_30010014                           12.0 s
    degen      tt_sample_30010015                            6.4 s
    degen      tt_sample_30010016                            5.4 s
    degen      tt_sample_30010017                            5.6 s
    degen      tt_sample_30010018                            4.1 s
    degen      tt_sample_30010019                            5.6 s
    degen      tt_sample_30010020                            7.3 s
    degen      tt_sample_30010021                            5.4 s
    degen      tt_sample_30010022                            5.2 s
    degen      tt_sample_30010023                            5.2 s
    degen      tt_sample_30010024                            4.1 s
    degen      tt_temp_0_sample_30010001                     5.7 s
    degen      tt_temp_0_sample_30010002                     5.2 s
    degen      tt_temp_0_sample_30010003                     6.1 s
    degen      tt_temp_0_sample_30010004                     6.5 s
    degen      tt_temp_0_sample_30010005                     7.5 s
    degen      tt_temp_0_sample_30010006                     4.8 s
    degen      tt_temp_0_sample_30010007                     6.8 s
    degen      tt_temp_0_sample_30010008                     4.8 s
    degen      tt_temp_0_sample_30010009                     4.7 s
    degen      tt_temp_0_sample_30010010                     6.1 s
    degen      tt_temp_0_sample_30010011                     7.2 s
    degen      tt_temp_0_sample_30010012                     5.9 s
    degen      tt_temp_0_sample_30010013                     5.8 s
    degen      tt_temp_0_sample_30010014                     7.2 s
    degen      tt_temp_0_sample_30010015                     6.2 s
    degen      tt_temp_0_sample_30010016                     5.5 s
    degen      tt_temp_0_sample_30010017                     6.0 s
    degen      tt_temp_0_sample_30010018                     5.0 s
    degen      tt_temp_0_sample_30010019                     6.6 s
    degen      tt_temp_0_sample_30010020                     7.5 s
    degen      tt_temp_0_sample_30010021                     6.1 s
    degen      tt_temp_0_sample_30010022                     6.8 s
    degen      tt_temp_0_sample_30010023                     6.7 s
    degen      tt_temp_0_sample_30010024                     4.8 s
    degen      tt_temp_100_sample_30010001                   6.1 s
    degen      tt_temp_100_sample_30010002                   6.9 s
    degen      tt_temp_100_sample_30010003                   5.6 s
    degen      tt_temp_100_sample_30010004                   6.6 s
    degen      tt_temp_100_sample_30010005                   8.1 s
    degen      tt_temp_100_sample_30010006                   7.8 s
    degen      tt_temp_100_sample_30010007                   7.0 s
    degen      tt_temp_100_sample_30010008                   7.3 s
    degen      tt_temp_100_sample_30010009                   6.1 s
    degen      tt_temp_100_sample_30010010                   5.5 s
    degen      tt_temp_100_sample_30010011                   6.3 s
    degen      tt_temp_100_sample_30010012                   6.6 s
    degen      tt_temp_100_sample_30010013                   7.0 s
    degen      tt_temp_100_sample_30010014                   6.0 s
    degen      tt_temp_100_sample_30010015                   5.8 s
    degen      tt_temp_100_sample_30010016                   5.4 s
    degen      tt_temp_100_sample_30010017                   6.3 s
    degen      tt_temp_100_sample_30010018                   5.6 s
    degen      tt_temp_100_sample_30010019                   7.4 s
    degen      tt_temp_100_sample_30010020                   5.4 s
    degen      tt_temp_100_sample_30010021                   4.6 s
    degen      tt_temp_100_sample_30010022                   5.7 s
    degen      tt_temp_100_sample_30010023                   4.0 s
    degen      tt_temp_100_sample_30010024                   5.6 s
    drift      tt_sample_30010001                           31.1 s
    drift      tt_sample_30010002                           26.4 s
    drift      tt_sample_30010003                           33.1 s
    drift      tt_sample_30010004                           31.5 s
    drift      tt_sample_30010005                           28.0 s
    drift      tt_sample_30010006                           30.0 s
    drift      tt_sample_30010007                           25.5 s
    drift      tt_sample_30010008                           29.9 s
    drift      tt_sample_30010009                           29.3 s
    drift      tt_sample_30010010                           28.2 s
    drift      tt_sample_30010011                           29.4 s
    drift      tt_sample_30010012                           31.2 s
    drift      tt_sample_30010013                           34.3 s
    drift      tt_sample_30010014                           27.5 s
    drift      tt_sample_30010015                           26.8 s
    drift      tt_sample_30010016                           29.0 s
    drift      tt_sample_30010017                           27.4 s
    drift      tt_sample_30010018                           25.8 s
    drift      tt_sample_30010019                           27.9 s
    drift      tt_sample_30010020                           24.6 s
    drift      tt_sample_30010021                           21.3 s
    drift      tt_sample_30010022                           24.6 s
    drift      tt_sample_30010023                           22.2 s
    drift      tt_sample_30010024                           27.7 s
    transfer   tt                                          135.4 s
    transfer   tt_sample_30010001                          161.7 s
    transfer   tt_sample_30010002                          154.2 s
    transfer   tt_sample_30010003                          155.4 s
    transfer   tt_sample_30010004                          172.8 s
    transfer   tt_sample_30010005                          175.0 s
    transfer   tt_sample_30010006                          158.9 s
    transfer   tt_sample_30010007                          142.5 s
    transfer   tt_sample_30010008                          156.2 s
    transfer   tt_sample_30010009                          195.2 s
    transfer   tt_sample_30010010                          135.2 s
    transfer   tt_sample_30010011                          150.6 s
    transfer   tt_sample_30010012                          218.0 s
    transfer   tt_sample_30010013                          127.7 s
    transfer   tt_sample_30010014                          125.8 s
    transfer   tt_sample_30010015                          143.4 s
    transfer   tt_sample_30010016                          125.0 s
    transfer   tt_sample_30010017                          145.6 s
    transfer   tt_sample_30010018                          128.7 s
    transfer   tt_sample_30010019                          125.5 s
    transfer   tt_sample_30010020                          125.4 s
    transfer   tt_sample_30010021                          117.4 s
    transfer   tt_sample_30010022                          123.1 s
    transfer   tt_sample_30010023                          128.6 s
    transfer   tt_sample_30010024                          113.6 s
    trim       tt                                           23.8 s
    trim       tt_sample_30010001                           27.1 s
    trim       tt_sample_30010002                           18.1 s
    trim       tt_sample_30010003                           26.2 s
    trim       tt_sample_30010004                           23.2 s
    trim       tt_sample_30010005                           21.2 s
    trim       tt_sample_30010006                           23.1 s
    trim       tt_sample_30010007                           21.5 s
    trim       tt_sample_30010008                           27.5 s
    trim       tt_sample_30010009                           27.0 s
    trim       tt_sample_30010010                           25.7 s
    trim       tt_sample_30010011                           25.4 s
    trim       tt_sample_30010012                           28.4 s
    trim       tt_sample_30010013                           30.4 s
    trim       tt_sample_30010014                           30.1 s
    trim       tt_sample_30010015                           19.7 s
    trim       tt_sample_30010016                           23.4 s
    trim       tt_sample_30010017                           21.4 s
    trim       tt_sample_30010018                           23.9 s
    trim       tt_sample_30010019                           19.7 s
    trim       tt_sample_30010020                           23.2 s
    trim       tt_sample_30010021                           18.1 s
    trim       tt_sample_30010022                           21.3 s
    trim       tt_sample_30010023                           23.9 s
    trim       tt_sample_30010024                           27.2 s
    trim       tt_temp_100_vdd_3.0                          16.5 s

mismatch_slow_cold
------------------

Command, 832 s wall::

    signoff sim signoff/laktrim.toml trim drift degen transfer --corner slow_cold --samples 24 --seed 3002 -j 6 --out /work/main/build/crossings/mismatch_slow_cold

Output::

    trim slow_cold mismatch: untrimmed_mv=-1.0627..1.3104(sigma 0.522), code=26..37(sigma 2.57), offset_mv=0.0054785..0.13851(sigma 0.0449), input_current_ua=0.1128..0.17138(sigma 0.0154), input_current_p_ua=0.11207..0.17138(sigma 0.0151), input_current_n_ua=0.1128..0.16738(sigma 0.0153), input_offset_current_na=-6.3317..5.6208(sigma 2.88)
    drift slow_cold mismatch: code=26..37(sigma 2.55), offset_27_uv=-155.36..146.85(sigma 89.7), offset_0_uv=-135.43..138.18(sigma 81.8), offset_100_uv=-215.15..169.62(sigma 114), cold_uv_per_c=0.063059..0.73811(sigma 0.172), hot_uv_per_c=0.075304..0.819(sigma 0.199)
    degen slow_cold temp=0 mismatch: bit0_v=0.70367..0.7289(sigma 0.00812), bit1_v=0.68944..0.71454(sigma 0.00691), bit2_v=0.66931..0.69679(sigma 0.00816), bit3_v=0.65006..0.68158(sigma 0.00748), bit4_v=0.63551..0.65817(sigma 0.00687), bit5_v=0.61508..0.64345(sigma 0.00853), half_v=0.71832..0.74667(sigma 0.0082), master_v=0.61457..0.63762(sigma 0.00753), min_v=0.61508..0.64345(sigma 0.00853), master_margin_v=1.1119..1.1476(sigma 0.0108), rail_margin_v=0.36611..0.40949(sigma 0.0107), widlar_in_margin_v=2.0517..2.0606(sigma 0.00254), widlar_out_margin_v=1.1868..1.2145(sigma 0.00651), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36611..0.40949(sigma 0.0107)
    degen slow_cold temp=100 mismatch: bit0_v=0.96377..0.99529(sigma 0.0105), bit1_v=0.94152..0.97647(sigma 0.00913), bit2_v=0.91634..0.95199(sigma 0.0106), bit3_v=0.89004..0.93117(sigma 0.00977), bit4_v=0.87033..0.89787(sigma 0.00892), bit5_v=0.84356..0.88014(sigma 0.011), half_v=0.98436..1.021(sigma 0.0107), master_v=0.84155..0.8731(sigma 0.00966), min_v=0.84356..0.88014(sigma 0.011), master_margin_v=1.1119..1.1476(sigma 0.0108), rail_margin_v=0.36611..0.40949(sigma 0.0107), widlar_in_margin_v=2.0517..2.0606(sigma 0.00254), widlar_out_margin_v=1.1868..1.2145(sigma 0.00651), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36611..0.40949(sigma 0.0107)
    degen slow_cold mismatch: bit0_v=0.70367..0.7289(sigma 0.00812), bit1_v=0.68944..0.71454(sigma 0.00691), bit2_v=0.66931..0.69679(sigma 0.00816), bit3_v=0.65006..0.68158(sigma 0.00748), bit4_v=0.63551..0.65817(sigma 0.00687), bit5_v=0.61508..0.64345(sigma 0.00853), half_v=0.71832..0.74667(sigma 0.0082), master_v=0.61457..0.63762(sigma 0.00753), min_v=0.61508..0.64345(sigma 0.00853), master_margin_v=1.1119..1.1476(sigma 0.0108), rail_margin_v=0.36611..0.40949(sigma 0.0107), widlar_in_margin_v=2.0517..2.0606(sigma 0.00254), widlar_out_margin_v=1.1868..1.2145(sigma 0.00651), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36611..0.40949(sigma 0.0107)
    degen slow_cold: bit0_v=0.70989, bit1_v=0.69357, bit2_v=0.67702, bit3_v=0.66003, bit4_v=0.64218, bit5_v=0.62266, half_v=0.7261, master_v=0.62318, min_v=0.62266, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    transfer slow_cold mismatch: settled=-9.8318..9.8628(sigma 5.02), span_low_mv=8.3643..8.7621(sigma 0.119), span_high_mv=8.5987..8.902(sigma 0.0942), span_mv=8.3643..8.7621(sigma 0.119), step_mean_mv=0.26954..0.28038(sigma 0.00333), step_max_mv=0.30328..0.314(sigma 0.00357), step_min_mv=-0.27359..-0.099545(sigma 0.0444), end_low_mv=7.2981..9.8628(sigma 0.54), end_high_mv=7.1984..9.8318(sigma 0.617), span_low_mv_0=7.6158..7.9802(sigma 0.11), span_high_mv_0=7.8308..8.1117(sigma 0.0872), span_low_mv_100=10.41..10.898(sigma 0.142), span_high_mv_100=10.705..11.068(sigma 0.113)
    transfer slow_cold: settled=-8.647..8.4954, span_low_mv=8.4809, span_high_mv=8.6615, span_mv=8.4809, step_mean_mv=0.2721, step_max_mv=0.30585, step_min_mv=-0.18241, end_low_mv=8.4954, end_high_mv=8.647, span_low_mv_0=7.7224, span_high_mv_0=7.8909, span_low_mv_100=10.553, span_high_mv_100=10.772
    trim slow_cold: untrimmed_mv=0.013927, code=32, offset_mv=0.013927, input_current_ua=0.1396, input_current_p_ua=0.1396, input_current_n_ua=0.13959, input_offset_current_na=0.012994
    trim slow_cold temp=100 vdd=3.0: untrimmed_mv=0.013298, code=32, offset_mv=0.013298, input_current_ua=0.25452, input_current_p_ua=0.25452, input_current_n_ua=0.25451, input_offset_current_na=0.012436
    row offset_calibrated, met on the schematic: 0.138511 mV (at most 0.5) at slow_cold sample 30020021; 24 values from 0.0054785 to 0.13851
    row drift_to_cold, met on the schematic: 0.738111 uV/C (at most 4) at slow_cold sample 30020003; 24 values from 0.063059 to 0.73811
    row drift_to_hot, met on the schematic: 0.819 uV/C (at most 4) at slow_cold sample 30020003; 24 values from 0.075304 to 0.819
    row offset_sigma_untrimmed, met on the schematic: 0.5216253 mV (at most 2) at slow_cold, sigma of 24 samples
    row degeneration, met on the schematic: 0.615081 V (at least 0.5) at slow_cold temp=0 sample 30020014; 48 values from 0.61508 to 0.88014
    row degeneration_crossing, met on the schematic: 0.615081 V (at least 0.55) at slow_cold sample 30020014; 24 values from 0.61508 to 0.64345
    row mirror_margin, met on the schematic: 0.394698 V (at least 0.3) at slow_cold
    row trim_span, met on the schematic: 8.36429 mV (at least 8) at slow_cold sample 30020009; 24 values from 8.3643 to 8.7621
    row trim_step_mean, met on the schematic: 0.272102 mV (at least 0.25, at most 0.28) at slow_cold
    row trim_step_max, met on the schematic: 0.305846 mV (at most 0.32) at slow_cold
    row input_bias_current, met on the schematic: 0.139604 uA (at most 0.5) at slow_cold
    row input_bias_current_low_supply_hot, met on the schematic: 0.254522 uA (at most 0.5) at slow_cold temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/mismatch_slow_cold/spec

CPU time of each run::

    degen      slow_cold                                     4.5 s
    degen      slow_cold_sample_30020001                     4.3 s
    degen      slow_cold_sample_30020002                     3.2 s
    degen      slow_cold_sample_30020003                     3.9 s
    degen      slow_cold_sample_30020004                     3.8 s
    degen      slow_cold_sample_30020005                     4.5 s
    degen      slow_cold_sample_30020006                     4.1 s
    degen      slow_cold_sample_30020007                     3.5 s
    degen      slow_cold_sample_30020008                     4.4 s
    degen      slow_cold_sample_30020009                     3.7 s
    degen      slow_cold_sample_30020010                     5.5 s
    degen      slow_cold_sample_30020011                     3.9 s
    degen      slow_cold_sample_30020012                     2.8 s
    degen      slow_cold_sample_30020013                     4.7 s
    degen      slow_cold_sample_30020014                     3.2 s
    degen      slow_cold_sample_30020015                     4.0 s
    degen      slow_cold_sample_30020016                     4.2 s
    degen      slow_cold_sample_30020017                     4.0 s
    degen      slow_cold_sample_30020018                     3.5 s
    degen      slow_cold_sample_30020019                     4.8 s
    degen      slow_cold_sample_30020020                     4.3 s
    degen      slow_cold_sample_30020021                     3.7 s
    degen      slow_cold_sample_30020022                     2.9 s
    degen      slow_cold_sample_30020023                     4.7 s
    degen      slow_cold_sample_30020024                     4.1 s
    degen      slow_cold_temp_0_sample_30020001              5.3 s
    degen      slow_cold_temp_0_sample_30020002              4.2 s
    degen      slow_cold_temp_0_sample_30020003              4.3 s
    degen      slow_cold_temp_0_sample_30020004              4.4 s
    degen      slow_cold_temp_0_sample_30020005              4.7 s
    degen      slow_cold_temp_0_sample_30020006              4.4 s
    degen      slow_cold_temp_0_sample_30020007              3.3 s
    degen      slow_cold_temp_0_sample_30020008              3.5 s
    degen      slow_cold_temp_0_sample_30020009              4.6 s
    degen      slow_cold_temp_0_sample_30020010              6.0 s
    degen      slow_cold_temp_0_sample_30020011              4.5 s
    degen      slow_cold_temp_0_sample_30020012              3.3 s
    degen      slow_cold_temp_0_sample_30020013              4.1 s
    degen      slow_cold_temp_0_sample_30020014              2.7 s
    degen      slow_cold_temp_0_sample_30020015              3.8 s
    degen      slow_cold_temp_0_sample_30020016              4.2 s
    degen      slow_cold_temp_0_sample_30020017              2.9 s
    degen      slow_cold_temp_0_sample_30020018              3.8 s
    degen      slow_cold_temp_0_sample_30020019              4.8 s
    degen      slow_cold_temp_0_sample_30020020              4.0 s
    degen      slow_cold_temp_0_sample_30020021              3.5 s
    degen      slow_cold_temp_0_sample_30020022              3.0 s
    degen      slow_cold_temp_0_sample_30020023              4.3 s
    degen      slow_cold_temp_0_sample_30020024              3.6 s
    degen      slow_cold_temp_100_sample_30020001            4.7 s
    degen      slow_cold_temp_100_sample_30020002            2.3 s
    degen      slow_cold_temp_100_sample_30020003            4.5 s
    degen      slow_cold_temp_100_sample_30020004            4.3 s
    degen      slow_cold_temp_100_sample_30020005            5.5 s
    degen      slow_cold_temp_100_sample_30020006            4.1 s
    degen      slow_cold_temp_100_sample_30020007            4.0 s
    degen      slow_cold_temp_100_sample_30020008            5.5 s
    degen      slow_cold_temp_100_sample_30020009            5.5 s
    degen      slow_cold_temp_100_sample_30020010            6.5 s
    degen      slow_cold_temp_100_sample_30020011            5.6 s
    degen      slow_cold_temp_100_sample_30020012            5.1 s
    degen      slow_cold_temp_100_sample_30020013            5.8 s
    degen      slow_cold_temp_100_sample_30020014            4.4 s
    degen      slow_cold_temp_100_sample_30020015            5.2 s
    degen      slow_cold_temp_100_sample_30020016            4.5 s
    degen      slow_cold_temp_100_sample_30020017            3.9 s
    degen      slow_cold_temp_100_sample_30020018            4.7 s
    degen      slow_cold_temp_100_sample_30020019            5.2 s
    degen      slow_cold_temp_100_sample_30020020            4.0 s
    degen      slow_cold_temp_100_sample_30020021            3.7 s
    degen      slow_cold_temp_100_sample_30020022            4.3 s
    degen      slow_cold_temp_100_sample_30020023            5.1 s
    degen      slow_cold_temp_100_sample_30020024            4.8 s
    drift      slow_cold_sample_30020001                    23.8 s
    drift      slow_cold_sample_30020002                    20.9 s
    drift      slow_cold_sample_30020003                    21.5 s
    drift      slow_cold_sample_30020004                    27.2 s
    drift      slow_cold_sample_30020005                    20.2 s
    drift      slow_cold_sample_30020006                    22.1 s
    drift      slow_cold_sample_30020007                    19.8 s
    drift      slow_cold_sample_30020008                    19.7 s
    drift      slow_cold_sample_30020009                    19.0 s
    drift      slow_cold_sample_30020010                    17.6 s
    drift      slow_cold_sample_30020011                    18.4 s
    drift      slow_cold_sample_30020012                    18.5 s
    drift      slow_cold_sample_30020013                    18.5 s
    drift      slow_cold_sample_30020014                    18.6 s
    drift      slow_cold_sample_30020015                    17.3 s
    drift      slow_cold_sample_30020016                    18.2 s
    drift      slow_cold_sample_30020017                    17.5 s
    drift      slow_cold_sample_30020018                    21.2 s
    drift      slow_cold_sample_30020019                    17.0 s
    drift      slow_cold_sample_30020020                    19.2 s
    drift      slow_cold_sample_30020021                    15.6 s
    drift      slow_cold_sample_30020022                    18.4 s
    drift      slow_cold_sample_30020023                    16.7 s
    drift      slow_cold_sample_30020024                    19.0 s
    transfer   slow_cold                                   122.5 s
    transfer   slow_cold_sample_30020001                   127.2 s
    transfer   slow_cold_sample_30020002                   132.2 s
    transfer   slow_cold_sample_30020003                   133.4 s
    transfer   slow_cold_sample_30020004                   130.9 s
    transfer   slow_cold_sample_30020005                   132.3 s
    transfer   slow_cold_sample_30020006                   128.3 s
    transfer   slow_cold_sample_30020007                   138.4 s
    transfer   slow_cold_sample_30020008                   109.7 s
    transfer   slow_cold_sample_30020009                   113.9 s
    transfer   slow_cold_sample_30020010                   119.8 s
    transfer   slow_cold_sample_30020011                   111.2 s
    transfer   slow_cold_sample_30020012                   114.5 s
    transfer   slow_cold_sample_30020013                   121.6 s
    transfer   slow_cold_sample_30020014                   114.5 s
    transfer   slow_cold_sample_30020015                   116.8 s
    transfer   slow_cold_sample_30020016                   151.3 s
    transfer   slow_cold_sample_30020017                   110.3 s
    transfer   slow_cold_sample_30020018                   122.8 s
    transfer   slow_cold_sample_30020019                   131.0 s
    transfer   slow_cold_sample_30020020                   122.1 s
    transfer   slow_cold_sample_30020021                   118.4 s
    transfer   slow_cold_sample_30020022                   132.8 s
    transfer   slow_cold_sample_30020023                   145.6 s
    transfer   slow_cold_sample_30020024                   120.4 s
    trim       slow_cold                                    19.9 s
    trim       slow_cold_sample_30020001                    21.2 s
    trim       slow_cold_sample_30020002                    17.1 s
    trim       slow_cold_sample_30020003                    21.2 s
    trim       slow_cold_sample_30020004                    15.2 s
    trim       slow_cold_sample_30020005                    20.2 s
    trim       slow_cold_sample_30020006                    17.2 s
    trim       slow_cold_sample_30020007                    20.5 s
    trim       slow_cold_sample_30020008                    21.7 s
    trim       slow_cold_sample_30020009                    21.7 s
    trim       slow_cold_sample_30020010                    22.3 s
    trim       slow_cold_sample_30020011                    17.6 s
    trim       slow_cold_sample_30020012                    28.5 s
    trim       slow_cold_sample_30020013                    21.3 s
    trim       slow_cold_sample_30020014                    15.8 s
    trim       slow_cold_sample_30020015                    19.6 s
    trim       slow_cold_sample_30020016                    20.5 s
    trim       slow_cold_sample_30020017                    22.0 s
    trim       slow_cold_sample_30020018                    16.5 s
    trim       slow_cold_sample_30020019                    18.7 s
    trim       slow_cold_sample_30020020                    22.0 s
    trim       slow_cold_sample_30020021                    21.4 s
    trim       slow_cold_sample_30020022                    15.2 s
    trim       slow_cold_sample_30020023                    18.7 s
    trim       slow_cold_sample_30020024                    20.5 s
    trim       slow_cold_temp_100_vdd_3.0                   24.9 s

mismatch_fast_hot
-----------------

Command, 844 s wall::

    signoff sim signoff/laktrim.toml trim drift degen transfer --corner fast_hot --samples 24 --seed 3003 -j 6 --out /work/main/build/crossings/mismatch_fast_hot

Output::

    trim fast_hot mismatch: untrimmed_mv=-1.2538..2.32(sigma 0.95), code=27..39(sigma 3.45), offset_mv=0.0045185..0.17063(sigma 0.0501), input_current_ua=0.084453..0.11398(sigma 0.00825), input_current_p_ua=0.084453..0.11341(sigma 0.0085), input_current_n_ua=0.082519..0.11398(sigma 0.00845), input_offset_current_na=-4.8101..4.9558(sigma 2.22)
    drift fast_hot mismatch: code=27..39(sigma 3.45), offset_27_uv=-133.27..140.23(sigma 83.4), offset_0_uv=-124.65..130.42(sigma 78.1), offset_100_uv=-156.79..170.63(sigma 102), cold_uv_per_c=0.036963..0.63652(sigma 0.166), hot_uv_per_c=0.05648..0.79642(sigma 0.204)
    degen fast_hot temp=0 mismatch: bit0_v=0.6597..0.68818(sigma 0.00751), bit1_v=0.64676..0.67985(sigma 0.00791), bit2_v=0.62526..0.65593(sigma 0.00761), bit3_v=0.61298..0.64298(sigma 0.00792), bit4_v=0.5921..0.62613(sigma 0.00838), bit5_v=0.57443..0.6053(sigma 0.00836), half_v=0.67719..0.70575(sigma 0.00754), master_v=0.57538..0.60286(sigma 0.00699), min_v=0.57443..0.6053(sigma 0.00836), master_margin_v=1.1607..1.2084(sigma 0.0112), rail_margin_v=0.53926..0.58987(sigma 0.0114), widlar_in_margin_v=2.0774..2.0863(sigma 0.00216), widlar_out_margin_v=1.293..1.3171(sigma 0.00737), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53926..0.58987(sigma 0.0114)
    degen fast_hot temp=100 mismatch: bit0_v=0.90747..0.94454(sigma 0.00997), bit1_v=0.88793..0.93299(sigma 0.0106), bit2_v=0.85881..0.89991(sigma 0.01), bit3_v=0.84057..0.88206(sigma 0.0106), bit4_v=0.81211..0.85901(sigma 0.0112), bit5_v=0.78944..0.8309(sigma 0.0111), half_v=0.93077..0.96892(sigma 0.0101), master_v=0.79074..0.82766(sigma 0.00931), min_v=0.78944..0.8309(sigma 0.0111), master_margin_v=1.1607..1.2084(sigma 0.0112), rail_margin_v=0.53926..0.58987(sigma 0.0114), widlar_in_margin_v=2.0774..2.0863(sigma 0.00216), widlar_out_margin_v=1.293..1.3171(sigma 0.00737), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53926..0.58987(sigma 0.0114)
    degen fast_hot mismatch: bit0_v=0.90747..0.94454(sigma 0.00997), bit1_v=0.88793..0.93299(sigma 0.0106), bit2_v=0.85881..0.89991(sigma 0.01), bit3_v=0.84057..0.88206(sigma 0.0106), bit4_v=0.81211..0.85901(sigma 0.0112), bit5_v=0.78944..0.8309(sigma 0.0111), half_v=0.93077..0.96892(sigma 0.0101), master_v=0.79074..0.82766(sigma 0.00931), min_v=0.78944..0.8309(sigma 0.0111), master_margin_v=1.1607..1.2084(sigma 0.0112), rail_margin_v=0.53926..0.58987(sigma 0.0114), widlar_in_margin_v=2.0774..2.0863(sigma 0.00216), widlar_out_margin_v=1.293..1.3171(sigma 0.00737), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53926..0.58987(sigma 0.0114)
    degen fast_hot: bit0_v=0.92573, bit1_v=0.90324, bit2_v=0.88055, bit3_v=0.85752, bit4_v=0.83378, bit5_v=0.80869, half_v=0.94814, master_v=0.80949, min_v=0.80869, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    transfer fast_hot mismatch: settled=-9.5398..10.058(sigma 4.9), span_low_mv=8.0927..8.5389(sigma 0.118), span_high_mv=8.2875..8.7287(sigma 0.109), span_mv=8.0927..8.5389(sigma 0.118), step_mean_mv=0.26..0.27409(sigma 0.00357), step_max_mv=0.29355..0.30548(sigma 0.0033), step_min_mv=-0.24987..-0.10862(sigma 0.0363), end_low_mv=7.121..10.058(sigma 0.76), end_high_mv=6.41..9.5398(sigma 0.792), span_low_mv_0=7.3581..7.7665(sigma 0.109), span_high_mv_0=7.5373..7.9412(sigma 0.1), span_low_mv_100=10.107..10.656(sigma 0.145), span_high_mv_100=10.34..10.89(sigma 0.134)
    transfer fast_hot: settled=-8.456..8.306, span_low_mv=8.2878, span_high_mv=8.4742, span_mv=8.2878, step_mean_mv=0.26606, step_max_mv=0.29878, step_min_mv=-0.18772, end_low_mv=8.306, end_high_mv=8.456, span_low_mv_0=7.5384, span_high_mv_0=7.7102, span_low_mv_100=10.341, span_high_mv_100=10.571
    trim fast_hot: untrimmed_mv=0.020655, code=32, offset_mv=0.020655, input_current_ua=0.09744, input_current_p_ua=0.09744, input_current_n_ua=0.097417, input_offset_current_na=0.023586
    trim fast_hot temp=100 vdd=3.0: untrimmed_mv=0.021854, code=32, offset_mv=0.021854, input_current_ua=0.098366, input_current_p_ua=0.098366, input_current_n_ua=0.098341, input_offset_current_na=0.025117
    row offset_calibrated, met on the schematic: 0.170627 mV (at most 0.5) at fast_hot sample 30030004; 24 values from 0.0045185 to 0.17063
    row drift_to_cold, met on the schematic: 0.636524 uV/C (at most 4) at fast_hot sample 30030019; 24 values from 0.036963 to 0.63652
    row drift_to_hot, met on the schematic: 0.796423 uV/C (at most 4) at fast_hot sample 30030019; 24 values from 0.05648 to 0.79642
    row offset_sigma_untrimmed, met on the schematic: 0.9496669 mV (at most 2) at fast_hot, sigma of 24 samples
    row degeneration, met on the schematic: 0.574427 V (at least 0.5) at fast_hot temp=0 sample 30030020; 48 values from 0.57443 to 0.8309
    row degeneration_crossing, met on the schematic: 0.789445 V (at least 0.55) at fast_hot sample 30030020; 24 values from 0.78944 to 0.8309
    row mirror_margin, met on the schematic: 0.564036 V (at least 0.3) at fast_hot
    row trim_span, met on the schematic: 8.09267 mV (at least 8) at fast_hot sample 30030020; 24 values from 8.0927 to 8.5389
    row trim_step_mean, met on the schematic: 0.266063 mV (at least 0.25, at most 0.28) at fast_hot
    row trim_step_max, met on the schematic: 0.298779 mV (at most 0.32) at fast_hot
    row input_bias_current, met on the schematic: 0.0974404 uA (at most 0.5) at fast_hot
    row input_bias_current_low_supply_hot, met on the schematic: 0.098366 uA (at most 0.5) at fast_hot temp=100 vdd=3.0
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 6 more; runs in build/crossings/mismatch_fast_hot/spec

CPU time of each run::

    degen      fast_hot                                      4.1 s
    degen      fast_hot_sample_30030001                      4.2 s
    degen      fast_hot_sample_30030002                      4.0 s
    degen      fast_hot_sample_30030003                      5.0 s
    degen      fast_hot_sample_30030004                      5.8 s
    degen      fast_hot_sample_30030005                      4.7 s
    degen      fast_hot_sample_30030006                      4.9 s
    degen      fast_hot_sample_30030007                      3.6 s
    degen      fast_hot_sample_30030008                      5.3 s
    degen      fast_hot_sample_30030009                      6.0 s
    degen      fast_hot_sample_30030010                      6.6 s
    degen      fast_hot_sample_30030011                      4.4 s
    degen      fast_hot_sample_30030012                      4.3 s
    degen      fast_hot_sample_30030013                      6.0 s
    degen      fast_hot_sample_30030014                      4.8 s
    degen      fast_hot_sample_30030015                      4.9 s
    degen      fast_hot_sample_30030016                      5.7 s
    degen      fast_hot_sample_30030017                      6.6 s
    degen      fast_hot_sample_30030018                      5.7 s
    degen      fast_hot_sample_30030019                      4.8 s
    degen      fast_hot_sample_30030020                      5.3 s
    degen      fast_hot_sample_30030021                      5.8 s
    degen      fast_hot_sample_30030022                      4.8 s
    degen      fast_hot_sample_30030023                      4.8 s
    degen      fast_hot_sample_30030024                      4.3 s
    degen      fast_hot_temp_0_sample_30030001               3.5 s
    degen      fast_hot_temp_0_sample_30030002               5.1 s
    degen      fast_hot_temp_0_sample_30030003               4.6 s
    degen      fast_hot_temp_0_sample_30030004               4.2 s
    degen      fast_hot_temp_0_sample_30030005               4.7 s
    degen      fast_hot_temp_0_sample_30030006               4.5 s
    degen      fast_hot_temp_0_sample_30030007               3.2 s
    degen      fast_hot_temp_0_sample_30030008               6.1 s
    degen      fast_hot_temp_0_sample_30030009               5.7 s
    degen      fast_hot_temp_0_sample_30030010               4.5 s
    degen      fast_hot_temp_0_sample_30030011               4.0 s
    degen      fast_hot_temp_0_sample_30030012               4.7 s
    degen      fast_hot_temp_0_sample_30030013               5.0 s
    degen      fast_hot_temp_0_sample_30030014               4.9 s
    degen      fast_hot_temp_0_sample_30030015               2.9 s
    degen      fast_hot_temp_0_sample_30030016               3.9 s
    degen      fast_hot_temp_0_sample_30030017               5.3 s
    degen      fast_hot_temp_0_sample_30030018               5.0 s
    degen      fast_hot_temp_0_sample_30030019               5.9 s
    degen      fast_hot_temp_0_sample_30030020               4.2 s
    degen      fast_hot_temp_0_sample_30030021               5.2 s
    degen      fast_hot_temp_0_sample_30030022               4.9 s
    degen      fast_hot_temp_0_sample_30030023               4.3 s
    degen      fast_hot_temp_0_sample_30030024               4.2 s
    degen      fast_hot_temp_100_sample_30030001             4.9 s
    degen      fast_hot_temp_100_sample_30030002             4.2 s
    degen      fast_hot_temp_100_sample_30030003             3.7 s
    degen      fast_hot_temp_100_sample_30030004             4.6 s
    degen      fast_hot_temp_100_sample_30030005             4.7 s
    degen      fast_hot_temp_100_sample_30030006             5.5 s
    degen      fast_hot_temp_100_sample_30030007             4.7 s
    degen      fast_hot_temp_100_sample_30030008             4.2 s
    degen      fast_hot_temp_100_sample_30030009             5.2 s
    degen      fast_hot_temp_100_sample_30030010             6.6 s
    degen      fast_hot_temp_100_sample_30030011             4.6 s
    degen      fast_hot_temp_100_sample_30030012             4.4 s
    degen      fast_hot_temp_100_sample_30030013             5.5 s
    degen      fast_hot_temp_100_sample_30030014             5.1 s
    degen      fast_hot_temp_100_sample_30030015             4.4 s
    degen      fast_hot_temp_100_sample_30030016             3.8 s
    degen      fast_hot_temp_100_sample_30030017             6.0 s
    degen      fast_hot_temp_100_sample_30030018             4.8 s
    degen      fast_hot_temp_100_sample_30030019             5.4 s
    degen      fast_hot_temp_100_sample_30030020             4.3 s
    degen      fast_hot_temp_100_sample_30030021             5.3 s
    degen      fast_hot_temp_100_sample_30030022             3.1 s
    degen      fast_hot_temp_100_sample_30030023             4.6 s
    degen      fast_hot_temp_100_sample_30030024             4.9 s
    drift      fast_hot_sample_30030001                     16.1 s
    drift      fast_hot_sample_30030002                     18.3 s
    drift      fast_hot_sample_30030003                     22.3 s
    drift      fast_hot_sample_30030004                     20.8 s
    drift      fast_hot_sample_30030005                     19.9 s
    drift      fast_hot_sample_30030006                     19.5 s
    drift      fast_hot_sample_30030007                     18.4 s
    drift      fast_hot_sample_30030008                     21.1 s
    drift      fast_hot_sample_30030009                     21.9 s
    drift      fast_hot_sample_30030010                     21.8 s
    drift      fast_hot_sample_30030011                     22.7 s
    drift      fast_hot_sample_30030012                     21.6 s
    drift      fast_hot_sample_30030013                     21.3 s
    drift      fast_hot_sample_30030014                     19.9 s
    drift      fast_hot_sample_30030015                     22.7 s
    drift      fast_hot_sample_30030016                     18.9 s
    drift      fast_hot_sample_30030017                     20.9 s
    drift      fast_hot_sample_30030018                     21.5 s
    drift      fast_hot_sample_30030019                     21.0 s
    drift      fast_hot_sample_30030020                     18.4 s
    drift      fast_hot_sample_30030021                     21.1 s
    drift      fast_hot_sample_30030022                     20.7 s
    drift      fast_hot_sample_30030023                     21.1 s
    drift      fast_hot_sample_30030024                     21.7 s
    transfer   fast_hot                                    104.0 s
    transfer   fast_hot_sample_30030001                    126.5 s
    transfer   fast_hot_sample_30030002                    137.2 s
    transfer   fast_hot_sample_30030003                    125.8 s
    transfer   fast_hot_sample_30030004                    128.0 s
    transfer   fast_hot_sample_30030005                    132.0 s
    transfer   fast_hot_sample_30030006                    132.8 s
    transfer   fast_hot_sample_30030007                    121.9 s
    transfer   fast_hot_sample_30030008                    110.0 s
    transfer   fast_hot_sample_30030009                    123.6 s
    transfer   fast_hot_sample_30030010                    111.0 s
    transfer   fast_hot_sample_30030011                    128.8 s
    transfer   fast_hot_sample_30030012                    136.4 s
    transfer   fast_hot_sample_30030013                    122.5 s
    transfer   fast_hot_sample_30030014                    128.3 s
    transfer   fast_hot_sample_30030015                    130.3 s
    transfer   fast_hot_sample_30030016                    140.8 s
    transfer   fast_hot_sample_30030017                    133.3 s
    transfer   fast_hot_sample_30030018                    141.1 s
    transfer   fast_hot_sample_30030019                    131.7 s
    transfer   fast_hot_sample_30030020                    122.6 s
    transfer   fast_hot_sample_30030021                    128.7 s
    transfer   fast_hot_sample_30030022                    127.0 s
    transfer   fast_hot_sample_30030023                    131.4 s
    transfer   fast_hot_sample_30030024                    119.2 s
    trim       fast_hot                                     20.7 s
    trim       fast_hot_sample_30030001                     18.0 s
    trim       fast_hot_sample_30030002                     22.1 s
    trim       fast_hot_sample_30030003                     21.1 s
    trim       fast_hot_sample_30030004                     22.0 s
    trim       fast_hot_sample_30030005                     24.0 s
    trim       fast_hot_sample_30030006                     28.0 s
    trim       fast_hot_sample_30030007                     24.4 s
    trim       fast_hot_sample_30030008                     20.2 s
    trim       fast_hot_sample_30030009                     25.9 s
    trim       fast_hot_sample_30030010                     26.6 s
    trim       fast_hot_sample_30030011                     19.0 s
    trim       fast_hot_sample_30030012                     20.4 s
    trim       fast_hot_sample_30030013                     23.7 s
    trim       fast_hot_sample_30030014                     18.7 s
    trim       fast_hot_sample_30030015                     25.1 s
    trim       fast_hot_sample_30030016                     23.3 s
    trim       fast_hot_sample_30030017                     21.4 s
    trim       fast_hot_sample_30030018                     24.1 s
    trim       fast_hot_sample_30030019                     21.9 s
    trim       fast_hot_sample_30030020                     26.4 s
    trim       fast_hot_sample_30030021                     25.6 s
    trim       fast_hot_sample_30030022                     21.1 s
    trim       fast_hot_sample_30030023                     21.4 s
    trim       fast_hot_sample_30030024                     20.9 s
    trim       fast_hot_temp_100_vdd_3.0                    18.2 s

system_slow_cold
----------------

Command, 280 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner slow_cold --samples 3 --seed 4001 -j 6 --out /work/main/build/crossings/system_slow_cold

Output::

    system slow_cold: offset_v=1.3929e-05, offset_mv=0.013929, code_t0=3.1725e-08, code_t1=3.5957e-09, code_t2=3.5975e-09, code_t3=3.5971e-09, code_t4=3.5958e-09, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.86945
    system slow_cold mismatch: offset_v=-4.5009e-05..2.4867e-05(sigma 3.81e-05), offset_mv=0.024867..0.045009(sigma 0.0101), code_t0=-2.5905e-07..1.08(sigma 0.624), code_t1=3.6736e-09..1.08(sigma 0.624), code_t2=3.4071e-09..1.08(sigma 0.624), code_t3=3.5487e-09..1.08(sigma 0.624), code_t4=3.4793e-09..1.08(sigma 0.624), code_t5=3.6723e-09..1.08(sigma 0.624), code=30..35(sigma 2.52), cal_cycles=51, vce_max_v=0.86789..0.87523(sigma 0.0037)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at slow_cold
    row hbt_vce, met on the schematic: 0.869451 V (at most 1.2) at slow_cold
    row whole_circuit_typical, met on the schematic: 0.0450093 mV (at most 0.5) at slow_cold sample 40010001; 3 values from 0.024867 to 0.045009
    row whole_circuit_corners, met on the schematic: 0.0139288 mV (at most 0.5) at slow_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 7 more; runs in build/crossings/system_slow_cold/spec

CPU time of each run::

    system     slow_cold                                   268.9 s
    system     slow_cold_sample_40010001                   271.8 s
    system     slow_cold_sample_40010002                   268.8 s
    system     slow_cold_sample_40010003                   267.6 s

system_ff_hot_low
-----------------

Command, 343 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ff_hot_low --samples 3 --seed 4002 -j 6 --out /work/main/build/crossings/system_ff_hot_low

Output::

    system ff_hot_low: offset_v=2.1855e-05, offset_mv=0.021855, code_t0=8.0591e-06, code_t1=7.9913e-06, code_t2=7.9913e-06, code_t3=7.9913e-06, code_t4=7.9913e-06, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.75858
    system ff_hot_low mismatch: offset_v=-0.00010044..5.3167e-05(sigma 7.99e-05), offset_mv=0.053167..0.10044(sigma 0.0252), code_t0=8.7159e-06..1.08(sigma 0.624), code_t1=7.5103e-06..1.08(sigma 0.624), code_t2=7.9184e-06..8.7867e-06(sigma 4.85e-07), code_t3=7.552e-06..8.4902e-06(sigma 5.3e-07), code_t4=7.5694e-06..9.4398e-06(sigma 9.69e-07), code_t5=1.08, code=33..35(sigma 1), cal_cycles=51, vce_max_v=0.76024..0.76716(sigma 0.0037)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ff_hot_low
    row hbt_vce, met on the schematic: 0.758584 V (at most 1.2) at ff_hot_low
    row whole_circuit_typical, met on the schematic: 0.10044 mV (at most 0.5) at ff_hot_low sample 40020001; 3 values from 0.053167 to 0.10044
    row whole_circuit_corners, met on the schematic: 0.0218551 mV (at most 0.5) at ff_hot_low
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 7 more; runs in build/crossings/system_ff_hot_low/spec

CPU time of each run::

    system     ff_hot_low                                  311.2 s
    system     ff_hot_low_sample_40020001                  299.1 s
    system     ff_hot_low_sample_40020002                  336.2 s
    system     ff_hot_low_sample_40020003                  285.9 s

system_ss_hot_low
-----------------

Command, 315 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ss_hot_low --samples 3 --seed 4003 -j 6 --out /work/main/build/crossings/system_ss_hot_low

Output::

    system ss_hot_low: offset_v=1.3298e-05, offset_mv=0.013298, code_t0=2.0499e-07, code_t1=1.932e-07, code_t2=1.932e-07, code_t3=1.9319e-07, code_t4=1.9319e-07, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.77715
    system ss_hot_low mismatch: offset_v=-0.00012817..9.6399e-05(sigma 0.000122), offset_mv=0.064868..0.12817(sigma 0.0317), code_t0=1.1772e-07..1.08(sigma 0.624), code_t1=1.9456e-07..1.08(sigma 0.624), code_t2=1.8456e-07..1.08(sigma 0.624), code_t3=2.0012e-07..1.08(sigma 0.624), code_t4=1.999e-07..1.08(sigma 0.624), code_t5=1.7054e-07..1.08(sigma 0.624), code=28..35(sigma 3.51), cal_cycles=51, vce_max_v=0.77396..0.77848(sigma 0.0024)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ss_hot_low
    row hbt_vce, met on the schematic: 0.777152 V (at most 1.2) at ss_hot_low
    row whole_circuit_typical, met on the schematic: 0.128172 mV (at most 0.5) at ss_hot_low sample 40030003; 3 values from 0.064868 to 0.12817
    row whole_circuit_corners, met on the schematic: 0.0132985 mV (at most 0.5) at ss_hot_low
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 7 more; runs in build/crossings/system_ss_hot_low/spec

CPU time of each run::

    system     ss_hot_low                                  300.3 s
    system     ss_hot_low_sample_40030001                  308.3 s
    system     ss_hot_low_sample_40030002                  286.4 s
    system     ss_hot_low_sample_40030003                  305.4 s

system_ss_fast_passives_cold
----------------------------

Command, 273 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ss_fast_passives_cold --samples 3 --seed 4004 -j 6 --out /work/main/build/crossings/system_ss_fast_passives_cold

Output::

    system ss_fast_passives_cold: offset_v=1.8291e-05, offset_mv=0.018291, code_t0=-2.6762e-08, code_t1=3.6553e-09, code_t2=3.6569e-09, code_t3=3.6583e-09, code_t4=3.658e-09, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.85416
    system ss_fast_passives_cold mismatch: offset_v=-4.0905e-06..0.00012922(sigma 7.14e-05), offset_mv=0.0040905..0.12922(sigma 0.0667), code_t0=-2.8914e-07..1.08(sigma 0.624), code_t1=3.5506e-09..1.08(sigma 0.624), code_t2=3.4815e-09..1.08(sigma 0.624), code_t3=3.6518e-09..1.08(sigma 0.624), code_t4=3.6684e-09..1.08(sigma 0.624), code_t5=3.8377e-09..1.08(sigma 0.624), code=29..34(sigma 2.52), cal_cycles=51, vce_max_v=0.85476..0.85666(sigma 0.000954)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ss_fast_passives_cold
    row hbt_vce, met on the schematic: 0.854163 V (at most 1.2) at ss_fast_passives_cold
    row whole_circuit_typical, met on the schematic: 0.129217 mV (at most 0.5) at ss_fast_passives_cold sample 40040002; 3 values from 0.0040905 to 0.12922
    row whole_circuit_corners, met on the schematic: 0.0182911 mV (at most 0.5) at ss_fast_passives_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 7 more; runs in build/crossings/system_ss_fast_passives_cold/spec

CPU time of each run::

    system     ss_fast_passives_cold                       266.5 s
    system     ss_fast_passives_cold_sample_40040001       261.4 s
    system     ss_fast_passives_cold_sample_40040002       261.5 s
    system     ss_fast_passives_cold_sample_40040003       264.4 s

system_ff_slow_passives_hot
---------------------------

Command, 334 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ff_slow_passives_hot --samples 3 --seed 4005 -j 6 --out /work/main/build/crossings/system_ff_slow_passives_hot

Output::

    system ff_slow_passives_hot: offset_v=1.152e-05, offset_mv=0.01152, code_t0=6.9551e-06, code_t1=7.6838e-06, code_t2=7.6838e-06, code_t3=7.6838e-06, code_t4=7.6838e-06, code_t5=1.32, code=32, cal_cycles=51, vce_max_v=0.78366
    system ff_slow_passives_hot mismatch: offset_v=-0.00017661..0.00012535(sigma 0.00017), offset_mv=0.12535..0.17661(sigma 0.026), code_t0=8.5827e-06..1.32(sigma 0.762), code_t1=6.9575e-06..1.32(sigma 0.762), code_t2=8.2854e-06..1.32(sigma 0.762), code_t3=1.32..1.32(sigma 1.15e-06), code_t4=1.32..1.32(sigma 5.77e-07), code_t5=6.8145e-06..8.4544e-06(sigma 8.76e-07), code=27..29(sigma 1), cal_cycles=51, vce_max_v=0.78333..0.78802(sigma 0.0026)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ff_slow_passives_hot
    row hbt_vce, met on the schematic: 0.783656 V (at most 1.2) at ff_slow_passives_hot
    row whole_circuit_typical, met on the schematic: 0.176606 mV (at most 0.5) at ff_slow_passives_hot sample 40050003; 3 values from 0.12535 to 0.17661
    row whole_circuit_corners, met on the schematic: 0.0115203 mV (at most 0.5) at ff_slow_passives_hot
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, neutralise and 7 more; runs in build/crossings/system_ff_slow_passives_hot/spec

CPU time of each run::

    system     ff_slow_passives_hot                        323.8 s
    system     ff_slow_passives_hot_sample_40050001        326.8 s
    system     ff_slow_passives_hot_sample_40050002        316.7 s
    system     ff_slow_passives_hot_sample_40050003        295.6 s
