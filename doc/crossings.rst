Crossings
=========

Written by scripts/crossings.tcl (`make crossings`), which ran each job
below, starting on 2026-12-26 at commit 14fecaf.
Each job is one signoff sim; its output is quoted whole, so every
figure is here, met or not. A row that a job names was judged at the
job's own corner. CPU time is the user and system time of each
ngspice run, sampled once a second while it ran.

short_slow_cold
---------------

Command, 45 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner slow_cold --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /tmp/cross3/build/crossings/short_slow_cold

Output::

    ac slow_cold vicm=-0.1: dc_gain_db=77.466..77.466, ugb=1.1485e+08, phase_ugb=-107.61, ugb_mhz=114.85, pm_deg=72.393
    ac slow_cold vicm=0.0: dc_gain_db=77.496..77.496, ugb=1.1495e+08, phase_ugb=-107.45, ugb_mhz=114.95, pm_deg=72.547
    ac slow_cold vicm=0.1: dc_gain_db=77.512..77.512, ugb=1.15e+08, phase_ugb=-107.37, ugb_mhz=115, pm_deg=72.629
    degen slow_cold vicm=-0.1: bit0_v=0.7099, bit1_v=0.69358, bit2_v=0.67703, bit3_v=0.66005, bit4_v=0.64221, bit5_v=0.62272, half_v=0.72611, master_v=0.62318, min_v=0.62272, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen slow_cold vicm=0.0: bit0_v=0.70989, bit1_v=0.69357, bit2_v=0.67702, bit3_v=0.66003, bit4_v=0.64218, bit5_v=0.62266, half_v=0.7261, master_v=0.62318, min_v=0.62266, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen slow_cold vicm=0.1: bit0_v=0.70987, bit1_v=0.69355, bit2_v=0.67699, bit3_v=0.65999, bit4_v=0.6421, bit5_v=0.62252, half_v=0.72608, master_v=0.62318, min_v=0.62252, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    trim slow_cold vicm=-0.1: untrimmed_mv=0.013691, code=32, offset_mv=0.013691
    trim slow_cold vicm=0.0: untrimmed_mv=0.013926, code=32, offset_mv=0.013926
    trim slow_cold vicm=0.1: untrimmed_mv=0.014406, code=32, offset_mv=0.014406
    row dc_gain, met on the schematic: 77.4658 dB (at least 66) at slow_cold vicm=-0.1; 6 values from 77.466 to 77.512
    row unity_gain_bandwidth, met on the schematic: 114.851 MHz (at least 40) at slow_cold vicm=-0.1; 3 values from 114.85 to 115
    row phase_margin, met on the schematic: 72.3928 deg (at least 55) at slow_cold vicm=-0.1; 3 values from 72.393 to 72.629
    row mirror_margin, met on the schematic: 0.394698 V (at least 0.3) at slow_cold vicm=-0.1; 3 values from 0.3947 to 0.3947
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/short_slow_cold/spec

CPU time of each run::

    ac         slow_cold_vicm_-0.1                           6.9 s
    ac         slow_cold_vicm_0.0                            9.9 s
    ac         slow_cold_vicm_0.1                            7.9 s
    degen      slow_cold_vicm_-0.1                           8.9 s
    degen      slow_cold_vicm_0.0                            6.9 s
    degen      slow_cold_vicm_0.1                           11.9 s
    trim       slow_cold_vicm_-0.1                          28.8 s
    trim       slow_cold_vicm_0.0                           25.2 s
    trim       slow_cold_vicm_0.1                           31.2 s

loops_slow_cold
---------------

Command, 78 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner slow_cold --samples 0 -j 6 --out /tmp/cross3/build/crossings/loops_slow_cold

Output::

    cmfb slow_cold: loop_dc_db=68.508, cm_ugb=1.2756e+07, cm_phase=-108.01, pm_deg=71.989
    startup slow_cold: cm_end=-0.56584, cm_offset_mv=0.56584, settle_us=1.9091
    startup slow_cold temp=100 vdd=3.0: cm_end=1.1316, cm_offset_mv=1.1316, settle_us=1.629
    overload slow_cold: rev1_max=0.62739, rev2_max=0.62746, spread_max=0.87535, vbe_reverse_max_v=0.87535, inp_ma_max=2.0792, inn_ma_max=2.0793, vce_max_v=0.87535
    row cmfb_phase_margin, met on the schematic: 71.9894 deg (at least 45) at slow_cold
    row startup, met on the schematic: 1.90908 us (at most 3) at slow_cold
    row startup_low_supply_hot, met on the schematic: 1.62901 us (at most 3) at slow_cold temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.875346 V (at most 1) at slow_cold
    row vbe_reverse, met on the schematic: 0.875346 V (at most 1) at slow_cold
    Not a sign-off. Schematic of bias, cascode_load, cmfb, input_switch, output_reset and 4 more; runs in build/crossings/loops_slow_cold/spec

CPU time of each run::

    cmfb       slow_cold                                     4.6 s
    overload   slow_cold                                    71.1 s
    startup    slow_cold                                    34.8 s
    startup    slow_cold_temp_100_vdd_3.0                   45.9 s

short_ff_hot_low
----------------

Command, 51 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ff_hot_low --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /tmp/cross3/build/crossings/short_ff_hot_low

Output::

    ac ff_hot_low vicm=-0.1: dc_gain_db=69.546..69.546, ugb=1.2431e+08, phase_ugb=-105.9, ugb_mhz=124.31, pm_deg=74.1
    ac ff_hot_low vicm=0.0: dc_gain_db=70.432..70.432, ugb=1.2472e+08, phase_ugb=-105.73, ugb_mhz=124.72, pm_deg=74.27
    ac ff_hot_low vicm=0.1: dc_gain_db=70.617..70.617, ugb=1.249e+08, phase_ugb=-105.61, ugb_mhz=124.9, pm_deg=74.391
    degen ff_hot_low vicm=-0.1: bit0_v=0.92098, bit1_v=0.89849, bit2_v=0.87581, bit3_v=0.85279, bit4_v=0.82908, bit5_v=0.80403, half_v=0.94338, master_v=0.80479, min_v=0.80403, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    degen ff_hot_low vicm=0.0: bit0_v=0.92098, bit1_v=0.89849, bit2_v=0.8758, bit3_v=0.85278, bit4_v=0.82906, bit5_v=0.80399, half_v=0.94338, master_v=0.80479, min_v=0.80399, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    degen ff_hot_low vicm=0.1: bit0_v=0.92095, bit1_v=0.89846, bit2_v=0.87578, bit3_v=0.85275, bit4_v=0.829, bit5_v=0.8039, half_v=0.94336, master_v=0.80479, min_v=0.8039, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    trim ff_hot_low vicm=-0.1: untrimmed_mv=0.021748, code=32, offset_mv=0.021748
    trim ff_hot_low vicm=0.0: untrimmed_mv=0.021861, code=32, offset_mv=0.021861
    trim ff_hot_low vicm=0.1: untrimmed_mv=0.022198, code=32, offset_mv=0.022198
    row dc_gain, met on the schematic: 69.54616 dB (at least 66) at ff_hot_low vicm=-0.1; 6 values from 69.546 to 70.617
    row unity_gain_bandwidth, met on the schematic: 124.313 MHz (at least 40) at ff_hot_low vicm=-0.1; 3 values from 124.31 to 124.9
    row phase_margin, met on the schematic: 74.1002 deg (at least 55) at ff_hot_low vicm=-0.1; 3 values from 74.1 to 74.391
    row mirror_margin, met on the schematic: 0.564036 V (at least 0.3) at ff_hot_low vicm=-0.1; 3 values from 0.56404 to 0.56404
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/short_ff_hot_low/spec

CPU time of each run::

    ac         ff_hot_low_vicm_-0.1                          5.7 s
    ac         ff_hot_low_vicm_0.0                           8.7 s
    ac         ff_hot_low_vicm_0.1                           5.7 s
    degen      ff_hot_low_vicm_-0.1                          9.7 s
    degen      ff_hot_low_vicm_0.0                          10.7 s
    degen      ff_hot_low_vicm_0.1                           8.7 s
    trim       ff_hot_low_vicm_-0.1                         23.4 s
    trim       ff_hot_low_vicm_0.0                          39.5 s
    trim       ff_hot_low_vicm_0.1                          33.1 s

loops_ff_hot_low
----------------

Command, 83 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ff_hot_low --samples 0 -j 6 --out /tmp/cross3/build/crossings/loops_ff_hot_low

Output::

    cmfb ff_hot_low: loop_dc_db=62.729, cm_ugb=1.3495e+07, cm_phase=-112.54, pm_deg=67.463
    startup ff_hot_low: cm_end=0.27053, cm_offset_mv=0.27053, settle_us=1.0239
    startup ff_hot_low temp=100 vdd=3.0: cm_end=0.27053, cm_offset_mv=0.27053, settle_us=1.0239
    overload ff_hot_low: rev1_max=0.6822, rev2_max=0.68242, spread_max=0.77633, vbe_reverse_max_v=0.77633, inp_ma_max=2.5773, inn_ma_max=2.5769, vce_max_v=0.77633
    row cmfb_phase_margin, met on the schematic: 67.4626 deg (at least 45) at ff_hot_low
    row startup, met on the schematic: 1.02386 us (at most 3) at ff_hot_low
    row startup_low_supply_hot, met on the schematic: 1.02386 us (at most 3) at ff_hot_low temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.776334 V (at most 1) at ff_hot_low
    row vbe_reverse, met on the schematic: 0.776334 V (at most 1) at ff_hot_low
    Not a sign-off. Schematic of bias, cascode_load, cmfb, input_switch, output_reset and 4 more; runs in build/crossings/loops_ff_hot_low/spec

CPU time of each run::

    cmfb       ff_hot_low                                    6.6 s
    overload   ff_hot_low                                   76.2 s
    startup    ff_hot_low                                   43.9 s
    startup    ff_hot_low_temp_100_vdd_3.0                  37.9 s

short_ss_hot_low
----------------

Command, 48 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ss_hot_low --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /tmp/cross3/build/crossings/short_ss_hot_low

Output::

    ac ss_hot_low vicm=-0.1: dc_gain_db=70.77..70.77, ugb=8.4792e+07, phase_ugb=-104.69, ugb_mhz=84.792, pm_deg=75.311
    ac ss_hot_low vicm=0.0: dc_gain_db=72.981..72.981, ugb=8.5196e+07, phase_ugb=-104.36, ugb_mhz=85.196, pm_deg=75.642
    ac ss_hot_low vicm=0.1: dc_gain_db=73.31..73.311, ugb=8.5343e+07, phase_ugb=-104.07, ugb_mhz=85.343, pm_deg=75.927
    degen ss_hot_low vicm=-0.1: bit0_v=0.97095, bit1_v=0.94837, bit2_v=0.92556, bit3_v=0.90231, bit4_v=0.87818, bit5_v=0.85237, half_v=0.99342, master_v=0.85301, min_v=0.85237, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen ss_hot_low vicm=0.0: bit0_v=0.97094, bit1_v=0.94836, bit2_v=0.92555, bit3_v=0.90229, bit4_v=0.87816, bit5_v=0.85232, half_v=0.99341, master_v=0.85301, min_v=0.85232, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen ss_hot_low vicm=0.1: bit0_v=0.97091, bit1_v=0.94833, bit2_v=0.92551, bit3_v=0.90225, bit4_v=0.87808, bit5_v=0.8522, half_v=0.99337, master_v=0.853, min_v=0.8522, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    trim ss_hot_low vicm=-0.1: untrimmed_mv=0.013168, code=32, offset_mv=0.013168
    trim ss_hot_low vicm=0.0: untrimmed_mv=0.013304, code=32, offset_mv=0.013304
    trim ss_hot_low vicm=0.1: untrimmed_mv=0.013659, code=32, offset_mv=0.013659
    row dc_gain, met on the schematic: 70.7696 dB (at least 66) at ss_hot_low vicm=-0.1; 6 values from 70.77 to 73.311
    row unity_gain_bandwidth, met on the schematic: 84.7919 MHz (at least 40) at ss_hot_low vicm=-0.1; 3 values from 84.792 to 85.343
    row phase_margin, met on the schematic: 75.3113 deg (at least 55) at ss_hot_low vicm=-0.1; 3 values from 75.311 to 75.927
    row mirror_margin, met on the schematic: 0.394698 V (at least 0.3) at ss_hot_low vicm=-0.1; 3 values from 0.3947 to 0.3947
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/short_ss_hot_low/spec

CPU time of each run::

    ac         ss_hot_low_vicm_-0.1                         10.2 s
    ac         ss_hot_low_vicm_0.0                          10.2 s
    ac         ss_hot_low_vicm_0.1                           7.2 s
    degen      ss_hot_low_vicm_-0.1                          8.2 s
    degen      ss_hot_low_vicm_0.0                           7.2 s
    degen      ss_hot_low_vicm_0.1                           7.2 s
    trim       ss_hot_low_vicm_-0.1                         28.0 s
    trim       ss_hot_low_vicm_0.0                          34.9 s
    trim       ss_hot_low_vicm_0.1                          31.3 s

loops_ss_hot_low
----------------

Command, 70 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ss_hot_low --samples 0 -j 6 --out /tmp/cross3/build/crossings/loops_ss_hot_low

Output::

    cmfb ss_hot_low: loop_dc_db=65.986, cm_ugb=1.0967e+07, cm_phase=-108.21, pm_deg=71.787
    startup ss_hot_low: cm_end=1.1316, cm_offset_mv=1.1316, settle_us=1.629
    startup ss_hot_low temp=100 vdd=3.0: cm_end=1.1316, cm_offset_mv=1.1316, settle_us=1.629
    overload ss_hot_low: rev1_max=0.69533, rev2_max=0.69554, spread_max=0.79297, vbe_reverse_max_v=0.79297, inp_ma_max=2.1528, inn_ma_max=2.1529, vce_max_v=0.79297
    row cmfb_phase_margin, met on the schematic: 71.7873 deg (at least 45) at ss_hot_low
    row startup, met on the schematic: 1.62901 us (at most 3) at ss_hot_low
    row startup_low_supply_hot, met on the schematic: 1.62901 us (at most 3) at ss_hot_low temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.792975 V (at most 1) at ss_hot_low
    row vbe_reverse, met on the schematic: 0.792975 V (at most 1) at ss_hot_low
    Not a sign-off. Schematic of bias, cascode_load, cmfb, input_switch, output_reset and 4 more; runs in build/crossings/loops_ss_hot_low/spec

CPU time of each run::

    cmfb       ss_hot_low                                    4.0 s
    overload   ss_hot_low                                   65.5 s
    startup    ss_hot_low                                   38.3 s
    startup    ss_hot_low_temp_100_vdd_3.0                  40.3 s

short_ss_fast_passives_cold
---------------------------

Command, 48 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ss_fast_passives_cold --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /tmp/cross3/build/crossings/short_ss_fast_passives_cold

Output::

    ac ss_fast_passives_cold vicm=-0.1: dc_gain_db=73.684..73.684, ugb=1.6621e+08, phase_ugb=-109.64, ugb_mhz=166.21, pm_deg=70.358
    ac ss_fast_passives_cold vicm=0.0: dc_gain_db=73.723..73.723, ugb=1.6636e+08, phase_ugb=-109.51, ugb_mhz=166.37, pm_deg=70.493
    ac ss_fast_passives_cold vicm=0.1: dc_gain_db=73.737..73.737, ugb=1.6644e+08, phase_ugb=-109.42, ugb_mhz=166.44, pm_deg=70.577
    degen ss_fast_passives_cold vicm=-0.1: bit0_v=0.66899, bit1_v=0.65277, bit2_v=0.63637, bit3_v=0.61968, bit4_v=0.60235, bit5_v=0.58381, half_v=0.68513, master_v=0.58436, min_v=0.58381, master_margin_v=1.1832, rail_margin_v=0.41305, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41305
    degen ss_fast_passives_cold vicm=0.0: bit0_v=0.66898, bit1_v=0.65276, bit2_v=0.63636, bit3_v=0.61966, bit4_v=0.60232, bit5_v=0.58376, half_v=0.68513, master_v=0.58436, min_v=0.58376, master_margin_v=1.1832, rail_margin_v=0.41305, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41305
    degen ss_fast_passives_cold vicm=0.1: bit0_v=0.66896, bit1_v=0.65274, bit2_v=0.63634, bit3_v=0.61962, bit4_v=0.60225, bit5_v=0.58363, half_v=0.68511, master_v=0.58436, min_v=0.58363, master_margin_v=1.1832, rail_margin_v=0.41305, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41305
    trim ss_fast_passives_cold vicm=-0.1: untrimmed_mv=0.018091, code=32, offset_mv=0.018091
    trim ss_fast_passives_cold vicm=0.0: untrimmed_mv=0.018287, code=32, offset_mv=0.018287
    trim ss_fast_passives_cold vicm=0.1: untrimmed_mv=0.018801, code=32, offset_mv=0.018801
    row dc_gain, met on the schematic: 73.6838 dB (at least 66) at ss_fast_passives_cold vicm=-0.1; 6 values from 73.684 to 73.737
    row unity_gain_bandwidth, met on the schematic: 166.213 MHz (at least 40) at ss_fast_passives_cold vicm=-0.1; 3 values from 166.21 to 166.44
    row phase_margin, met on the schematic: 70.358 deg (at least 55) at ss_fast_passives_cold vicm=-0.1; 3 values from 70.358 to 70.577
    row mirror_margin, met on the schematic: 0.413046 V (at least 0.3) at ss_fast_passives_cold vicm=-0.1; 3 values from 0.41305 to 0.41305
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/short_ss_fast_passives_cold/spec

CPU time of each run::

    ac         ss_fast_passives_cold_vicm_-0.1               6.9 s
    ac         ss_fast_passives_cold_vicm_0.0                8.9 s
    ac         ss_fast_passives_cold_vicm_0.1                9.9 s
    degen      ss_fast_passives_cold_vicm_-0.1               8.9 s
    degen      ss_fast_passives_cold_vicm_0.0                8.9 s
    degen      ss_fast_passives_cold_vicm_0.1                7.8 s
    trim       ss_fast_passives_cold_vicm_-0.1              27.9 s
    trim       ss_fast_passives_cold_vicm_0.0               33.6 s
    trim       ss_fast_passives_cold_vicm_0.1               29.8 s

loops_ss_fast_passives_cold
---------------------------

Command, 89 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ss_fast_passives_cold --samples 0 -j 6 --out /tmp/cross3/build/crossings/loops_ss_fast_passives_cold

Output::

    cmfb ss_fast_passives_cold: loop_dc_db=63.055, cm_ugb=1.5009e+07, cm_phase=-111.94, pm_deg=68.059
    startup ss_fast_passives_cold: cm_end=-1.5277, cm_offset_mv=1.5277, settle_us=1.1661
    startup ss_fast_passives_cold temp=100 vdd=3.0: cm_end=-0.83648, cm_offset_mv=0.83648, settle_us=1.0157
    overload ss_fast_passives_cold: rev1_max=0.56659, rev2_max=0.56666, spread_max=0.86114, vbe_reverse_max_v=0.86114, inp_ma_max=2.4795, inn_ma_max=2.4795, vce_max_v=0.86114
    row cmfb_phase_margin, met on the schematic: 68.0593 deg (at least 45) at ss_fast_passives_cold
    row startup, met on the schematic: 1.16605 us (at most 3) at ss_fast_passives_cold
    row startup_low_supply_hot, met on the schematic: 1.01573 us (at most 3) at ss_fast_passives_cold temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.861137 V (at most 1) at ss_fast_passives_cold
    row vbe_reverse, met on the schematic: 0.861137 V (at most 1) at ss_fast_passives_cold
    Not a sign-off. Schematic of bias, cascode_load, cmfb, input_switch, output_reset and 4 more; runs in build/crossings/loops_ss_fast_passives_cold/spec

CPU time of each run::

    cmfb       ss_fast_passives_cold                         7.5 s
    overload   ss_fast_passives_cold                        83.2 s
    startup    ss_fast_passives_cold                        47.9 s
    startup    ss_fast_passives_cold_temp_100_vdd_3.0       48.9 s

short_ff_slow_passives_hot
--------------------------

Command, 57 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ff_slow_passives_hot --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /tmp/cross3/build/crossings/short_ff_slow_passives_hot

Output::

    ac ff_slow_passives_hot vicm=-0.1: dc_gain_db=74.93, ugb=8.5086e+07, phase_ugb=-103.41, ugb_mhz=85.087, pm_deg=76.588
    ac ff_slow_passives_hot vicm=0.0: dc_gain_db=75.886..75.886, ugb=8.582e+07, phase_ugb=-103.8, ugb_mhz=85.82, pm_deg=76.201
    ac ff_slow_passives_hot vicm=0.1: dc_gain_db=76.137..76.137, ugb=8.6027e+07, phase_ugb=-103.76, ugb_mhz=86.026, pm_deg=76.235
    degen ff_slow_passives_hot vicm=-0.1: bit0_v=0.97826, bit1_v=0.95567, bit2_v=0.93284, bit3_v=0.90958, bit4_v=0.88543, bit5_v=0.85958, half_v=1.0007, master_v=0.86022, min_v=0.85958, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    degen ff_slow_passives_hot vicm=0.0: bit0_v=0.97824, bit1_v=0.95566, bit2_v=0.93283, bit3_v=0.90956, bit4_v=0.8854, bit5_v=0.85953, half_v=1.0007, master_v=0.86022, min_v=0.85953, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    degen ff_slow_passives_hot vicm=0.1: bit0_v=0.97821, bit1_v=0.95562, bit2_v=0.93279, bit3_v=0.90951, bit4_v=0.88533, bit5_v=0.85941, half_v=1.0007, master_v=0.86022, min_v=0.85941, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    trim ff_slow_passives_hot vicm=-0.1: untrimmed_mv=0.011361, code=32, offset_mv=0.011361
    trim ff_slow_passives_hot vicm=0.0: untrimmed_mv=0.011526, code=32, offset_mv=0.011526
    trim ff_slow_passives_hot vicm=0.1: untrimmed_mv=0.011906, code=32, offset_mv=0.011906
    row dc_gain, met on the schematic: 74.93 dB (at least 66) at ff_slow_passives_hot vicm=-0.1; 5 values from 74.93 to 76.137
    row unity_gain_bandwidth, met on the schematic: 85.0865 MHz (at least 40) at ff_slow_passives_hot vicm=-0.1; 3 values from 85.087 to 86.026
    row phase_margin, met on the schematic: 76.2015 deg (at least 55) at ff_slow_passives_hot vicm=0.0; 3 values from 76.201 to 76.588
    row mirror_margin, met on the schematic: 0.544475 V (at least 0.3) at ff_slow_passives_hot vicm=-0.1; 3 values from 0.54448 to 0.54448
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/short_ff_slow_passives_hot/spec

CPU time of each run::

    ac         ff_slow_passives_hot_vicm_-0.1                6.5 s
    ac         ff_slow_passives_hot_vicm_0.0                 9.5 s
    ac         ff_slow_passives_hot_vicm_0.1                12.5 s
    degen      ff_slow_passives_hot_vicm_-0.1               13.6 s
    degen      ff_slow_passives_hot_vicm_0.0                 8.5 s
    degen      ff_slow_passives_hot_vicm_0.1                12.5 s
    trim       ff_slow_passives_hot_vicm_-0.1               43.4 s
    trim       ff_slow_passives_hot_vicm_0.0                39.1 s
    trim       ff_slow_passives_hot_vicm_0.1                34.8 s

loops_ff_slow_passives_hot
--------------------------

Command, 82 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ff_slow_passives_hot --samples 0 -j 6 --out /tmp/cross3/build/crossings/loops_ff_slow_passives_hot

Output::

    cmfb ff_slow_passives_hot: loop_dc_db=73.056, cm_ugb=1.1528e+07, cm_phase=-108.55, pm_deg=71.452
    startup ff_slow_passives_hot: cm_end=2.1759, cm_offset_mv=2.1759, settle_us=1.6335
    startup ff_slow_passives_hot temp=100 vdd=3.0: cm_end=2.0587, cm_offset_mv=2.0587, settle_us=1.6433
    overload ff_slow_passives_hot: rev1_max=0.75869, rev2_max=0.75874, spread_max=0.80378, vbe_reverse_max_v=0.80378, inp_ma_max=2.8092, inn_ma_max=2.8091, vce_max_v=0.80515
    row cmfb_phase_margin, met on the schematic: 71.4521 deg (at least 45) at ff_slow_passives_hot
    row startup, met on the schematic: 1.63348 us (at most 3) at ff_slow_passives_hot
    row startup_low_supply_hot, met on the schematic: 1.64328 us (at most 3) at ff_slow_passives_hot temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.805149 V (at most 1) at ff_slow_passives_hot
    row vbe_reverse, met on the schematic: 0.803781 V (at most 1) at ff_slow_passives_hot
    Not a sign-off. Schematic of bias, cascode_load, cmfb, input_switch, output_reset and 4 more; runs in build/crossings/loops_ff_slow_passives_hot/spec

CPU time of each run::

    cmfb       ff_slow_passives_hot                          7.7 s
    overload   ff_slow_passives_hot                         75.2 s
    startup    ff_slow_passives_hot                         42.0 s
    startup    ff_slow_passives_hot_temp_100_vdd_3.0        37.9 s

mismatch_tt
-----------

Command, 419 s wall::

    signoff sim signoff/laktrim.toml trim drift degen --corner tt --samples 24 --seed 3001 -j 6 --out /tmp/cross3/build/crossings/mismatch_tt

Output::

    trim tt mismatch: untrimmed_mv=-1.5098..2.6744(sigma 1.01), code=25..41(sigma 4.22), offset_mv=0.00095907..0.12978(sigma 0.0453)
    drift tt mismatch: code=25..41(sigma 4.22), offset_27_uv=-128.3..129.78(sigma 74.4), offset_0_uv=-119.14..113.99(sigma 67.2), offset_100_uv=-163.2..179.8(sigma 98.4), cold_uv_per_c=0.0596..0.70546(sigma 0.188), hot_uv_per_c=0.071378..0.80848(sigma 0.217)
    degen tt temp=0 mismatch: bit0_v=0.67918..0.71821(sigma 0.00975), bit1_v=0.66125..0.70261(sigma 0.00966), bit2_v=0.64585..0.68175(sigma 0.00966), bit3_v=0.63276..0.66639(sigma 0.00913), bit4_v=0.61418..0.65127(sigma 0.00915), bit5_v=0.59099..0.62721(sigma 0.00972), half_v=0.69821..0.73547(sigma 0.00946), master_v=0.59762..0.62414(sigma 0.0071), min_v=0.59099..0.62721(sigma 0.00972), master_margin_v=1.1322..1.1805(sigma 0.0135), rail_margin_v=0.451..0.5043(sigma 0.0136), widlar_in_margin_v=2.0644..2.0743(sigma 0.00207), widlar_out_margin_v=1.2435..1.2633(sigma 0.00638), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.451..0.5043(sigma 0.0136)
    degen tt temp=100 mismatch: bit0_v=0.92971..0.98222(sigma 0.013), bit1_v=0.90531..0.96062(sigma 0.0129), bit2_v=0.88365..0.93183(sigma 0.0128), bit3_v=0.86611..0.91076(sigma 0.0123), bit4_v=0.84149..0.89022(sigma 0.0121), bit5_v=0.81006..0.85816(sigma 0.013), half_v=0.95649..1.0062(sigma 0.0126), master_v=0.81879..0.85429(sigma 0.00961), min_v=0.81006..0.85816(sigma 0.013), master_margin_v=1.1322..1.1805(sigma 0.0135), rail_margin_v=0.451..0.5043(sigma 0.0136), widlar_in_margin_v=2.0644..2.0743(sigma 0.00207), widlar_out_margin_v=1.2435..1.2633(sigma 0.00638), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.451..0.5043(sigma 0.0136)
    degen tt mismatch: bit0_v=0.74623..0.78885(sigma 0.0106), bit1_v=0.72657..0.77165(sigma 0.0105), bit2_v=0.70951..0.74867(sigma 0.0105), bit3_v=0.69523..0.7318(sigma 0.00996), bit4_v=0.67534..0.71523(sigma 0.00994), bit5_v=0.64967..0.68906(sigma 0.0106), half_v=0.76732..0.80789(sigma 0.0103), master_v=0.65686..0.68581(sigma 0.00776), min_v=0.64967..0.68906(sigma 0.0106), master_margin_v=1.1322..1.1805(sigma 0.0135), rail_margin_v=0.451..0.5043(sigma 0.0136), widlar_in_margin_v=2.0644..2.0743(sigma 0.00207), widlar_out_margin_v=1.2435..1.2633(sigma 0.00638), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.451..0.5043(sigma 0.0136)
    degen tt: bit0_v=0.7628, bit1_v=0.74485, bit2_v=0.72669, bit3_v=0.70815, bit4_v=0.68884, bit5_v=0.66805, half_v=0.78065, master_v=0.66865, min_v=0.66805, master_margin_v=1.1629, rail_margin_v=0.48034, widlar_in_margin_v=2.0695, widlar_out_margin_v=1.2549, reference_margin_v=1.7205, mirror_margin_v=0.48034
    row offset_calibrated, met on the schematic: 0.12978 mV (at most 0.5) at tt sample 30010018; 24 values from 0.00095907 to 0.12978
    row drift_to_cold, met on the schematic: 0.705456 uV/C (at most 4) at tt sample 30010020; 24 values from 0.0596 to 0.70546
    row drift_to_hot, met on the schematic: 0.808475 uV/C (at most 4) at tt sample 30010020; 24 values from 0.071378 to 0.80848
    row offset_sigma_untrimmed, met on the schematic: 1.013216 mV (at most 2) at tt, sigma of 24 samples
    row degeneration, met on the schematic: 0.590988 V (at least 0.5) at tt temp=0 sample 30010021; 48 values from 0.59099 to 0.85816
    row degeneration_crossing, met on the schematic: 0.649672 V (at least 0.55) at tt sample 30010021; 24 values from 0.64967 to 0.68906
    row mirror_margin, met on the schematic: 0.480336 V (at least 0.3) at tt
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/mismatch_tt/spec

CPU time of each run::

    degen      tt                                            8.3 s
    degen      tt_sample_30010001                            9.2 s
    degen      tt_sample_30010002                            5.8 s
    degen      tt_sample_30010003                            5.5 s
    degen      tt_sample_30010004                            5.4 s
    degen      tt_sample_30010005                            6.7 s
    degen      tt_sample_30010006                            7.1 s
    degen      tt_sample_30010007                            7.4 s
    degen      tt_sample_30010008                            6.4 s
    degen      tt_sample_30010009                            7.8 s
    degen      tt_sample_30010010                            5.6 s
    degen      tt_sample_30010011                            5.5 s
    degen      tt_sample_30010012                            5.0 s
    degen      tt_sample_30010013                            5.8 s
    degen      tt_sample_30010014                            6.5 s
    degen      tt_sample_30010015                            6.3 s
    degen      tt_sample_30010016                            6.5 s
    degen      tt_sample_30010017                            6.2 s
    degen      tt_sample_30010018                            5.1 s
    degen      tt_sample_30010019                            6.6 s
    degen      tt_sample_30010020                            6.8 s
    degen      tt_sample_30010021                            8.2 s
    degen      tt_sample_30010022                            7.3 s
    degen      tt_sample_30010023                            7.8 s
    degen      tt_sample_30010024                           10.1 s
    degen      tt_temp_0_sample_30010001                     7.4 s
    degen      tt_temp_0_sample_30010002                    11.7 s
    degen      tt_temp_0_sample_30010003                    10.7 s
    degen      tt_temp_0_sample_30010004                     5.6 s
    degen      tt_temp_0_sample_30010005                    16.7 s
    degen      tt_temp_0_sample_30010006                     9.1 s
    degen      tt_temp_0_sample_30010007                     7.6 s
    degen      tt_temp_0_sample_30010008                    10.9 s
    degen      tt_temp_0_sample_30010009                     7.1 s
    degen      tt_temp_0_sample_30010010                     9.8 s
    degen      tt_temp_0_sample_30010011                     9.5 s
    degen      tt_temp_0_sample_30010012                     6.6 s
    degen      tt_temp_0_sample_30010013                     7.5 s
    degen      tt_temp_0_sample_30010014                     7.6 s
    degen      tt_temp_0_sample_30010015                     5.5 s
    degen      tt_temp_0_sample_30010016                     6.4 s
    degen      tt_temp_0_sample_30010017                     8.7 s
    degen      tt_temp_0_sample_30010018                     7.8 s
    degen      tt_temp_0_sample_30010019                     7.2 s
    degen      tt_temp_0_sample_30010020                     6.1 s
    degen      tt_temp_0_sample_30010021                     8.8 s
    degen      tt_temp_0_sample_30010022                    10.2 s
    degen      tt_temp_0_sample_30010023                     9.6 s
    degen      tt_temp_0_sample_30010024                     7.4 s
    degen      tt_temp_100_sample_30010001                   9.4 s
    degen      tt_temp_100_sample_30010002                   8.6 s
    degen      tt_temp_100_sample_30010003                   8.2 s
    degen      tt_temp_100_sample_30010004                   5.9 s
    degen      tt_temp_100_sample_30010005                   9.0 s
    degen      tt_temp_100_sample_30010006                  12.4 s
    degen      tt_temp_100_sample_30010007                   8.8 s
    degen      tt_temp_100_sample_30010008                   9.3 s
    degen      tt_temp_100_sample_30010009                   8.7 s
    degen      tt_temp_100_sample_30010010                   8.3 s
    degen      tt_temp_100_sample_30010011                   7.7 s
    degen      tt_temp_100_sample_30010012                   9.0 s
    degen      tt_temp_100_sample_30010013                   9.2 s
    degen      tt_temp_100_sample_30010014                   7.3 s
    degen      tt_temp_100_sample_30010015                   7.8 s
    degen      tt_temp_100_sample_30010016                   5.3 s
    degen      tt_temp_100_sample_30010017                   6.1 s
    degen      tt_temp_100_sample_30010018                   7.1 s
    degen      tt_temp_100_sample_30010019                   6.8 s
    degen      tt_temp_100_sample_30010020                   7.4 s
    degen      tt_temp_100_sample_30010021                   8.9 s
    degen      tt_temp_100_sample_30010022                   9.6 s
    degen      tt_temp_100_sample_30010023                   8.3 s
    degen      tt_temp_100_sample_30010024                   4.8 s
    drift      tt_sample_30010001                           48.0 s
    drift      tt_sample_30010002                           41.7 s
    drift      tt_sample_30010003                           31.0 s
    drift      tt_sample_30010004                           33.1 s
    drift      tt_sample_30010005                           39.9 s
    drift      tt_sample_30010006                           38.6 s
    drift      tt_sample_30010007                           44.5 s
    drift      tt_sample_30010008                           46.1 s
    drift      tt_sample_30010009                           46.0 s
    drift      tt_sample_30010010                           42.2 s
    drift      tt_sample_30010011                           33.6 s
    drift      tt_sample_30010012                           38.0 s
    drift      tt_sample_30010013                           40.4 s
    drift      tt_sample_30010014                           43.1 s
    drift      tt_sample_30010015                           41.5 s
    drift      tt_sample_30010016                           38.4 s
    drift      tt_sample_30010017                           44.9 s
    drift      tt_sample_30010018                           36.8 s
    drift      tt_sample_30010019                           40.3 s
    drift      tt_sample_30010020                           54.5 s
    drift      tt_sample_30010021                           38.3 s
    drift      tt_sample_30010022                           37.3 s
    drift      tt_sample_30010023                           39.8 s
    drift      tt_sample_30010024                           39.4 s
    trim       tt_sample_30010001                           32.1 s
    trim       tt_sample_30010002                           33.1 s
    trim       tt_sample_30010003                           28.0 s
    trim       tt_sample_30010004                           36.2 s
    trim       tt_sample_30010005                           32.1 s
    trim       tt_sample_30010006                           39.2 s
    trim       tt_sample_30010007                           38.8 s
    trim       tt_sample_30010008                           38.1 s
    trim       tt_sample_30010009                           44.0 s
    trim       tt_sample_30010010                           38.6 s
    trim       tt_sample_30010011                           23.2 s
    trim       tt_sample_30010012                           28.2 s
    trim       tt_sample_30010013                           33.6 s
    trim       tt_sample_30010014                           28.3 s
    trim       tt_sample_30010015                           33.3 s
    trim       tt_sample_30010016                           36.8 s
    trim       tt_sample_30010017                           38.7 s
    trim       tt_sample_30010018                           27.2 s
    trim       tt_sample_30010019                           35.0 s
    trim       tt_sample_30010020                           42.6 s
    trim       tt_sample_30010021                           33.8 s
    trim       tt_sample_30010022                           29.2 s
    trim       tt_sample_30010023                           51.5 s
    trim       tt_sample_30010024                           43.5 s

mismatch_slow_cold
------------------

Command, 434 s wall::

    signoff sim signoff/laktrim.toml trim drift degen --corner slow_cold --samples 24 --seed 3002 -j 6 --out /tmp/cross3/build/crossings/mismatch_slow_cold

Output::

    trim slow_cold mismatch: untrimmed_mv=-1.398..1.1554(sigma 0.624), code=25..36(sigma 3.08), offset_mv=0.0042361..0.11268(sigma 0.0353)
    drift slow_cold mismatch: code=25..36(sigma 3.08), offset_27_uv=-122.72..123.43(sigma 80.8), offset_0_uv=-105.86..112.68(sigma 73.9), offset_100_uv=-188.41..155.29(sigma 104), cold_uv_per_c=0.034926..0.81678(sigma 0.237), hot_uv_per_c=0.019329..0.94578(sigma 0.274)
    degen slow_cold temp=0 mismatch: bit0_v=0.69441..0.72686(sigma 0.00894), bit1_v=0.67768..0.71356(sigma 0.009), bit2_v=0.66325..0.69434(sigma 0.00956), bit3_v=0.64322..0.68201(sigma 0.0104), bit4_v=0.62757..0.65918(sigma 0.00914), bit5_v=0.60213..0.64168(sigma 0.0104), half_v=0.7094..0.74384(sigma 0.00902), master_v=0.60818..0.64228(sigma 0.00973), min_v=0.60213..0.64168(sigma 0.0104), master_margin_v=1.1157..1.1619(sigma 0.0134), rail_margin_v=0.36379..0.42455(sigma 0.014), widlar_in_margin_v=2.0513..2.0623(sigma 0.00265), widlar_out_margin_v=1.191..1.2134(sigma 0.00622), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36379..0.42455(sigma 0.014)
    degen slow_cold temp=100 mismatch: bit0_v=0.95023..0.99205(sigma 0.0116), bit1_v=0.92652..0.97301(sigma 0.0117), bit2_v=0.90719..0.94651(sigma 0.0126), bit3_v=0.87924..0.92963(sigma 0.0137), bit4_v=0.85865..0.90054(sigma 0.012), bit5_v=0.82512..0.87635(sigma 0.0137), half_v=0.9709..1.0169(sigma 0.0119), master_v=0.83426..0.87648(sigma 0.0127), min_v=0.82512..0.87635(sigma 0.0137), master_margin_v=1.1157..1.1619(sigma 0.0134), rail_margin_v=0.36379..0.42455(sigma 0.014), widlar_in_margin_v=2.0513..2.0623(sigma 0.00265), widlar_out_margin_v=1.191..1.2134(sigma 0.00622), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36379..0.42455(sigma 0.014)
    degen slow_cold mismatch: bit0_v=0.69441..0.72686(sigma 0.00894), bit1_v=0.67768..0.71356(sigma 0.009), bit2_v=0.66325..0.69434(sigma 0.00956), bit3_v=0.64322..0.68201(sigma 0.0104), bit4_v=0.62757..0.65918(sigma 0.00914), bit5_v=0.60213..0.64168(sigma 0.0104), half_v=0.7094..0.74384(sigma 0.00902), master_v=0.60818..0.64228(sigma 0.00973), min_v=0.60213..0.64168(sigma 0.0104), master_margin_v=1.1157..1.1619(sigma 0.0134), rail_margin_v=0.36379..0.42455(sigma 0.014), widlar_in_margin_v=2.0513..2.0623(sigma 0.00265), widlar_out_margin_v=1.191..1.2134(sigma 0.00622), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36379..0.42455(sigma 0.014)
    degen slow_cold: bit0_v=0.70989, bit1_v=0.69357, bit2_v=0.67702, bit3_v=0.66003, bit4_v=0.64218, bit5_v=0.62266, half_v=0.7261, master_v=0.62318, min_v=0.62266, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    row offset_calibrated, met on the schematic: 0.112682 mV (at most 0.5) at slow_cold sample 30020011; 24 values from 0.0042361 to 0.11268
    row drift_to_cold, met on the schematic: 0.816778 uV/C (at most 4) at slow_cold sample 30020019; 24 values from 0.034926 to 0.81678
    row drift_to_hot, met on the schematic: 0.945781 uV/C (at most 4) at slow_cold sample 30020022; 24 values from 0.019329 to 0.94578
    row offset_sigma_untrimmed, met on the schematic: 0.6236255 mV (at most 2) at slow_cold, sigma of 24 samples
    row degeneration, met on the schematic: 0.602133 V (at least 0.5) at slow_cold temp=0 sample 30020019; 48 values from 0.60213 to 0.87635
    row degeneration_crossing, met on the schematic: 0.602133 V (at least 0.55) at slow_cold sample 30020019; 24 values from 0.60213 to 0.64168
    row mirror_margin, met on the schematic: 0.394698 V (at least 0.3) at slow_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/mismatch_slow_cold/spec

CPU time of each run::

    degen      slow_cold                                     9.1 s
    degen      slow_cold_sample_30020001                    10.7 s
    degen      slow_cold_sample_30020002                     9.9 s
    degen      slow_cold_sample_30020003                     7.9 s
    degen      slow_cold_sample_30020004                    13.0 s
    degen      slow_cold_sample_30020005                    11.9 s
    degen      slow_cold_sample_30020006                     8.5 s
    degen      slow_cold_sample_30020007                    10.2 s
    degen      slow_cold_sample_30020008                     8.4 s
    degen      slow_cold_sample_30020009                    10.2 s
    degen      slow_cold_sample_30020010                    10.1 s
    degen      slow_cold_sample_30020011                    12.3 s
    degen      slow_cold_sample_30020012                    11.5 s
    degen      slow_cold_sample_30020013                    12.2 s
    degen      slow_cold_sample_30020014                    11.2 s
    degen      slow_cold_sample_30020015                    11.4 s
    degen      slow_cold_sample_30020016                     6.4 s
    degen      slow_cold_sample_30020017                     6.8 s
    degen      slow_cold_sample_30020018                     8.7 s
    degen      slow_cold_sample_30020019                     7.4 s
    degen      slow_cold_sample_30020020                    10.7 s
    degen      slow_cold_sample_30020021                     9.7 s
    degen      slow_cold_sample_30020022                    10.5 s
    degen      slow_cold_sample_30020023                    10.5 s
    degen      slow_cold_sample_30020024                     7.3 s
    degen      slow_cold_temp_0_sample_30020001             10.1 s
    degen      slow_cold_temp_0_sample_30020002             14.1 s
    degen      slow_cold_temp_0_sample_30020003              7.6 s
    degen      slow_cold_temp_0_sample_30020004             11.6 s
    degen      slow_cold_temp_0_sample_30020005              9.2 s
    degen      slow_cold_temp_0_sample_30020006             11.2 s
    degen      slow_cold_temp_0_sample_30020007             13.5 s
    degen      slow_cold_temp_0_sample_30020008             11.8 s
    degen      slow_cold_temp_0_sample_30020009             10.7 s
    degen      slow_cold_temp_0_sample_30020010             11.3 s
    degen      slow_cold_temp_0_sample_30020011             11.7 s
    degen      slow_cold_temp_0_sample_30020012             11.3 s
    degen      slow_cold_temp_0_sample_30020013             11.7 s
    degen      slow_cold_temp_0_sample_30020014             10.6 s
    degen      slow_cold_temp_0_sample_30020015              7.8 s
    degen      slow_cold_temp_0_sample_30020016              8.7 s
    degen      slow_cold_temp_0_sample_30020017              9.3 s
    degen      slow_cold_temp_0_sample_30020018             11.2 s
    degen      slow_cold_temp_0_sample_30020019              9.2 s
    degen      slow_cold_temp_0_sample_30020020             10.6 s
    degen      slow_cold_temp_0_sample_30020021              7.5 s
    degen      slow_cold_temp_0_sample_30020022             11.4 s
    degen      slow_cold_temp_0_sample_30020023             11.1 s
    degen      slow_cold_temp_0_sample_30020024              6.8 s
    degen      slow_cold_temp_100_sample_30020001            8.2 s
    degen      slow_cold_temp_100_sample_30020002           12.2 s
    degen      slow_cold_temp_100_sample_30020003            8.0 s
    degen      slow_cold_temp_100_sample_30020004           10.5 s
    degen      slow_cold_temp_100_sample_30020005            7.9 s
    degen      slow_cold_temp_100_sample_30020006           14.8 s
    degen      slow_cold_temp_100_sample_30020007           12.0 s
    degen      slow_cold_temp_100_sample_30020008            9.3 s
    degen      slow_cold_temp_100_sample_30020009            7.7 s
    degen      slow_cold_temp_100_sample_30020010           10.9 s
    degen      slow_cold_temp_100_sample_30020011            9.1 s
    degen      slow_cold_temp_100_sample_30020012            8.7 s
    degen      slow_cold_temp_100_sample_30020013            9.3 s
    degen      slow_cold_temp_100_sample_30020014            9.4 s
    degen      slow_cold_temp_100_sample_30020015           10.2 s
    degen      slow_cold_temp_100_sample_30020016            6.4 s
    degen      slow_cold_temp_100_sample_30020017           11.3 s
    degen      slow_cold_temp_100_sample_30020018            8.3 s
    degen      slow_cold_temp_100_sample_30020019            7.5 s
    degen      slow_cold_temp_100_sample_30020020           10.1 s
    degen      slow_cold_temp_100_sample_30020021            7.7 s
    degen      slow_cold_temp_100_sample_30020022           14.1 s
    degen      slow_cold_temp_100_sample_30020023           11.9 s
    degen      slow_cold_temp_100_sample_30020024           11.3 s
    drift      slow_cold_sample_30020001                    42.1 s
    drift      slow_cold_sample_30020002                    37.8 s
    drift      slow_cold_sample_30020003                    39.6 s
    drift      slow_cold_sample_30020004                    42.5 s
    drift      slow_cold_sample_30020005                    35.5 s
    drift      slow_cold_sample_30020006                    32.0 s
    drift      slow_cold_sample_30020007                    34.0 s
    drift      slow_cold_sample_30020008                    45.6 s
    drift      slow_cold_sample_30020009                    45.3 s
    drift      slow_cold_sample_30020010                    46.1 s
    drift      slow_cold_sample_30020011                    46.6 s
    drift      slow_cold_sample_30020012                    37.3 s
    drift      slow_cold_sample_30020013                    42.5 s
    drift      slow_cold_sample_30020014                    36.1 s
    drift      slow_cold_sample_30020015                    36.1 s
    drift      slow_cold_sample_30020016                    40.1 s
    drift      slow_cold_sample_30020017                    34.5 s
    drift      slow_cold_sample_30020018                    39.2 s
    drift      slow_cold_sample_30020019                    41.2 s
    drift      slow_cold_sample_30020020                    39.4 s
    drift      slow_cold_sample_30020021                    35.5 s
    drift      slow_cold_sample_30020022                    39.9 s
    drift      slow_cold_sample_30020023                    44.2 s
    drift      slow_cold_sample_30020024                    49.2 s
    trim       slow_cold_sample_30020001                    31.8 s
    trim       slow_cold_sample_30020002                    35.8 s
    trim       slow_cold_sample_30020003                    36.8 s
    trim       slow_cold_sample_30020004                    32.8 s
    trim       slow_cold_sample_30020005                    31.8 s
    trim       slow_cold_sample_30020006                    26.8 s
    trim       slow_cold_sample_30020007                    38.5 s
    trim       slow_cold_sample_30020008                    33.3 s
    trim       slow_cold_sample_30020009                    34.7 s
    trim       slow_cold_sample_30020010                    33.5 s
    trim       slow_cold_sample_30020011                    33.7 s
    trim       slow_cold_sample_30020012                    37.9 s
    trim       slow_cold_sample_30020013                    26.4 s
    trim       slow_cold_sample_30020014                    31.6 s
    trim       slow_cold_sample_30020015                    35.2 s
    trim       slow_cold_sample_30020016                    30.9 s
    trim       slow_cold_sample_30020017                    24.4 s
    trim       slow_cold_sample_30020018                    29.5 s
    trim       slow_cold_sample_30020019                    27.5 s
    trim       slow_cold_sample_30020020                    37.0 s
    trim       slow_cold_sample_30020021                    36.8 s
    trim       slow_cold_sample_30020022                    30.3 s
    trim       slow_cold_sample_30020023                    39.6 s
    trim       slow_cold_sample_30020024                    30.2 s

mismatch_fast_hot
-----------------

Command, 429 s wall::

    signoff sim signoff/laktrim.toml trim drift degen --corner fast_hot --samples 24 --seed 3003 -j 6 --out /tmp/cross3/build/crossings/mismatch_fast_hot

Output::

    trim fast_hot mismatch: untrimmed_mv=-1.8262..2.9616(sigma 1.33), code=25..41(sigma 4.47), offset_mv=0.018708..0.18641(sigma 0.0465)
    drift fast_hot mismatch: code=25..41(sigma 4.52), offset_27_uv=-142.71..122.85(sigma 92.2), offset_0_uv=-135.08..111.01(sigma 84.6), offset_100_uv=-184.71..176.1(sigma 117), cold_uv_per_c=0.0085185..0.63844(sigma 0.193), hot_uv_per_c=0.02574..0.74535(sigma 0.229)
    degen fast_hot temp=0 mismatch: bit0_v=0.65694..0.69066(sigma 0.00821), bit1_v=0.64146..0.67244(sigma 0.00738), bit2_v=0.62536..0.65802(sigma 0.00832), bit3_v=0.60211..0.6419(sigma 0.00886), bit4_v=0.58806..0.61941(sigma 0.00791), bit5_v=0.56741..0.60602(sigma 0.00873), half_v=0.66991..0.70187(sigma 0.00773), master_v=0.57059..0.6092(sigma 0.00767), min_v=0.56741..0.60602(sigma 0.00873), master_margin_v=1.1662..1.2158(sigma 0.0114), rail_margin_v=0.53514..0.59417(sigma 0.0132), widlar_in_margin_v=2.0764..2.0853(sigma 0.00211), widlar_out_margin_v=1.2946..1.3177(sigma 0.00667), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53514..0.59417(sigma 0.0132)
    degen fast_hot temp=100 mismatch: bit0_v=0.90357..0.94625(sigma 0.0109), bit1_v=0.8821..0.92179(sigma 0.00961), bit2_v=0.85927..0.90104(sigma 0.0109), bit3_v=0.82776..0.87882(sigma 0.0116), bit4_v=0.80856..0.84878(sigma 0.0104), bit5_v=0.78067..0.83067(sigma 0.0115), half_v=0.92156..0.9618(sigma 0.0102), master_v=0.78495..0.83427(sigma 0.00996), min_v=0.78067..0.83067(sigma 0.0115), master_margin_v=1.1662..1.2158(sigma 0.0114), rail_margin_v=0.53514..0.59417(sigma 0.0132), widlar_in_margin_v=2.0764..2.0853(sigma 0.00211), widlar_out_margin_v=1.2946..1.3177(sigma 0.00667), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53514..0.59417(sigma 0.0132)
    degen fast_hot mismatch: bit0_v=0.90357..0.94625(sigma 0.0109), bit1_v=0.8821..0.92179(sigma 0.00961), bit2_v=0.85927..0.90104(sigma 0.0109), bit3_v=0.82776..0.87882(sigma 0.0116), bit4_v=0.80856..0.84878(sigma 0.0104), bit5_v=0.78067..0.83067(sigma 0.0115), half_v=0.92156..0.9618(sigma 0.0102), master_v=0.78495..0.83427(sigma 0.00996), min_v=0.78067..0.83067(sigma 0.0115), master_margin_v=1.1662..1.2158(sigma 0.0114), rail_margin_v=0.53514..0.59417(sigma 0.0132), widlar_in_margin_v=2.0764..2.0853(sigma 0.00211), widlar_out_margin_v=1.2946..1.3177(sigma 0.00667), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53514..0.59417(sigma 0.0132)
    degen fast_hot: bit0_v=0.92573, bit1_v=0.90324, bit2_v=0.88055, bit3_v=0.85752, bit4_v=0.83378, bit5_v=0.80869, half_v=0.94814, master_v=0.80949, min_v=0.80869, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    row offset_calibrated, met on the schematic: 0.186409 mV (at most 0.5) at fast_hot sample 30030020; 24 values from 0.018708 to 0.18641
    row drift_to_cold, met on the schematic: 0.638441 uV/C (at most 4) at fast_hot sample 30030023; 24 values from 0.0085185 to 0.63844
    row drift_to_hot, met on the schematic: 0.745347 uV/C (at most 4) at fast_hot sample 30030023; 24 values from 0.02574 to 0.74535
    row offset_sigma_untrimmed, met on the schematic: 1.334285 mV (at most 2) at fast_hot, sigma of 24 samples
    row degeneration, met on the schematic: 0.567407 V (at least 0.5) at fast_hot temp=0 sample 30030022; 48 values from 0.56741 to 0.83067
    row degeneration_crossing, met on the schematic: 0.780668 V (at least 0.55) at fast_hot sample 30030022; 24 values from 0.78067 to 0.83067
    row mirror_margin, met on the schematic: 0.564036 V (at least 0.3) at fast_hot
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/mismatch_fast_hot/spec

CPU time of each run::

    degen      fast_hot                                     10.3 s
    degen      fast_hot_sample_30030001                      7.2 s
    degen      fast_hot_sample_30030002                      8.0 s
    degen      fast_hot_sample_30030003                      4.9 s
    degen      fast_hot_sample_30030004                      9.2 s
    degen      fast_hot_sample_30030005                      8.0 s
    degen      fast_hot_sample_30030006                     10.5 s
    degen      fast_hot_sample_30030007                      5.9 s
    degen      fast_hot_sample_30030008                      7.3 s
    degen      fast_hot_sample_30030009                      8.6 s
    degen      fast_hot_sample_30030010                      8.3 s
    degen      fast_hot_sample_30030011                     10.1 s
    degen      fast_hot_sample_30030012                      9.8 s
    degen      fast_hot_sample_30030013                      8.8 s
    degen      fast_hot_sample_30030014                      6.2 s
    degen      fast_hot_sample_30030015                      8.9 s
    degen      fast_hot_sample_30030016                     12.3 s
    degen      fast_hot_sample_30030017                      7.7 s
    degen      fast_hot_sample_30030018                      6.5 s
    degen      fast_hot_sample_30030019                      8.2 s
    degen      fast_hot_sample_30030020                      6.7 s
    degen      fast_hot_sample_30030021                      9.0 s
    degen      fast_hot_sample_30030022                     13.0 s
    degen      fast_hot_sample_30030023                      7.0 s
    degen      fast_hot_sample_30030024                      6.3 s
    degen      fast_hot_temp_0_sample_30030001               6.9 s
    degen      fast_hot_temp_0_sample_30030002              10.3 s
    degen      fast_hot_temp_0_sample_30030003               5.2 s
    degen      fast_hot_temp_0_sample_30030004               9.0 s
    degen      fast_hot_temp_0_sample_30030005               8.9 s
    degen      fast_hot_temp_0_sample_30030006               7.3 s
    degen      fast_hot_temp_0_sample_30030007               6.0 s
    degen      fast_hot_temp_0_sample_30030008               7.4 s
    degen      fast_hot_temp_0_sample_30030009               6.9 s
    degen      fast_hot_temp_0_sample_30030010               6.2 s
    degen      fast_hot_temp_0_sample_30030011               8.7 s
    degen      fast_hot_temp_0_sample_30030012               6.7 s
    degen      fast_hot_temp_0_sample_30030013               6.3 s
    degen      fast_hot_temp_0_sample_30030014               4.7 s
    degen      fast_hot_temp_0_sample_30030015               5.5 s
    degen      fast_hot_temp_0_sample_30030016               8.2 s
    degen      fast_hot_temp_0_sample_30030017               6.6 s
    degen      fast_hot_temp_0_sample_30030018               5.5 s
    degen      fast_hot_temp_0_sample_30030019               6.3 s
    degen      fast_hot_temp_0_sample_30030020               6.2 s
    degen      fast_hot_temp_0_sample_30030021               7.3 s
    degen      fast_hot_temp_0_sample_30030022              10.6 s
    degen      fast_hot_temp_0_sample_30030023               3.6 s
    degen      fast_hot_temp_0_sample_30030024               9.6 s
    degen      fast_hot_temp_100_sample_30030001             7.5 s
    degen      fast_hot_temp_100_sample_30030002             7.5 s
    degen      fast_hot_temp_100_sample_30030003             4.7 s
    degen      fast_hot_temp_100_sample_30030004            10.1 s
    degen      fast_hot_temp_100_sample_30030005             5.4 s
    degen      fast_hot_temp_100_sample_30030006             6.9 s
    degen      fast_hot_temp_100_sample_30030007             5.4 s
    degen      fast_hot_temp_100_sample_30030008             9.3 s
    degen      fast_hot_temp_100_sample_30030009             9.9 s
    degen      fast_hot_temp_100_sample_30030010             7.8 s
    degen      fast_hot_temp_100_sample_30030011             8.3 s
    degen      fast_hot_temp_100_sample_30030012             7.7 s
    degen      fast_hot_temp_100_sample_30030013             7.3 s
    degen      fast_hot_temp_100_sample_30030014             9.0 s
    degen      fast_hot_temp_100_sample_30030015             6.5 s
    degen      fast_hot_temp_100_sample_30030016             9.8 s
    degen      fast_hot_temp_100_sample_30030017             6.9 s
    degen      fast_hot_temp_100_sample_30030018             7.1 s
    degen      fast_hot_temp_100_sample_30030019             7.2 s
    degen      fast_hot_temp_100_sample_30030020             9.4 s
    degen      fast_hot_temp_100_sample_30030021             9.2 s
    degen      fast_hot_temp_100_sample_30030022             8.4 s
    degen      fast_hot_temp_100_sample_30030023             6.4 s
    degen      fast_hot_temp_100_sample_30030024             8.7 s
    drift      fast_hot_sample_30030001                     37.8 s
    drift      fast_hot_sample_30030002                     50.4 s
    drift      fast_hot_sample_30030003                     38.2 s
    drift      fast_hot_sample_30030004                     46.4 s
    drift      fast_hot_sample_30030005                     39.7 s
    drift      fast_hot_sample_30030006                     49.4 s
    drift      fast_hot_sample_30030007                     43.9 s
    drift      fast_hot_sample_30030008                     32.8 s
    drift      fast_hot_sample_30030009                     42.5 s
    drift      fast_hot_sample_30030010                     42.8 s
    drift      fast_hot_sample_30030011                     37.6 s
    drift      fast_hot_sample_30030012                     37.5 s
    drift      fast_hot_sample_30030013                     38.4 s
    drift      fast_hot_sample_30030014                     39.1 s
    drift      fast_hot_sample_30030015                     39.1 s
    drift      fast_hot_sample_30030016                     33.2 s
    drift      fast_hot_sample_30030017                     35.4 s
    drift      fast_hot_sample_30030018                     31.0 s
    drift      fast_hot_sample_30030019                     33.4 s
    drift      fast_hot_sample_30030020                     47.2 s
    drift      fast_hot_sample_30030021                     37.7 s
    drift      fast_hot_sample_30030022                     30.8 s
    drift      fast_hot_sample_30030023                     37.8 s
    drift      fast_hot_sample_30030024                     28.1 s
    trim       fast_hot_sample_30030001                     42.9 s
    trim       fast_hot_sample_30030002                     39.9 s
    trim       fast_hot_sample_30030003                     36.9 s
    trim       fast_hot_sample_30030004                     32.8 s
    trim       fast_hot_sample_30030005                     40.9 s
    trim       fast_hot_sample_30030006                     40.9 s
    trim       fast_hot_sample_30030007                     34.4 s
    trim       fast_hot_sample_30030008                     40.7 s
    trim       fast_hot_sample_30030009                     47.1 s
    trim       fast_hot_sample_30030010                     40.2 s
    trim       fast_hot_sample_30030011                     38.0 s
    trim       fast_hot_sample_30030012                     37.6 s
    trim       fast_hot_sample_30030013                     41.7 s
    trim       fast_hot_sample_30030014                     45.4 s
    trim       fast_hot_sample_30030015                     40.6 s
    trim       fast_hot_sample_30030016                     45.1 s
    trim       fast_hot_sample_30030017                     37.3 s
    trim       fast_hot_sample_30030018                     31.8 s
    trim       fast_hot_sample_30030019                     43.3 s
    trim       fast_hot_sample_30030020                     45.8 s
    trim       fast_hot_sample_30030021                     36.5 s
    trim       fast_hot_sample_30030022                     42.0 s
    trim       fast_hot_sample_30030023                     41.6 s
    trim       fast_hot_sample_30030024                     35.3 s

system_slow_cold
----------------

Command, 361 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner slow_cold --samples 3 --seed 4001 -j 6 --out /tmp/cross3/build/crossings/system_slow_cold

Output::

    system slow_cold: offset_v=1.3926e-05, offset_mv=0.013926, code_t0=3.6275e-09, code_t1=3.6275e-09, code_t2=3.6275e-09, code_t3=3.6275e-09, code_t4=3.6275e-09, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.85996
    system slow_cold mismatch: offset_v=-2.0069e-05..5.2731e-05(sigma 3.98e-05), offset_mv=0.011472..0.052731(sigma 0.0218), code_t0=3.5734e-09..1.08(sigma 0.624), code_t1=1.08, code_t2=3.6382e-09..3.8163e-09(sigma 9.21e-11), code_t3=3.4806e-09..3.7179e-09(sigma 1.22e-10), code_t4=3.3381e-09..3.5258e-09(sigma 1e-10), code_t5=1.08, code=34..35(sigma 0.577), cal_cycles=51, vce_max_v=0.85885..0.86432(sigma 0.003)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at slow_cold
    row hbt_vce, met on the schematic: 0.859962 V (at most 1.2) at slow_cold
    row whole_circuit_typical, met on the schematic: 0.0527312 mV (at most 0.5) at slow_cold sample 40010003; 3 values from 0.011472 to 0.052731
    row whole_circuit_corners, met on the schematic: 0.0139264 mV (at most 0.5) at slow_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 5 more; runs in build/crossings/system_slow_cold/spec

CPU time of each run::

    system     slow_cold                                   326.3 s
    system     slow_cold_sample_40010001                   338.4 s
    system     slow_cold_sample_40010002                   352.5 s
    system     slow_cold_sample_40010003                   345.5 s

system_ff_hot_low
-----------------

Command, 425 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ff_hot_low --samples 3 --seed 4002 -j 6 --out /tmp/cross3/build/crossings/system_ff_hot_low

Output::

    system ff_hot_low: offset_v=2.1861e-05, offset_mv=0.021861, code_t0=7.9912e-06, code_t1=7.9912e-06, code_t2=7.9912e-06, code_t3=7.9912e-06, code_t4=7.9912e-06, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.74627
    system ff_hot_low mismatch: offset_v=-0.00017094..0.00012263(sigma 0.000157), offset_mv=0.12021..0.17094(sigma 0.0286), code_t0=8.4347e-06..1.08(sigma 0.624), code_t1=7.6053e-06..1.08(sigma 0.624), code_t2=7.9378e-06..1.08(sigma 0.624), code_t3=8.2779e-06..1.08(sigma 0.624), code_t4=7.3496e-06..1.08(sigma 0.624), code_t5=7.1545e-06..1.08(sigma 0.624), code=29..34(sigma 2.65), cal_cycles=51, vce_max_v=0.74825..0.75121(sigma 0.00151)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ff_hot_low
    row hbt_vce, met on the schematic: 0.746271 V (at most 1.2) at ff_hot_low
    row whole_circuit_typical, met on the schematic: 0.170942 mV (at most 0.5) at ff_hot_low sample 40020001; 3 values from 0.12021 to 0.17094
    row whole_circuit_corners, met on the schematic: 0.0218607 mV (at most 0.5) at ff_hot_low
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 5 more; runs in build/crossings/system_ff_hot_low/spec

CPU time of each run::

    system     ff_hot_low                                  389.4 s
    system     ff_hot_low_sample_40020001                  357.1 s
    system     ff_hot_low_sample_40020002                  408.6 s
    system     ff_hot_low_sample_40020003                  415.6 s

system_ss_hot_low
-----------------

Command, 418 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ss_hot_low --samples 3 --seed 4003 -j 6 --out /tmp/cross3/build/crossings/system_ss_hot_low

Output::

    system ss_hot_low: offset_v=1.3304e-05, offset_mv=0.013304, code_t0=1.9326e-07, code_t1=1.9326e-07, code_t2=1.9326e-07, code_t3=1.9326e-07, code_t4=1.9326e-07, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.76637
    system ss_hot_low mismatch: offset_v=-0.0001..0.00015375(sigma 0.000135), offset_mv=0.054342..0.15375(sigma 0.0498), code_t0=1.8662e-07..1.08(sigma 0.624), code_t1=1.84e-07..2.0504e-07(sigma 1.19e-08), code_t2=1.9923e-07..1.08(sigma 0.624), code_t3=1.8944e-07..1.08(sigma 0.624), code_t4=1.551e-07..1.08(sigma 0.624), code_t5=1.8242e-07..1.08(sigma 0.624), code=28..37(sigma 4.51), cal_cycles=51, vce_max_v=0.76957..0.77562(sigma 0.00305)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ss_hot_low
    row hbt_vce, met on the schematic: 0.766369 V (at most 1.2) at ss_hot_low
    row whole_circuit_typical, met on the schematic: 0.153746 mV (at most 0.5) at ss_hot_low sample 40030001; 3 values from 0.054342 to 0.15375
    row whole_circuit_corners, met on the schematic: 0.0133044 mV (at most 0.5) at ss_hot_low
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 5 more; runs in build/crossings/system_ss_hot_low/spec

CPU time of each run::

    system     ss_hot_low                                  409.6 s
    system     ss_hot_low_sample_40030001                  383.4 s
    system     ss_hot_low_sample_40030002                  406.6 s
    system     ss_hot_low_sample_40030003                  358.2 s

system_ss_fast_passives_cold
----------------------------

Command, 431 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ss_fast_passives_cold --samples 3 --seed 4004 -j 6 --out /tmp/cross3/build/crossings/system_ss_fast_passives_cold

Output::

    system ss_fast_passives_cold: offset_v=1.8287e-05, offset_mv=0.018287, code_t0=3.6277e-09, code_t1=3.6277e-09, code_t2=3.6277e-09, code_t3=3.6277e-09, code_t4=3.6277e-09, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.8453
    system ss_fast_passives_cold mismatch: offset_v=-9.9619e-05..9.4552e-05(sigma 9.85e-05), offset_mv=0.026412..0.099619(sigma 0.0409), code_t0=3.5035e-09..1.08(sigma 0.624), code_t1=3.5999e-09..1.08(sigma 0.624), code_t2=3.84e-09..1.08(sigma 0.624), code_t3=3.4971e-09..1.08(sigma 0.624), code_t4=3.692e-09..1.08(sigma 0.624), code_t5=3.6425e-09..1.08(sigma 0.624), code=28..33(sigma 2.52), cal_cycles=51, vce_max_v=0.84575..0.84787(sigma 0.00107)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ss_fast_passives_cold
    row hbt_vce, met on the schematic: 0.845297 V (at most 1.2) at ss_fast_passives_cold
    row whole_circuit_typical, met on the schematic: 0.0996193 mV (at most 0.5) at ss_fast_passives_cold sample 40040001; 3 values from 0.026412 to 0.099619
    row whole_circuit_corners, met on the schematic: 0.0182873 mV (at most 0.5) at ss_fast_passives_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 5 more; runs in build/crossings/system_ss_fast_passives_cold/spec

CPU time of each run::

    system     ss_fast_passives_cold                       386.3 s
    system     ss_fast_passives_cold_sample_40040001       404.5 s
    system     ss_fast_passives_cold_sample_40040002       421.6 s
    system     ss_fast_passives_cold_sample_40040003       418.6 s

system_ff_slow_passives_hot
---------------------------

Command, 391 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ff_slow_passives_hot --samples 3 --seed 4005 -j 6 --out /tmp/cross3/build/crossings/system_ff_slow_passives_hot

Output::

    system ff_slow_passives_hot: offset_v=1.1526e-05, offset_mv=0.011526, code_t0=7.6835e-06, code_t1=7.6835e-06, code_t2=7.6835e-06, code_t3=7.6835e-06, code_t4=7.6835e-06, code_t5=1.32, code=32, cal_cycles=51, vce_max_v=0.76943
    system ff_slow_passives_hot mismatch: offset_v=-0.00012147..9.9838e-05(sigma 0.000113), offset_mv=0.050071..0.12147(sigma 0.0366), code_t0=8.782e-06..1.32(sigma 0.762), code_t1=8.2499e-06..1.32(sigma 0.762), code_t2=8.2748e-06..1.32(sigma 0.762), code_t3=6.9357e-06..1.32(sigma 0.762), code_t4=8.3403e-06..1.32(sigma 0.762), code_t5=7.3727e-06..1.32(sigma 0.762), code=28..34(sigma 3.21), cal_cycles=51, vce_max_v=0.76733..0.76955(sigma 0.00113)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ff_slow_passives_hot
    row hbt_vce, met on the schematic: 0.769433 V (at most 1.2) at ff_slow_passives_hot
    row whole_circuit_typical, met on the schematic: 0.121467 mV (at most 0.5) at ff_slow_passives_hot sample 40050002; 3 values from 0.050071 to 0.12147
    row whole_circuit_corners, met on the schematic: 0.0115259 mV (at most 0.5) at ff_slow_passives_hot
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 5 more; runs in build/crossings/system_ff_slow_passives_hot/spec

CPU time of each run::

    system     ff_slow_passives_hot                        364.9 s
    system     ff_slow_passives_hot_sample_40050001        384.0 s
    system     ff_slow_passives_hot_sample_40050002        365.9 s
    system     ff_slow_passives_hot_sample_40050003        367.9 s
