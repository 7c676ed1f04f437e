Crossings
=========

Written by scripts/crossings.tcl (`make crossings`), which ran each job
below, starting on 2026-12-25 at commit 24d4751.
Each job is one signoff sim; its output is quoted whole, so every
figure is here, met or not. A row that a job names was judged at the
job's own corner. CPU time is the user and system time of each
ngspice run, sampled once a second while it ran.

short_slow_cold
---------------

Command, 30 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner slow_cold --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_slow_cold

Output::

    ac slow_cold vicm=-0.1: dc_gain_db=77.466..77.466, ugb=1.1491e+08, phase_ugb=-107.46, ugb_mhz=114.91, pm_deg=72.544
    ac slow_cold vicm=0.0: dc_gain_db=77.496..77.496, ugb=1.1501e+08, phase_ugb=-107.3, ugb_mhz=115.01, pm_deg=72.698
    ac slow_cold vicm=0.1: dc_gain_db=77.512..77.512, ugb=1.1506e+08, phase_ugb=-107.22, ugb_mhz=115.06, pm_deg=72.781
    degen slow_cold vicm=-0.1: bit0_v=0.7099, bit1_v=0.69358, bit2_v=0.67703, bit3_v=0.66005, bit4_v=0.64221, bit5_v=0.62272, half_v=0.72611, master_v=0.62318, min_v=0.62272, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen slow_cold vicm=0.0: bit0_v=0.70989, bit1_v=0.69357, bit2_v=0.67702, bit3_v=0.66003, bit4_v=0.64218, bit5_v=0.62266, half_v=0.7261, master_v=0.62318, min_v=0.62266, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen slow_cold vicm=0.1: bit0_v=0.70987, bit1_v=0.69355, bit2_v=0.67699, bit3_v=0.65999, bit4_v=0.6421, bit5_v=0.62252, half_v=0.72608, master_v=0.62318, min_v=0.62252, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    trim slow_cold vicm=-0.1: untrimmed_mv=0.013691, code=32, offset_mv=0.013691
    trim slow_cold vicm=0.0: untrimmed_mv=0.013926, code=32, offset_mv=0.013926
    trim slow_cold vicm=0.1: untrimmed_mv=0.014406, code=32, offset_mv=0.014406
    row dc_gain, met on the schematic: 77.4658 dB (at least 66) at slow_cold vicm=-0.1; 6 values from 77.466 to 77.512
    row unity_gain_bandwidth, met on the schematic: 114.911 MHz (at least 40) at slow_cold vicm=-0.1; 3 values from 114.91 to 115.06
    row phase_margin, met on the schematic: 72.544 deg (at least 55) at slow_cold vicm=-0.1; 3 values from 72.544 to 72.781
    row mirror_margin, met on the schematic: 0.394698 V (at least 0.3) at slow_cold vicm=-0.1; 3 values from 0.3947 to 0.3947
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/short_slow_cold/spec

CPU time of each run::

    ac         slow_cold_vicm_-0.1                           7.4 s
    ac         slow_cold_vicm_0.0                            6.4 s
    ac         slow_cold_vicm_0.1                            4.3 s
    degen      slow_cold_vicm_-0.1                           5.4 s
    degen      slow_cold_vicm_0.0                            7.4 s
    degen      slow_cold_vicm_0.1                            5.4 s
    trim       slow_cold_vicm_-0.1                          18.2 s
    trim       slow_cold_vicm_0.0                           19.5 s
    trim       slow_cold_vicm_0.1                           16.3 s

loops_slow_cold
---------------

Command, 65 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner slow_cold --samples 0 -j 6 --out /work/main/build/crossings/loops_slow_cold

Output::

    cmfb slow_cold: loop_dc_db=68.509, cm_ugb=1.2757e+07, cm_phase=-108.01, pm_deg=71.99
    startup slow_cold: cm_end=-0.83513, cm_offset_mv=0.83513, settle_us=1.9419
    startup slow_cold temp=100 vdd=3.0: cm_end=0.54594, cm_offset_mv=0.54594, settle_us=1.649
    overload slow_cold: rev1_max=0.62833, rev2_max=0.62839, spread_max=0.87535, vbe_reverse_max_v=0.87535, inp_ma_max=2.0793, inn_ma_max=2.0793, vce_max_v=0.87535
    row cmfb_phase_margin, met on the schematic: 71.9899 deg (at least 45) at slow_cold
    row startup, met on the schematic: 1.94192 us (at most 3) at slow_cold
    row startup_low_supply_hot, met on the schematic: 1.64897 us (at most 3) at slow_cold temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.875346 V (at most 1) at slow_cold
    row vbe_reverse, met on the schematic: 0.875346 V (at most 1) at slow_cold
    Not a sign-off. Schematic of bias, cascode_load, cmfb, input_switch, output_reset and 4 more; runs in build/crossings/loops_slow_cold/spec

CPU time of each run::

    cmfb       slow_cold                                     5.2 s
    overload   slow_cold                                    59.6 s
    startup    slow_cold                                    34.5 s
    startup    slow_cold_temp_100_vdd_3.0                   53.6 s

short_ff_hot_low
----------------

Command, 39 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ff_hot_low --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ff_hot_low

Output::

    ac ff_hot_low vicm=-0.1: dc_gain_db=69.546..69.546, ugb=1.2436e+08, phase_ugb=-105.78, ugb_mhz=124.36, pm_deg=74.223
    ac ff_hot_low vicm=0.0: dc_gain_db=70.432..70.432, ugb=1.2477e+08, phase_ugb=-105.61, ugb_mhz=124.77, pm_deg=74.393
    ac ff_hot_low vicm=0.1: dc_gain_db=70.617..70.617, ugb=1.2494e+08, phase_ugb=-105.49, ugb_mhz=124.94, pm_deg=74.514
    degen ff_hot_low vicm=-0.1: bit0_v=0.92098, bit1_v=0.89849, bit2_v=0.87581, bit3_v=0.85279, bit4_v=0.82908, bit5_v=0.80403, half_v=0.94338, master_v=0.80479, min_v=0.80403, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    degen ff_hot_low vicm=0.0: bit0_v=0.92098, bit1_v=0.89849, bit2_v=0.8758, bit3_v=0.85278, bit4_v=0.82906, bit5_v=0.80399, half_v=0.94338, master_v=0.80479, min_v=0.80399, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    degen ff_hot_low vicm=0.1: bit0_v=0.92095, bit1_v=0.89846, bit2_v=0.87578, bit3_v=0.85275, bit4_v=0.829, bit5_v=0.8039, half_v=0.94336, master_v=0.80479, min_v=0.8039, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    trim ff_hot_low vicm=-0.1: untrimmed_mv=0.021748, code=32, offset_mv=0.021748
    trim ff_hot_low vicm=0.0: untrimmed_mv=0.021861, code=32, offset_mv=0.021861
    trim ff_hot_low vicm=0.1: untrimmed_mv=0.022198, code=32, offset_mv=0.022198
    row dc_gain, met on the schematic: 69.54616 dB (at least 66) at ff_hot_low vicm=-0.1; 6 values from 69.546 to 70.617
    row unity_gain_bandwidth, met on the schematic: 124.356 MHz (at least 40) at ff_hot_low vicm=-0.1; 3 values from 124.36 to 124.94
    row phase_margin, met on the schematic: 74.223 deg (at least 55) at ff_hot_low vicm=-0.1; 3 values from 74.223 to 74.514
    row mirror_margin, met on the schematic: 0.564036 V (at least 0.3) at ff_hot_low vicm=-0.1; 3 values from 0.56404 to 0.56404
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/short_ff_hot_low/spec

CPU time of each run::

    ac         ff_hot_low_vicm_-0.1                          5.5 s
    ac         ff_hot_low_vicm_0.0                           8.6 s
    ac         ff_hot_low_vicm_0.1                           7.6 s
    degen      ff_hot_low_vicm_-0.1                          6.5 s
    degen      ff_hot_low_vicm_0.0                           7.6 s
    degen      ff_hot_low_vicm_0.1                           7.6 s
    trim       ff_hot_low_vicm_-0.1                         27.8 s
    trim       ff_hot_low_vicm_0.0                          27.3 s
    trim       ff_hot_low_vicm_0.1                          19.8 s

loops_ff_hot_low
----------------

Command, 75 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ff_hot_low --samples 0 -j 6 --out /work/main/build/crossings/loops_ff_hot_low

Output::

    cmfb ff_hot_low: loop_dc_db=62.729, cm_ugb=1.3496e+07, cm_phase=-112.54, pm_deg=67.463
    startup ff_hot_low: cm_end=0.085215, cm_offset_mv=0.085215, settle_us=1.0339
    startup ff_hot_low temp=100 vdd=3.0: cm_end=0.085215, cm_offset_mv=0.085215, settle_us=1.0339
    overload ff_hot_low: rev1_max=0.7604, rev2_max=0.76057, spread_max=0.77633, vbe_reverse_max_v=0.77633, inp_ma_max=2.5774, inn_ma_max=2.5769, vce_max_v=0.77633
    row cmfb_phase_margin, met on the schematic: 67.4626 deg (at least 45) at ff_hot_low
    row startup, met on the schematic: 1.03395 us (at most 3) at ff_hot_low
    row startup_low_supply_hot, met on the schematic: 1.03395 us (at most 3) at ff_hot_low temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.776334 V (at most 1) at ff_hot_low
    row vbe_reverse, met on the schematic: 0.776334 V (at most 1) at ff_hot_low
    Not a sign-off. Schematic of bias, cascode_load, cmfb, input_switch, output_reset and 4 more; runs in build/crossings/loops_ff_hot_low/spec

CPU time of each run::

    cmfb       ff_hot_low                                    4.5 s
    overload   ff_hot_low                                   70.0 s
    startup    ff_hot_low                                   30.7 s
    startup    ff_hot_low_temp_100_vdd_3.0                  35.7 s

short_ss_hot_low
----------------

Command, 40 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ss_hot_low --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ss_hot_low

Output::

    ac ss_hot_low vicm=-0.1: dc_gain_db=70.77..70.77, ugb=8.4819e+07, phase_ugb=-104.57, ugb_mhz=84.819, pm_deg=75.43
    ac ss_hot_low vicm=0.0: dc_gain_db=72.981..72.981, ugb=8.5223e+07, phase_ugb=-104.24, ugb_mhz=85.223, pm_deg=75.761
    ac ss_hot_low vicm=0.1: dc_gain_db=73.31..73.311, ugb=8.5369e+07, phase_ugb=-103.95, ugb_mhz=85.369, pm_deg=76.047
    degen ss_hot_low vicm=-0.1: bit0_v=0.97095, bit1_v=0.94837, bit2_v=0.92556, bit3_v=0.90231, bit4_v=0.87818, bit5_v=0.85237, half_v=0.99342, master_v=0.85301, min_v=0.85237, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen ss_hot_low vicm=0.0: bit0_v=0.97094, bit1_v=0.94836, bit2_v=0.92555, bit3_v=0.90229, bit4_v=0.87816, bit5_v=0.85232, half_v=0.99341, master_v=0.85301, min_v=0.85232, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    degen ss_hot_low vicm=0.1: bit0_v=0.97091, bit1_v=0.94833, bit2_v=0.92551, bit3_v=0.90225, bit4_v=0.87808, bit5_v=0.8522, half_v=0.99337, master_v=0.853, min_v=0.8522, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    trim ss_hot_low vicm=-0.1: untrimmed_mv=0.013168, code=32, offset_mv=0.013168
    trim ss_hot_low vicm=0.0: untrimmed_mv=0.013304, code=32, offset_mv=0.013304
    trim ss_hot_low vicm=0.1: untrimmed_mv=0.013659, code=32, offset_mv=0.013659
    row dc_gain, met on the schematic: 70.7696 dB (at least 66) at ss_hot_low vicm=-0.1; 6 values from 70.77 to 73.311
    row unity_gain_bandwidth, met on the schematic: 84.8191 MHz (at least 40) at ss_hot_low vicm=-0.1; 3 values from 84.819 to 85.369
    row phase_margin, met on the schematic: 75.4296 deg (at least 55) at ss_hot_low vicm=-0.1; 3 values from 75.43 to 76.047
    row mirror_margin, met on the schematic: 0.394698 V (at least 0.3) at ss_hot_low vicm=-0.1; 3 values from 0.3947 to 0.3947
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/short_ss_hot_low/spec

CPU time of each run::

    ac         ss_hot_low_vicm_-0.1                          6.0 s
    ac         ss_hot_low_vicm_0.0                           6.0 s
    ac         ss_hot_low_vicm_0.1                           7.0 s
    degen      ss_hot_low_vicm_-0.1                          6.0 s
    degen      ss_hot_low_vicm_0.0                           7.0 s
    degen      ss_hot_low_vicm_0.1                           7.0 s
    trim       ss_hot_low_vicm_-0.1                         29.1 s
    trim       ss_hot_low_vicm_0.0                          26.0 s
    trim       ss_hot_low_vicm_0.1                          24.6 s

loops_ss_hot_low
----------------

Command, 79 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ss_hot_low --samples 0 -j 6 --out /work/main/build/crossings/loops_ss_hot_low

Output::

    cmfb ss_hot_low: loop_dc_db=65.986, cm_ugb=1.0967e+07, cm_phase=-108.21, pm_deg=71.788
    startup ss_hot_low: cm_end=0.54594, cm_offset_mv=0.54594, settle_us=1.649
    startup ss_hot_low temp=100 vdd=3.0: cm_end=0.54594, cm_offset_mv=0.54594, settle_us=1.649
    overload ss_hot_low: rev1_max=0.78044, rev2_max=0.78065, spread_max=0.79297, vbe_reverse_max_v=0.79297, inp_ma_max=2.1528, inn_ma_max=2.1529, vce_max_v=0.79297
    row cmfb_phase_margin, met on the schematic: 71.7879 deg (at least 45) at ss_hot_low
    row startup, met on the schematic: 1.64897 us (at most 3) at ss_hot_low
    row startup_low_supply_hot, met on the schematic: 1.64897 us (at most 3) at ss_hot_low temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.792974 V (at most 1) at ss_hot_low
    row vbe_reverse, met on the schematic: 0.792974 V (at most 1) at ss_hot_low
    Not a sign-off. Schematic of bias, cascode_load, cmfb, input_switch, output_reset and 4 more; runs in build/crossings/loops_ss_hot_low/spec

CPU time of each run::

    cmfb       ss_hot_low                                    3.9 s
    overload   ss_hot_low                                   73.5 s
    startup    ss_hot_low                                   54.4 s
    startup    ss_hot_low_temp_100_vdd_3.0                  54.4 s

short_ss_fast_passives_cold
---------------------------

Command, 34 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ss_fast_passives_cold --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ss_fast_passives_cold

Output::

    ac ss_fast_passives_cold vicm=-0.1: dc_gain_db=73.684..73.684, ugb=1.6631e+08, phase_ugb=-109.49, ugb_mhz=166.31, pm_deg=70.513
    ac ss_fast_passives_cold vicm=0.0: dc_gain_db=73.723..73.723, ugb=1.6646e+08, phase_ugb=-109.35, ugb_mhz=166.46, pm_deg=70.648
    ac ss_fast_passives_cold vicm=0.1: dc_gain_db=73.737..73.737, ugb=1.6653e+08, phase_ugb=-109.27, ugb_mhz=166.53, pm_deg=70.732
    degen ss_fast_passives_cold vicm=-0.1: bit0_v=0.66899, bit1_v=0.65277, bit2_v=0.63637, bit3_v=0.61968, bit4_v=0.60235, bit5_v=0.58381, half_v=0.68513, master_v=0.58436, min_v=0.58381, master_margin_v=1.1832, rail_margin_v=0.41305, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41305
    degen ss_fast_passives_cold vicm=0.0: bit0_v=0.66898, bit1_v=0.65276, bit2_v=0.63636, bit3_v=0.61966, bit4_v=0.60232, bit5_v=0.58376, half_v=0.68513, master_v=0.58436, min_v=0.58376, master_margin_v=1.1832, rail_margin_v=0.41305, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41305
    degen ss_fast_passives_cold vicm=0.1: bit0_v=0.66896, bit1_v=0.65274, bit2_v=0.63634, bit3_v=0.61962, bit4_v=0.60225, bit5_v=0.58363, half_v=0.68511, master_v=0.58436, min_v=0.58363, master_margin_v=1.1832, rail_margin_v=0.41305, widlar_in_margin_v=2.0741, widlar_out_margin_v=1.1864, reference_margin_v=1.6587, mirror_margin_v=0.41305
    trim ss_fast_passives_cold vicm=-0.1: untrimmed_mv=0.018091, code=32, offset_mv=0.018091
    trim ss_fast_passives_cold vicm=0.0: untrimmed_mv=0.018287, code=32, offset_mv=0.018287
    trim ss_fast_passives_cold vicm=0.1: untrimmed_mv=0.018801, code=32, offset_mv=0.018801
    row dc_gain, met on the schematic: 73.6838 dB (at least 66) at ss_fast_passives_cold vicm=-0.1; 6 values from 73.684 to 73.737
    row unity_gain_bandwidth, met on the schematic: 166.307 MHz (at least 40) at ss_fast_passives_cold vicm=-0.1; 3 values from 166.31 to 166.53
    row phase_margin, met on the schematic: 70.5125 deg (at least 55) at ss_fast_passives_cold vicm=-0.1; 3 values from 70.513 to 70.732
    row mirror_margin, met on the schematic: 0.413046 V (at least 0.3) at ss_fast_passives_cold vicm=-0.1; 3 values from 0.41305 to 0.41305
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/short_ss_fast_passives_cold/spec

CPU time of each run::

    ac         ss_fast_passives_cold_vicm_-0.1               5.5 s
    ac         ss_fast_passives_cold_vicm_0.0                5.5 s
    ac         ss_fast_passives_cold_vicm_0.1                6.5 s
    degen      ss_fast_passives_cold_vicm_-0.1               5.5 s
    degen      ss_fast_passives_cold_vicm_0.0                7.5 s
    degen      ss_fast_passives_cold_vicm_0.1                6.5 s
    trim       ss_fast_passives_cold_vicm_-0.1              20.9 s
    trim       ss_fast_passives_cold_vicm_0.0               22.8 s
    trim       ss_fast_passives_cold_vicm_0.1               23.6 s

loops_ss_fast_passives_cold
---------------------------

Command, 120 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ss_fast_passives_cold --samples 0 -j 6 --out /work/main/build/crossings/loops_ss_fast_passives_cold

Output::

    cmfb ss_fast_passives_cold: loop_dc_db=63.055, cm_ugb=1.501e+07, cm_phase=-111.94, pm_deg=68.059
    startup ss_fast_passives_cold: cm_end=-1.617, cm_offset_mv=1.617, settle_us=1.1852
    startup ss_fast_passives_cold temp=100 vdd=3.0: cm_end=-1.0352, cm_offset_mv=1.0352, settle_us=1.0292
    overload ss_fast_passives_cold: rev1_max=0.56715, rev2_max=0.56722, spread_max=0.86114, vbe_reverse_max_v=0.86114, inp_ma_max=2.4795, inn_ma_max=2.4795, vce_max_v=0.86114
    row cmfb_phase_margin, met on the schematic: 68.0591 deg (at least 45) at ss_fast_passives_cold
    row startup, met on the schematic: 1.18521 us (at most 3) at ss_fast_passives_cold
    row startup_low_supply_hot, met on the schematic: 1.02918 us (at most 3) at ss_fast_passives_cold temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.861137 V (at most 1) at ss_fast_passives_cold
    row vbe_reverse, met on the schematic: 0.861137 V (at most 1) at ss_fast_passives_cold
    Not a sign-off. Schematic of bias, cascode_load, cmfb, input_switch, output_reset and 4 more; runs in build/crossings/loops_ss_fast_passives_cold/spec

CPU time of each run::

    cmfb       ss_fast_passives_cold                         3.4 s
    overload   ss_fast_passives_cold                       114.3 s
    startup    ss_fast_passives_cold                        34.6 s
    startup    ss_fast_passives_cold_temp_100_vdd_3.0       35.6 s

short_ff_slow_passives_hot
--------------------------

Command, 39 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml ac trim degen --corner ff_slow_passives_hot --samples 0 --at vicm=-0.1,0,0.1 -j 6 --out /work/main/build/crossings/short_ff_slow_passives_hot

Output::

    ac ff_slow_passives_hot vicm=-0.1: dc_gain_db=74.93, ugb=8.5113e+07, phase_ugb=-103.29, ugb_mhz=85.112, pm_deg=76.707
    ac ff_slow_passives_hot vicm=0.0: dc_gain_db=75.886..75.886, ugb=8.5846e+07, phase_ugb=-103.68, ugb_mhz=85.846, pm_deg=76.322
    ac ff_slow_passives_hot vicm=0.1: dc_gain_db=76.137..76.137, ugb=8.6052e+07, phase_ugb=-103.64, ugb_mhz=86.052, pm_deg=76.356
    degen ff_slow_passives_hot vicm=-0.1: bit0_v=0.97826, bit1_v=0.95567, bit2_v=0.93284, bit3_v=0.90958, bit4_v=0.88543, bit5_v=0.85958, half_v=1.0007, master_v=0.86022, min_v=0.85958, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    degen ff_slow_passives_hot vicm=0.0: bit0_v=0.97824, bit1_v=0.95566, bit2_v=0.93283, bit3_v=0.90956, bit4_v=0.8854, bit5_v=0.85953, half_v=1.0007, master_v=0.86022, min_v=0.85953, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    degen ff_slow_passives_hot vicm=0.1: bit0_v=0.97821, bit1_v=0.95562, bit2_v=0.93279, bit3_v=0.90951, bit4_v=0.88533, bit5_v=0.85941, half_v=1.0007, master_v=0.86022, min_v=0.85941, master_margin_v=1.1431, rail_margin_v=0.54448, widlar_in_margin_v=2.0622, widlar_out_margin_v=1.317, reference_margin_v=1.7819, mirror_margin_v=0.54448
    trim ff_slow_passives_hot vicm=-0.1: untrimmed_mv=0.011361, code=32, offset_mv=0.011361
    trim ff_slow_passives_hot vicm=0.0: untrimmed_mv=0.011526, code=32, offset_mv=0.011526
    trim ff_slow_passives_hot vicm=0.1: untrimmed_mv=0.011906, code=32, offset_mv=0.011906
    row dc_gain, met on the schematic: 74.93 dB (at least 66) at ff_slow_passives_hot vicm=-0.1; 5 values from 74.93 to 76.137
    row unity_gain_bandwidth, met on the schematic: 85.1125 MHz (at least 40) at ff_slow_passives_hot vicm=-0.1; 3 values from 85.112 to 86.052
    row phase_margin, met on the schematic: 76.3219 deg (at least 55) at ff_slow_passives_hot vicm=0.0; 3 values from 76.322 to 76.707
    row mirror_margin, met on the schematic: 0.544475 V (at least 0.3) at ff_slow_passives_hot vicm=-0.1; 3 values from 0.54448 to 0.54448
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/short_ff_slow_passives_hot/spec

CPU time of each run::

    ac         ff_slow_passives_hot_vicm_-0.1                6.8 s
    ac         ff_slow_passives_hot_vicm_0.0                 6.8 s
    ac         ff_slow_passives_hot_vicm_0.1                 7.8 s
    degen      ff_slow_passives_hot_vicm_-0.1                7.8 s
    degen      ff_slow_passives_hot_vicm_0.0                 7.8 s
    degen      ff_slow_passives_hot_vicm_0.1                 7.8 s
    trim       ff_slow_passives_hot_vicm_-0.1               26.8 s
    trim       ff_slow_passives_hot_vicm_0.0                26.4 s
    trim       ff_slow_passives_hot_vicm_0.1                24.8 s

loops_ff_slow_passives_hot
--------------------------

Command, 62 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml cmfb startup overload --corner ff_slow_passives_hot --samples 0 -j 6 --out /work/main/build/crossings/loops_ff_slow_passives_hot

Output::

    cmfb ff_slow_passives_hot: loop_dc_db=73.058, cm_ugb=1.1529e+07, cm_phase=-108.55, pm_deg=71.451
    startup ff_slow_passives_hot: cm_end=1.6258, cm_offset_mv=1.6258, settle_us=1.6413
    startup ff_slow_passives_hot temp=100 vdd=3.0: cm_end=1.5034, cm_offset_mv=1.5034, settle_us=1.6559
    overload ff_slow_passives_hot: rev1_max=1.2621, rev2_max=1.262, spread_max=0.80378, vbe_reverse_max_v=1.2621, inp_ma_max=2.8092, inn_ma_max=2.8089, vce_max_v=0.80378
    row cmfb_phase_margin, met on the schematic: 71.4511 deg (at least 45) at ff_slow_passives_hot
    row startup, met on the schematic: 1.64128 us (at most 3) at ff_slow_passives_hot
    row startup_low_supply_hot, met on the schematic: 1.65594 us (at most 3) at ff_slow_passives_hot temp=100 vdd=3.0
    row overload_vce, met on the schematic: 0.803781 V (at most 1) at ff_slow_passives_hot
    row vbe_reverse, missed on the schematic: 1.26211 V (at most 1) at ff_slow_passives_hot
    Not a sign-off. Schematic of bias, cascode_load, cmfb, input_switch, output_reset and 4 more; runs in build/crossings/loops_ff_slow_passives_hot/spec
    
    (signoff sim ended with an error: child process exited abnormally)

CPU time of each run::

    cmfb       ff_slow_passives_hot                          3.7 s
    overload   ff_slow_passives_hot                         57.1 s
    startup    ff_slow_passives_hot                         32.9 s
    startup    ff_slow_passives_hot_temp_100_vdd_3.0        29.9 s

mismatch_tt
-----------

Command, 307 s wall::

    signoff sim signoff/laktrim.toml trim drift degen --corner tt --samples 24 --seed 3001 -j 6 --out /work/main/build/crossings/mismatch_tt

Output::

    trim tt mismatch: untrimmed_mv=-1.487..3.0286(sigma 1.05), code=25..43(sigma 4.33), offset_mv=0.013925..0.13894(sigma 0.0393)
    drift tt mismatch: code=25..43(sigma 4.33), offset_27_uv=-138.94..115.99(sigma 78.4), offset_0_uv=-124.13..101.24(sigma 70.2), offset_100_uv=-188.26..167.97(sigma 105), cold_uv_per_c=0.045519..0.78667(sigma 0.228), hot_uv_per_c=0.080558..0.85597(sigma 0.257)
    degen tt temp=0 mismatch: bit0_v=0.67918..0.71821(sigma 0.00975), bit1_v=0.66125..0.70261(sigma 0.00966), bit2_v=0.64585..0.68175(sigma 0.00966), bit3_v=0.63276..0.66639(sigma 0.00913), bit4_v=0.61418..0.65127(sigma 0.00915), bit5_v=0.59099..0.62721(sigma 0.00972), half_v=0.69821..0.73547(sigma 0.00946), master_v=0.59762..0.62414(sigma 0.0071), min_v=0.59099..0.62721(sigma 0.00972), master_margin_v=1.1322..1.1805(sigma 0.0135), rail_margin_v=0.451..0.5043(sigma 0.0136), widlar_in_margin_v=2.0644..2.0743(sigma 0.00207), widlar_out_margin_v=1.2435..1.2633(sigma 0.00638), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.451..0.5043(sigma 0.0136)
    degen tt temp=100 mismatch: bit0_v=0.92971..0.98222(sigma 0.013), bit1_v=0.90531..0.96062(sigma 0.0129), bit2_v=0.88365..0.93183(sigma 0.0128), bit3_v=0.86611..0.91076(sigma 0.0123), bit4_v=0.84149..0.89022(sigma 0.0121), bit5_v=0.81006..0.85816(sigma 0.013), half_v=0.95649..1.0062(sigma 0.0126), master_v=0.81879..0.85429(sigma 0.00961), min_v=0.81006..0.85816(sigma 0.013), master_margin_v=1.1322..1.1805(sigma 0.0135), rail_margin_v=0.451..0.5043(sigma 0.0136), widlar_in_margin_v=2.0644..2.0743(sigma 0.00207), widlar_out_margin_v=1.2435..1.2633(sigma 0.00638), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.451..0.5043(sigma 0.0136)
    degen tt mismatch: bit0_v=0.74623..0.78885(sigma 0.0106), bit1_v=0.72657..0.77165(sigma 0.0105), bit2_v=0.70951..0.74867(sigma 0.0105), bit3_v=0.69523..0.7318(sigma 0.00996), bit4_v=0.67534..0.71523(sigma 0.00994), bit5_v=0.64967..0.68906(sigma 0.0106), half_v=0.76732..0.80789(sigma 0.0103), master_v=0.65686..0.68581(sigma 0.00776), min_v=0.64967..0.68906(sigma 0.0106), master_margin_v=1.1322..1.1805(sigma 0.0135), rail_margin_v=0.451..0.5043(sigma 0.0136), widlar_in_margin_v=2.0644..2.0743(sigma 0.00207), widlar_out_margin_v=1.2435..1.2633(sigma 0.00638), reference_margin_v=1.713..1.7274(sigma 0.00383), mirror_margin_v=0.451..0.5043(sigma 0.0136)
    degen tt: bit0_v=0.7628, bit1_v=0.74485, bit2_v=0.72669, bit3_v=0.70815, bit4_v=0.68884, bit5_v=0.66805, half_v=0.78065, master_v=0.66865, min_v=0.66805, master_margin_v=1.1629, rail_margin_v=0.48034, widlar_in_margin_v=2.0695, widlar_out_margin_v=1.2549, reference_margin_v=1.7205, mirror_margin_v=0.48034
    row offset_calibrated, met on the schematic: 0.138936 mV (at most 0.5) at tt sample 30010011; 24 values from 0.013925 to 0.13894
    row drift_to_cold, met on the schematic: 0.786667 uV/C (at most 4) at tt sample 30010014; 24 values from 0.045519 to 0.78667
    row drift_to_hot, met on the schematic: 0.855973 uV/C (at most 4) at tt sample 30010014; 24 values from 0.080558 to 0.85597
    row offset_sigma_untrimmed, met on the schematic: 1.047191 mV (at most 2) at tt, sigma of 24 samples
    row degeneration, met on the schematic: 0.590988 V (at least 0.5) at tt temp=0 sample 30010021; 48 values from 0.59099 to 0.85816
    row degeneration_crossing, met on the schematic: 0.649672 V (at least 0.55) at tt sample 30010021; 24 values from 0.64967 to 0.68906
    row mirror_margin, met on the schematic: 0.480336 V (at least 0.3) at tt
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/mismatch_tt/spec

CPU time of each run::

    degen      tt                                            6.5 s
    degen      tt_sample_30010001                            8.7 s
    degen      tt_sample_30010002                            6.1 s
    degen      tt_sample_30010003                            6.6 s
    degen      tt_sample_30010004                            6.5 s
    degen      tt_sample_30010005                            6.4 s
    degen      tt_sample_30010006                            7.4 s
    degen      tt_sample_30010007                            8.3 s
    degen      tt_sample_30010008                            8.8 s
    degen      tt_sample_30010009                            5.8 s
    degen      tt_sample_30010010                            6.6 s
    degen      tt_sample_30010011                            7.4 s
    degen      tt_sample_30010012                            8.0 s
    degen      tt_sample_30010013                            8.1 s
    degen      tt_sample_30010014                            5.9 s
    degen      tt_sample_30010015                            6.8 s
    degen      tt_sample_30010016                            5.5 s
    degen      tt_sample_30010017                            8.7 s
    degen      tt_sample_30010018                            8.0 s
    degen      tt_sample_30010019                            7.6 s
    degen      tt_sample_30010020                            8.3 s
    degen      tt_sample_30010021                            7.6 s
    degen      tt_sample_30010022                            9.5 s
    degen      tt_sample_30010023                            9.6 s
    degen      tt_sample_30010024                            8.0 s
    degen      tt_temp_0_sample_30010001                     7.2 s
    degen      tt_temp_0_sample_30010002                     6.7 s
    degen      tt_temp_0_sample_30010003                     7.3 s
    degen      tt_temp_0_sample_30010004                     8.3 s
    degen      tt_temp_0_sample_30010005                    12.8 s
    degen      tt_temp_0_sample_30010006                     6.2 s
    degen      tt_temp_0_sample_30010007                     8.4 s
    degen      tt_temp_0_sample_30010008                     8.0 s
    degen      tt_temp_0_sample_30010009                     6.0 s
    degen      tt_temp_0_sample_30010010                     6.8 s
    degen      tt_temp_0_sample_30010011                     8.8 s
    degen      tt_temp_0_sample_30010012                     8.0 s
    degen      tt_temp_0_sample_30010013                     6.7 s
    degen      tt_temp_0_sample_30010014                     6.2 s
    degen      tt_temp_0_sample_30010015                     6.5 s
    degen      tt_temp_0_sample_30010016                     8.1 s
    degen      tt_temp_0_sample_30010017                     9.2 s
    degen      tt_temp_0_sample_30010018                     7.7 s
    degen      tt_temp_0_sample_30010019                     7.9 s
    degen      tt_temp_0_sample_30010020                     9.2 s
    degen      tt_temp_0_sample_30010021                     6.6 s
    degen      tt_temp_0_sample_30010022                     7.3 s
    degen      tt_temp_0_sample_30010023                     6.9 s
    degen      tt_temp_0_sample_30010024                     4.9 s
    degen      tt_temp_100_sample_30010001                   9.5 s
    degen      tt_temp_100_sample_30010002                   6.2 s
    degen      tt_temp_100_sample_30010003                   5.8 s
    degen      tt_temp_100_sample_30010004                   6.6 s
    degen      tt_temp_100_sample_30010005                   7.4 s
    degen      tt_temp_100_sample_30010006                   9.0 s
    degen      tt_temp_100_sample_30010007                   8.0 s
    degen      tt_temp_100_sample_30010008                   6.2 s
    degen      tt_temp_100_sample_30010009                   5.9 s
    degen      tt_temp_100_sample_30010010                   6.5 s
    degen      tt_temp_100_sample_30010011                   7.4 s
    degen      tt_temp_100_sample_30010012                   6.3 s
    degen      tt_temp_100_sample_30010013                   8.1 s
    degen      tt_temp_100_sample_30010014                   7.9 s
    degen      tt_temp_100_sample_30010015                   9.5 s
    degen      tt_temp_100_sample_30010016                   6.4 s
    degen      tt_temp_100_sample_30010017                   7.2 s
    degen      tt_temp_100_sample_30010018                   9.1 s
    degen      tt_temp_100_sample_30010019                   8.0 s
    degen      tt_temp_100_sample_30010020                   5.9 s
    degen      tt_temp_100_sample_30010021                   9.7 s
    degen      tt_temp_100_sample_30010022                   7.7 s
    degen      tt_temp_100_sample_30010023                   8.5 s
    degen      tt_temp_100_sample_30010024                   5.6 s
    drift      tt_sample_30010001                           25.9 s
    drift      tt_sample_30010002                           24.0 s
    drift      tt_sample_30010003                           26.4 s
    drift      tt_sample_30010004                           25.7 s
    drift      tt_sample_30010005                           28.0 s
    drift      tt_sample_30010006                           25.6 s
    drift      tt_sample_30010007                           24.9 s
    drift      tt_sample_30010008                           27.6 s
    drift      tt_sample_30010009                           31.7 s
    drift      tt_sample_30010010                           24.8 s
    drift      tt_sample_30010011                           25.1 s
    drift      tt_sample_30010012                           27.3 s
    drift      tt_sample_30010013                           42.6 s
    drift      tt_sample_30010014                           27.0 s
    drift      tt_sample_30010015                           25.0 s
    drift      tt_sample_30010016                           30.0 s
    drift      tt_sample_30010017                           28.9 s
    drift      tt_sample_30010018                           29.6 s
    drift      tt_sample_30010019                           33.2 s
    drift      tt_sample_30010020                           33.8 s
    drift      tt_sample_30010021                           22.0 s
    drift      tt_sample_30010022                           30.2 s
    drift      tt_sample_30010023                           34.2 s
    drift      tt_sample_30010024                           29.6 s
    trim       tt_sample_30010001                           17.7 s
    trim       tt_sample_30010002                           17.7 s
    trim       tt_sample_30010003                           19.7 s
    trim       tt_sample_30010004                           19.7 s
    trim       tt_sample_30010005                           20.7 s
    trim       tt_sample_30010006                           19.7 s
    trim       tt_sample_30010007                           17.5 s
    trim       tt_sample_30010008                           23.5 s
    trim       tt_sample_30010009                           23.1 s
    trim       tt_sample_30010010                           20.8 s
    trim       tt_sample_30010011                           17.5 s
    trim       tt_sample_30010012                           21.2 s
    trim       tt_sample_30010013                           23.6 s
    trim       tt_sample_30010014                           24.8 s
    trim       tt_sample_30010015                           22.0 s
    trim       tt_sample_30010016                           22.2 s
    trim       tt_sample_30010017                           19.6 s
    trim       tt_sample_30010018                           21.4 s
    trim       tt_sample_30010019                           21.3 s
    trim       tt_sample_30010020                           21.1 s
    trim       tt_sample_30010021                           21.6 s
    trim       tt_sample_30010022                           24.7 s
    trim       tt_sample_30010023                           23.9 s
    trim       tt_sample_30010024                           21.7 s

mismatch_slow_cold
------------------

Command, 365 s wall::

    signoff sim signoff/laktrim.toml trim drift degen --corner slow_cold --samples 24 --seed 3002 -j 6 --out /work/main/build/crossings/mismatch_slow_cold

Output::

    trim slow_cold mismatch: untrimmed_mv=-1.4861..1.2266(sigma 0.695), code=24..37(sigma 3.45), offset_mv=0.0044563..0.13484(sigma 0.0398)
    drift slow_cold mismatch: code=24..37(sigma 3.45), offset_27_uv=-143.5..130.75(sigma 84.4), offset_0_uv=-118.65..134.84(sigma 79.9), offset_100_uv=-223.36..116.6(sigma 100), cold_uv_per_c=0.00025185..0.92048(sigma 0.252), hot_uv_per_c=0.018986..1.0939(sigma 0.282)
    degen slow_cold temp=0 mismatch: bit0_v=0.69441..0.72686(sigma 0.00894), bit1_v=0.67768..0.71356(sigma 0.009), bit2_v=0.66325..0.69434(sigma 0.00956), bit3_v=0.64322..0.68201(sigma 0.0104), bit4_v=0.62757..0.65918(sigma 0.00914), bit5_v=0.60213..0.64168(sigma 0.0104), half_v=0.7094..0.74384(sigma 0.00902), master_v=0.60818..0.64228(sigma 0.00973), min_v=0.60213..0.64168(sigma 0.0104), master_margin_v=1.1157..1.1619(sigma 0.0134), rail_margin_v=0.36379..0.42455(sigma 0.014), widlar_in_margin_v=2.0513..2.0623(sigma 0.00265), widlar_out_margin_v=1.191..1.2134(sigma 0.00622), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36379..0.42455(sigma 0.014)
    degen slow_cold temp=100 mismatch: bit0_v=0.95023..0.99205(sigma 0.0116), bit1_v=0.92652..0.97301(sigma 0.0117), bit2_v=0.90719..0.94651(sigma 0.0126), bit3_v=0.87924..0.92963(sigma 0.0137), bit4_v=0.85865..0.90054(sigma 0.012), bit5_v=0.82512..0.87635(sigma 0.0137), half_v=0.9709..1.0169(sigma 0.0119), master_v=0.83426..0.87648(sigma 0.0127), min_v=0.82512..0.87635(sigma 0.0137), master_margin_v=1.1157..1.1619(sigma 0.0134), rail_margin_v=0.36379..0.42455(sigma 0.014), widlar_in_margin_v=2.0513..2.0623(sigma 0.00265), widlar_out_margin_v=1.191..1.2134(sigma 0.00622), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36379..0.42455(sigma 0.014)
    degen slow_cold mismatch: bit0_v=0.69441..0.72686(sigma 0.00894), bit1_v=0.67768..0.71356(sigma 0.009), bit2_v=0.66325..0.69434(sigma 0.00956), bit3_v=0.64322..0.68201(sigma 0.0104), bit4_v=0.62757..0.65918(sigma 0.00914), bit5_v=0.60213..0.64168(sigma 0.0104), half_v=0.7094..0.74384(sigma 0.00902), master_v=0.60818..0.64228(sigma 0.00973), min_v=0.60213..0.64168(sigma 0.0104), master_margin_v=1.1157..1.1619(sigma 0.0134), rail_margin_v=0.36379..0.42455(sigma 0.014), widlar_in_margin_v=2.0513..2.0623(sigma 0.00265), widlar_out_margin_v=1.191..1.2134(sigma 0.00622), reference_margin_v=1.6534..1.6696(sigma 0.00418), mirror_margin_v=0.36379..0.42455(sigma 0.014)
    degen slow_cold: bit0_v=0.70989, bit1_v=0.69357, bit2_v=0.67702, bit3_v=0.66003, bit4_v=0.64218, bit5_v=0.62266, half_v=0.7261, master_v=0.62318, min_v=0.62266, master_margin_v=1.1406, rail_margin_v=0.3947, widlar_in_margin_v=2.0564, widlar_out_margin_v=1.2017, reference_margin_v=1.6587, mirror_margin_v=0.3947
    row offset_calibrated, met on the schematic: 0.134837 mV (at most 0.5) at slow_cold sample 30020006; 24 values from 0.0044563 to 0.13484
    row drift_to_cold, met on the schematic: 0.920481 uV/C (at most 4) at slow_cold sample 30020022; 24 values from 0.00025185 to 0.92048
    row drift_to_hot, met on the schematic: 1.09393 uV/C (at most 4) at slow_cold sample 30020022; 24 values from 0.018986 to 1.0939
    row offset_sigma_untrimmed, met on the schematic: 0.695116 mV (at most 2) at slow_cold, sigma of 24 samples
    row degeneration, met on the schematic: 0.602133 V (at least 0.5) at slow_cold temp=0 sample 30020019; 48 values from 0.60213 to 0.87635
    row degeneration_crossing, met on the schematic: 0.602133 V (at least 0.55) at slow_cold sample 30020019; 24 values from 0.60213 to 0.64168
    row mirror_margin, met on the schematic: 0.394698 V (at least 0.3) at slow_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/mismatch_slow_cold/spec

CPU time of each run::

    degen      slow_cold                                     9.2 s
    degen      slow_cold_sample_30020001                     8.8 s
    degen      slow_cold_sample_30020002                    11.0 s
    degen      slow_cold_sample_30020003                    10.8 s
    degen      slow_cold_sample_30020004                    12.1 s
    degen      slow_cold_sample_30020005                     9.0 s
    degen      slow_cold_sample_30020006                     8.7 s
    degen      slow_cold_sample_30020007                    11.4 s
    degen      slow_cold_sample_30020008                     6.8 s
    degen      slow_cold_sample_30020009                     7.4 s
    degen      slow_cold_sample_30020010                     7.7 s
    degen      slow_cold_sample_30020011                    10.4 s
    degen      slow_cold_sample_30020012                     8.2 s
    degen      slow_cold_sample_30020013                    10.5 s
    degen      slow_cold_sample_30020014                     8.8 s
    degen      slow_cold_sample_30020015                     6.7 s
    degen      slow_cold_sample_30020016                     7.1 s
    degen      slow_cold_sample_30020017                     8.7 s
    degen      slow_cold_sample_30020018                    10.6 s
    degen      slow_cold_sample_30020019                     7.3 s
    degen      slow_cold_sample_30020020                     8.2 s
    degen      slow_cold_sample_30020021                     9.9 s
    degen      slow_cold_sample_30020022                    10.3 s
    degen      slow_cold_sample_30020023                     7.7 s
    degen      slow_cold_sample_30020024                     9.7 s
    degen      slow_cold_temp_0_sample_30020001              7.4 s
    degen      slow_cold_temp_0_sample_30020002              8.7 s
    degen      slow_cold_temp_0_sample_30020003              9.7 s
    degen      slow_cold_temp_0_sample_30020004             10.8 s
    degen      slow_cold_temp_0_sample_30020005              8.8 s
    degen      slow_cold_temp_0_sample_30020006             10.3 s
    degen      slow_cold_temp_0_sample_30020007              9.6 s
    degen      slow_cold_temp_0_sample_30020008              8.2 s
    degen      slow_cold_temp_0_sample_30020009              7.2 s
    degen      slow_cold_temp_0_sample_30020010              7.3 s
    degen      slow_cold_temp_0_sample_30020011              8.1 s
    degen      slow_cold_temp_0_sample_30020012             10.2 s
    degen      slow_cold_temp_0_sample_30020013              9.0 s
    degen      slow_cold_temp_0_sample_30020014              9.7 s
    degen      slow_cold_temp_0_sample_30020015              7.4 s
    degen      slow_cold_temp_0_sample_30020016              6.6 s
    degen      slow_cold_temp_0_sample_30020017              7.6 s
    degen      slow_cold_temp_0_sample_30020018             12.1 s
    degen      slow_cold_temp_0_sample_30020019             10.6 s
    degen      slow_cold_temp_0_sample_30020020             10.5 s
    degen      slow_cold_temp_0_sample_30020021             12.5 s
    degen      slow_cold_temp_0_sample_30020022             12.7 s
    degen      slow_cold_temp_0_sample_30020023              8.8 s
    degen      slow_cold_temp_0_sample_30020024              9.8 s
    degen      slow_cold_temp_100_sample_30020001            8.2 s
    degen      slow_cold_temp_100_sample_30020002           12.6 s
    degen      slow_cold_temp_100_sample_30020003           12.1 s
    degen      slow_cold_temp_100_sample_30020004           15.0 s
    degen      slow_cold_temp_100_sample_30020005            8.4 s
    degen      slow_cold_temp_100_sample_30020006           11.2 s
    degen      slow_cold_temp_100_sample_30020007           10.8 s
    degen      slow_cold_temp_100_sample_30020008           10.0 s
    degen      slow_cold_temp_100_sample_30020009            9.1 s
    degen      slow_cold_temp_100_sample_30020010           12.9 s
    degen      slow_cold_temp_100_sample_30020011           10.1 s
    degen      slow_cold_temp_100_sample_30020012           10.9 s
    degen      slow_cold_temp_100_sample_30020013           10.7 s
    degen      slow_cold_temp_100_sample_30020014            7.3 s
    degen      slow_cold_temp_100_sample_30020015            7.7 s
    degen      slow_cold_temp_100_sample_30020016           10.7 s
    degen      slow_cold_temp_100_sample_30020017            8.2 s
    degen      slow_cold_temp_100_sample_30020018           15.7 s
    degen      slow_cold_temp_100_sample_30020019            9.0 s
    degen      slow_cold_temp_100_sample_30020020            9.6 s
    degen      slow_cold_temp_100_sample_30020021           10.1 s
    degen      slow_cold_temp_100_sample_30020022           13.4 s
    degen      slow_cold_temp_100_sample_30020023            8.0 s
    degen      slow_cold_temp_100_sample_30020024           16.7 s
    drift      slow_cold_sample_30020001                    26.2 s
    drift      slow_cold_sample_30020002                    28.7 s
    drift      slow_cold_sample_30020003                    27.0 s
    drift      slow_cold_sample_30020004                    25.9 s
    drift      slow_cold_sample_30020005                    32.7 s
    drift      slow_cold_sample_30020006                    28.7 s
    drift      slow_cold_sample_30020007                    30.6 s
    drift      slow_cold_sample_30020008                    25.6 s
    drift      slow_cold_sample_30020009                    27.7 s
    drift      slow_cold_sample_30020010                    28.2 s
    drift      slow_cold_sample_30020011                    40.3 s
    drift      slow_cold_sample_30020012                    30.2 s
    drift      slow_cold_sample_30020013                    27.0 s
    drift      slow_cold_sample_30020014                    23.6 s
    drift      slow_cold_sample_30020015                    37.9 s
    drift      slow_cold_sample_30020016                    27.8 s
    drift      slow_cold_sample_30020017                    26.1 s
    drift      slow_cold_sample_30020018                    27.4 s
    drift      slow_cold_sample_30020019                    33.2 s
    drift      slow_cold_sample_30020020                    38.1 s
    drift      slow_cold_sample_30020021                    31.1 s
    drift      slow_cold_sample_30020022                    30.9 s
    drift      slow_cold_sample_30020023                    31.1 s
    drift      slow_cold_sample_30020024                    33.5 s
    trim       slow_cold_sample_30020001                    21.0 s
    trim       slow_cold_sample_30020002                    26.1 s
    trim       slow_cold_sample_30020003                    30.1 s
    trim       slow_cold_sample_30020004                    31.1 s
    trim       slow_cold_sample_30020005                    33.1 s
    trim       slow_cold_sample_30020006                    26.0 s
    trim       slow_cold_sample_30020007                    20.6 s
    trim       slow_cold_sample_30020008                    29.7 s
    trim       slow_cold_sample_30020009                    28.4 s
    trim       slow_cold_sample_30020010                    28.7 s
    trim       slow_cold_sample_30020011                    24.8 s
    trim       slow_cold_sample_30020012                    26.4 s
    trim       slow_cold_sample_30020013                    27.5 s
    trim       slow_cold_sample_30020014                    29.8 s
    trim       slow_cold_sample_30020015                    27.0 s
    trim       slow_cold_sample_30020016                    25.9 s
    trim       slow_cold_sample_30020017                    24.6 s
    trim       slow_cold_sample_30020018                    27.1 s
    trim       slow_cold_sample_30020019                    22.1 s
    trim       slow_cold_sample_30020020                    21.5 s
    trim       slow_cold_sample_30020021                    23.9 s
    trim       slow_cold_sample_30020022                    22.4 s
    trim       slow_cold_sample_30020023                    28.6 s
    trim       slow_cold_sample_30020024                    28.3 s

mismatch_fast_hot
-----------------

Command, 378 s wall::

    signoff sim signoff/laktrim.toml trim drift degen --corner fast_hot --samples 24 --seed 3003 -j 6 --out /work/main/build/crossings/mismatch_fast_hot

Output::

    trim fast_hot mismatch: untrimmed_mv=-1.9479..3.0899(sigma 1.41), code=25..41(sigma 4.75), offset_mv=0.012308..0.16717(sigma 0.0489)
    drift fast_hot mismatch: code=25..41(sigma 4.75), offset_27_uv=-136.84..118.19(sigma 81.2), offset_0_uv=-124.96..114.83(sigma 74.3), offset_100_uv=-167.17..149.99(sigma 103), cold_uv_per_c=0.096578..0.78757(sigma 0.167), hot_uv_per_c=0.083562..0.89678(sigma 0.183)
    degen fast_hot temp=0 mismatch: bit0_v=0.65694..0.69066(sigma 0.00821), bit1_v=0.64146..0.67244(sigma 0.00738), bit2_v=0.62536..0.65802(sigma 0.00832), bit3_v=0.60211..0.6419(sigma 0.00886), bit4_v=0.58806..0.61941(sigma 0.00791), bit5_v=0.56741..0.60602(sigma 0.00873), half_v=0.66991..0.70187(sigma 0.00773), master_v=0.57059..0.6092(sigma 0.00767), min_v=0.56741..0.60602(sigma 0.00873), master_margin_v=1.1662..1.2158(sigma 0.0114), rail_margin_v=0.53514..0.59417(sigma 0.0132), widlar_in_margin_v=2.0764..2.0853(sigma 0.00211), widlar_out_margin_v=1.2946..1.3177(sigma 0.00667), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53514..0.59417(sigma 0.0132)
    degen fast_hot temp=100 mismatch: bit0_v=0.90357..0.94625(sigma 0.0109), bit1_v=0.8821..0.92179(sigma 0.00961), bit2_v=0.85927..0.90104(sigma 0.0109), bit3_v=0.82776..0.87882(sigma 0.0116), bit4_v=0.80856..0.84878(sigma 0.0104), bit5_v=0.78067..0.83067(sigma 0.0115), half_v=0.92156..0.9618(sigma 0.0102), master_v=0.78495..0.83427(sigma 0.00996), min_v=0.78067..0.83067(sigma 0.0115), master_margin_v=1.1662..1.2158(sigma 0.0114), rail_margin_v=0.53514..0.59417(sigma 0.0132), widlar_in_margin_v=2.0764..2.0853(sigma 0.00211), widlar_out_margin_v=1.2946..1.3177(sigma 0.00667), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53514..0.59417(sigma 0.0132)
    degen fast_hot mismatch: bit0_v=0.90357..0.94625(sigma 0.0109), bit1_v=0.8821..0.92179(sigma 0.00961), bit2_v=0.85927..0.90104(sigma 0.0109), bit3_v=0.82776..0.87882(sigma 0.0116), bit4_v=0.80856..0.84878(sigma 0.0104), bit5_v=0.78067..0.83067(sigma 0.0115), half_v=0.92156..0.9618(sigma 0.0102), master_v=0.78495..0.83427(sigma 0.00996), min_v=0.78067..0.83067(sigma 0.0115), master_margin_v=1.1662..1.2158(sigma 0.0114), rail_margin_v=0.53514..0.59417(sigma 0.0132), widlar_in_margin_v=2.0764..2.0853(sigma 0.00211), widlar_out_margin_v=1.2946..1.3177(sigma 0.00667), reference_margin_v=1.777..1.7894(sigma 0.00352), mirror_margin_v=0.53514..0.59417(sigma 0.0132)
    degen fast_hot: bit0_v=0.92573, bit1_v=0.90324, bit2_v=0.88055, bit3_v=0.85752, bit4_v=0.83378, bit5_v=0.80869, half_v=0.94814, master_v=0.80949, min_v=0.80869, master_margin_v=1.1864, rail_margin_v=0.56404, widlar_in_margin_v=2.0799, widlar_out_margin_v=1.3032, reference_margin_v=1.7819, mirror_margin_v=0.56404
    row offset_calibrated, met on the schematic: 0.167172 mV (at most 0.5) at fast_hot sample 30030001; 24 values from 0.012308 to 0.16717
    row drift_to_cold, met on the schematic: 0.787567 uV/C (at most 4) at fast_hot sample 30030023; 24 values from 0.096578 to 0.78757
    row drift_to_hot, met on the schematic: 0.896777 uV/C (at most 4) at fast_hot sample 30030023; 24 values from 0.083562 to 0.89678
    row offset_sigma_untrimmed, met on the schematic: 1.412727 mV (at most 2) at fast_hot, sigma of 24 samples
    row degeneration, met on the schematic: 0.567406 V (at least 0.5) at fast_hot temp=0 sample 30030022; 48 values from 0.56741 to 0.83067
    row degeneration_crossing, met on the schematic: 0.780668 V (at least 0.55) at fast_hot sample 30030022; 24 values from 0.78067 to 0.83067
    row mirror_margin, met on the schematic: 0.564036 V (at least 0.3) at fast_hot
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 4 more; runs in build/crossings/mismatch_fast_hot/spec

CPU time of each run::

    degen      fast_hot                                     10.2 s
    degen      fast_hot_sample_30030001                     10.5 s
    degen      fast_hot_sample_30030002                      7.2 s
    degen      fast_hot_sample_30030003                      8.1 s
    degen      fast_hot_sample_30030004                      8.4 s
    degen      fast_hot_sample_30030005                      9.0 s
    degen      fast_hot_sample_30030006                      6.8 s
    degen      fast_hot_sample_30030007                     10.0 s
    degen      fast_hot_sample_30030008                      8.0 s
    degen      fast_hot_sample_30030009                      6.5 s
    degen      fast_hot_sample_30030010                      6.5 s
    degen      fast_hot_sample_30030011                      8.7 s
    degen      fast_hot_sample_30030012                      8.1 s
    degen      fast_hot_sample_30030013                      7.9 s
    degen      fast_hot_sample_30030014                     10.9 s
    degen      fast_hot_sample_30030015                      8.4 s
    degen      fast_hot_sample_30030016                      8.3 s
    degen      fast_hot_sample_30030017                      6.8 s
    degen      fast_hot_sample_30030018                      9.4 s
    degen      fast_hot_sample_30030019                     10.3 s
    degen      fast_hot_sample_30030020                      9.0 s
    degen      fast_hot_sample_30030021                      6.8 s
    degen      fast_hot_sample_30030022                      7.2 s
    degen      fast_hot_sample_30030023                      8.5 s
    degen      fast_hot_sample_30030024                      7.7 s
    degen      fast_hot_temp_0_sample_30030001               8.1 s
    degen      fast_hot_temp_0_sample_30030002               8.2 s
    degen      fast_hot_temp_0_sample_30030003               8.2 s
    degen      fast_hot_temp_0_sample_30030004               8.6 s
    degen      fast_hot_temp_0_sample_30030005               9.9 s
    degen      fast_hot_temp_0_sample_30030006               8.6 s
    degen      fast_hot_temp_0_sample_30030007               7.8 s
    degen      fast_hot_temp_0_sample_30030008               9.7 s
    degen      fast_hot_temp_0_sample_30030009              10.2 s
    degen      fast_hot_temp_0_sample_30030010               7.6 s
    degen      fast_hot_temp_0_sample_30030011               8.7 s
    degen      fast_hot_temp_0_sample_30030012               8.0 s
    degen      fast_hot_temp_0_sample_30030013               8.9 s
    degen      fast_hot_temp_0_sample_30030014               7.0 s
    degen      fast_hot_temp_0_sample_30030015               9.8 s
    degen      fast_hot_temp_0_sample_30030016               7.5 s
    degen      fast_hot_temp_0_sample_30030017               7.2 s
    degen      fast_hot_temp_0_sample_30030018              10.4 s
    degen      fast_hot_temp_0_sample_30030019               7.8 s
    degen      fast_hot_temp_0_sample_30030020               8.2 s
    degen      fast_hot_temp_0_sample_30030021               6.0 s
    degen      fast_hot_temp_0_sample_30030022               8.2 s
    degen      fast_hot_temp_0_sample_30030023               5.6 s
    degen      fast_hot_temp_0_sample_30030024               9.4 s
    degen      fast_hot_temp_100_sample_30030001             7.5 s
    degen      fast_hot_temp_100_sample_30030002             9.3 s
    degen      fast_hot_temp_100_sample_30030003             7.7 s
    degen      fast_hot_temp_100_sample_30030004            12.4 s
    degen      fast_hot_temp_100_sample_30030005            11.3 s
    degen      fast_hot_temp_100_sample_30030006             5.6 s
    degen      fast_hot_temp_100_sample_30030007             5.9 s
    degen      fast_hot_temp_100_sample_30030008             7.9 s
    degen      fast_hot_temp_100_sample_30030009             7.2 s
    degen      fast_hot_temp_100_sample_30030010             6.0 s
    degen      fast_hot_temp_100_sample_30030011             8.6 s
    degen      fast_hot_temp_100_sample_30030012             8.1 s
    degen      fast_hot_temp_100_sample_30030013             9.1 s
    degen      fast_hot_temp_100_sample_30030014            10.4 s
    degen      fast_hot_temp_100_sample_30030015             9.5 s
    degen      fast_hot_temp_100_sample_30030016             8.9 s
    degen      fast_hot_temp_100_sample_30030017             5.8 s
    degen      fast_hot_temp_100_sample_30030018             7.5 s
    degen      fast_hot_temp_100_sample_30030019            11.2 s
    degen      fast_hot_temp_100_sample_30030020             8.5 s
    degen      fast_hot_temp_100_sample_30030021             9.4 s
    degen      fast_hot_temp_100_sample_30030022             7.8 s
    degen      fast_hot_temp_100_sample_30030023             8.1 s
    degen      fast_hot_temp_100_sample_30030024             8.4 s
    drift      fast_hot_sample_30030001                     34.9 s
    drift      fast_hot_sample_30030002                     31.7 s
    drift      fast_hot_sample_30030003                     34.4 s
    drift      fast_hot_sample_30030004                     37.2 s
    drift      fast_hot_sample_30030005                     36.5 s
    drift      fast_hot_sample_30030006                     31.3 s
    drift      fast_hot_sample_30030007                     32.6 s
    drift      fast_hot_sample_30030008                     27.8 s
    drift      fast_hot_sample_30030009                     31.5 s
    drift      fast_hot_sample_30030010                     42.7 s
    drift      fast_hot_sample_30030011                     33.0 s
    drift      fast_hot_sample_30030012                     35.9 s
    drift      fast_hot_sample_30030013                     40.2 s
    drift      fast_hot_sample_30030014                     35.9 s
    drift      fast_hot_sample_30030015                     30.4 s
    drift      fast_hot_sample_30030016                     37.9 s
    drift      fast_hot_sample_30030017                     39.8 s
    drift      fast_hot_sample_30030018                     30.8 s
    drift      fast_hot_sample_30030019                     33.1 s
    drift      fast_hot_sample_30030020                     30.8 s
    drift      fast_hot_sample_30030021                     31.9 s
    drift      fast_hot_sample_30030022                     38.0 s
    drift      fast_hot_sample_30030023                     37.4 s
    drift      fast_hot_sample_30030024                     38.6 s
    trim       fast_hot_sample_30030001                     26.9 s
    trim       fast_hot_sample_30030002                     37.0 s
    trim       fast_hot_sample_30030003                     28.9 s
    trim       fast_hot_sample_30030004                     33.9 s
    trim       fast_hot_sample_30030005                     39.0 s
    trim       fast_hot_sample_30030006                     29.9 s
    trim       fast_hot_sample_30030007                     28.7 s
    trim       fast_hot_sample_30030008                     33.5 s
    trim       fast_hot_sample_30030009                     25.2 s
    trim       fast_hot_sample_30030010                     25.2 s
    trim       fast_hot_sample_30030011                     27.4 s
    trim       fast_hot_sample_30030012                     21.9 s
    trim       fast_hot_sample_30030013                     24.1 s
    trim       fast_hot_sample_30030014                     30.8 s
    trim       fast_hot_sample_30030015                     25.3 s
    trim       fast_hot_sample_30030016                     36.4 s
    trim       fast_hot_sample_30030017                     22.5 s
    trim       fast_hot_sample_30030018                     23.1 s
    trim       fast_hot_sample_30030019                     34.2 s
    trim       fast_hot_sample_30030020                     25.9 s
    trim       fast_hot_sample_30030021                     20.9 s
    trim       fast_hot_sample_30030022                     25.0 s
    trim       fast_hot_sample_30030023                     32.4 s
    trim       fast_hot_sample_30030024                     23.1 s

system_slow_cold
----------------

Command, 372 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner slow_cold --samples 3 --seed 4001 -j 6 --out /work/main/build/crossings/system_slow_cold

Output::

    system slow_cold: offset_v=1.3926e-05, offset_mv=0.013926, code_t0=3.6275e-09, code_t1=3.6275e-09, code_t2=3.6275e-09, code_t3=3.6275e-09, code_t4=3.6275e-09, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.85975
    system slow_cold mismatch: offset_v=-0.00013968..8.2834e-05(sigma 0.000113), offset_mv=0.058501..0.13968(sigma 0.0417), code_t0=1.08, code_t1=3.8321e-09..1.08(sigma 0.624), code_t2=3.6382e-09..3.8164e-09(sigma 9.21e-11), code_t3=3.4806e-09..3.718e-09(sigma 1.22e-10), code_t4=3.3381e-09..3.5258e-09(sigma 1e-10), code_t5=1.08, code=33..35(sigma 1.15), cal_cycles=51, vce_max_v=0.85865..0.862(sigma 0.00179)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at slow_cold
    row hbt_vce, met on the schematic: 0.859748 V (at most 1.2) at slow_cold
    row whole_circuit_typical, met on the schematic: 0.139681 mV (at most 0.5) at slow_cold sample 40010002; 3 values from 0.058501 to 0.13968
    row whole_circuit_corners, met on the schematic: 0.0139264 mV (at most 0.5) at slow_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 5 more; runs in build/crossings/system_slow_cold/spec

CPU time of each run::

    system     slow_cold                                   337.3 s
    system     slow_cold_sample_40010001                   351.4 s
    system     slow_cold_sample_40010002                   363.5 s
    system     slow_cold_sample_40010003                   355.4 s

system_ff_hot_low
-----------------

Command, 329 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ff_hot_low --samples 3 --seed 4002 -j 6 --out /work/main/build/crossings/system_ff_hot_low

Output::

    system ff_hot_low: offset_v=2.1861e-05, offset_mv=0.021861, code_t0=7.9912e-06, code_t1=7.9912e-06, code_t2=7.9912e-06, code_t3=7.9912e-06, code_t4=7.9912e-06, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.74608
    system ff_hot_low mismatch: offset_v=-0.00018411..-1.5934e-05(sigma 9.12e-05), offset_mv=0.015934..0.18411(sigma 0.0912), code_t0=8.3825e-06..1.0294e-05(sigma 1.09e-06), code_t1=1.08..1.08(sigma 5.77e-07), code_t2=7.9378e-06..1.08(sigma 0.624), code_t3=8.2779e-06..1.08(sigma 0.624), code_t4=7.3496e-06..1.08(sigma 0.624), code_t5=7.1545e-06..1.08(sigma 0.624), code=30..34(sigma 2.31), cal_cycles=51, vce_max_v=0.74855..0.75488(sigma 0.00317)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ff_hot_low
    row hbt_vce, met on the schematic: 0.746084 V (at most 1.2) at ff_hot_low
    row whole_circuit_typical, met on the schematic: 0.18411 mV (at most 0.5) at ff_hot_low sample 40020002; 3 values from 0.015934 to 0.18411
    row whole_circuit_corners, met on the schematic: 0.0218607 mV (at most 0.5) at ff_hot_low
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 5 more; runs in build/crossings/system_ff_hot_low/spec

CPU time of each run::

    system     ff_hot_low                                  315.5 s
    system     ff_hot_low_sample_40020001                  304.4 s
    system     ff_hot_low_sample_40020002                  321.6 s
    system     ff_hot_low_sample_40020003                  287.3 s

system_ss_hot_low
-----------------

Command, 373 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ss_hot_low --samples 3 --seed 4003 -j 6 --out /work/main/build/crossings/system_ss_hot_low

Output::

    system ss_hot_low: offset_v=1.3304e-05, offset_mv=0.013304, code_t0=1.9326e-07, code_t1=1.9326e-07, code_t2=1.9326e-07, code_t3=1.9326e-07, code_t4=1.9326e-07, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.7661
    system ss_hot_low mismatch: offset_v=-0.00011755..0.00012424(sigma 0.000124), offset_mv=0.042128..0.12424(sigma 0.0456), code_t0=1.8662e-07..1.08(sigma 0.624), code_t1=1.84e-07..1.08(sigma 0.624), code_t2=1.9923e-07..1.08(sigma 0.624), code_t3=1.8944e-07..1.08(sigma 0.624), code_t4=1.551e-07..1.08(sigma 0.624), code_t5=1.8242e-07..1.08(sigma 0.624), code=30..37(sigma 3.61), cal_cycles=51, vce_max_v=0.76718..0.77431(sigma 0.00374)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ss_hot_low
    row hbt_vce, met on the schematic: 0.766098 V (at most 1.2) at ss_hot_low
    row whole_circuit_typical, met on the schematic: 0.124237 mV (at most 0.5) at ss_hot_low sample 40030002; 3 values from 0.042128 to 0.12424
    row whole_circuit_corners, met on the schematic: 0.0133044 mV (at most 0.5) at ss_hot_low
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 5 more; runs in build/crossings/system_ss_hot_low/spec

CPU time of each run::

    system     ss_hot_low                                  365.3 s
    system     ss_hot_low_sample_40030001                  300.8 s
    system     ss_hot_low_sample_40030002                  338.1 s
    system     ss_hot_low_sample_40030003                  318.9 s

system_ss_fast_passives_cold
----------------------------

Command, 439 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ss_fast_passives_cold --samples 3 --seed 4004 -j 6 --out /work/main/build/crossings/system_ss_fast_passives_cold

Output::

    system ss_fast_passives_cold: offset_v=1.8287e-05, offset_mv=0.018287, code_t0=3.6277e-09, code_t1=3.6277e-09, code_t2=3.6277e-09, code_t3=3.6277e-09, code_t4=3.6277e-09, code_t5=1.08, code=32, cal_cycles=51, vce_max_v=0.84515
    system ss_fast_passives_cold mismatch: offset_v=-7.459e-05..-6.8851e-05(sigma 3e-06), offset_mv=0.068851..0.07459(sigma 0.003), code_t0=3.5035e-09..1.08(sigma 0.624), code_t1=3.5999e-09..1.08(sigma 0.624), code_t2=3.6801e-09..1.08(sigma 0.624), code_t3=3.4971e-09..1.08(sigma 0.624), code_t4=3.6329e-09..1.08(sigma 0.624), code_t5=3.6425e-09..1.08(sigma 0.624), code=28..35(sigma 3.51), cal_cycles=51, vce_max_v=0.84607..0.85119(sigma 0.00287)
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ss_fast_passives_cold
    row hbt_vce, met on the schematic: 0.845155 V (at most 1.2) at ss_fast_passives_cold
    row whole_circuit_typical, met on the schematic: 0.0745901 mV (at most 0.5) at ss_fast_passives_cold sample 40040002; 3 values from 0.068851 to 0.07459
    row whole_circuit_corners, met on the schematic: 0.0182873 mV (at most 0.5) at ss_fast_passives_cold
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 5 more; runs in build/crossings/system_ss_fast_passives_cold/spec

CPU time of each run::

    system     ss_fast_passives_cold                       372.8 s
    system     ss_fast_passives_cold_sample_40040001       421.1 s
    system     ss_fast_passives_cold_sample_40040002       429.2 s
    system     ss_fast_passives_cold_sample_40040003       420.2 s

system_ff_slow_passives_hot
---------------------------

Command, 317 s wall::

    signoff sim signoff/crossings/laktrim_crossings.toml system --corner ff_slow_passives_hot --samples 3 --seed 4005 -j 6 --out /work/main/build/crossings/system_ff_slow_passives_hot

Output::

    system ff_slow_passives_hot: offset_v=1.1526e-05, offset_mv=0.011526, code_t0=7.6835e-06, code_t1=7.6835e-06, code_t2=7.6835e-06, code_t3=7.6835e-06, code_t4=7.6835e-06, code_t5=1.32, code=32, cal_cycles=51, vce_max_v=0.76921
    system ff_slow_passives_hot mismatch: 1 of 3 runs failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.0021e-06, timestep = 2.5e-21: trouble with node "q.xdut.xcore.xtrim.xq5.qnpn13g2#collector", tran simulation(s) aborted and 1 more; see build/crossings/system_ff_slow_passives_hot/spec/system/ff_slow_passives_hot_sample_40050002/run.log
    row calibration_cycles, met on the schematic: 51 cycles (at most 64) at ff_slow_passives_hot
    row hbt_vce, met on the schematic: 0.769214 V (at most 1.2) at ff_slow_passives_hot
    row whole_circuit_typical, not measured: 1 of 3 runs gave no value: at ff_slow_passives_hot sample 40050002, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.0021e-06, timestep = 2.5e-21: trouble with node "q.xdut.xcore.xtrim.xq5.qnpn13g2#collector", tran simulation(s) aborted and 1 more; see build/crossings/system_ff_slow_passives_hot/spec/system/ff_slow_passives_hot_sample_40050002/run.log
    row whole_circuit_corners, met on the schematic: 0.0115259 mV (at most 0.5) at ff_slow_passives_hot
    Not a sign-off. Schematic of sg13g2_buf_1, bias, cascode_load, cmfb, input_switch and 5 more; runs in build/crossings/system_ff_slow_passives_hot/spec
    
    (signoff sim ended with an error: child process exited abnormally)

CPU time of each run::

    system     ff_slow_passives_hot                        294.6 s
    system     ff_slow_passives_hot_sample_40050001        308.8 s
    system     ff_slow_passives_hot_sample_40050002        182.0 s
    system     ff_slow_passives_hot_sample_40050003        284.6 s
