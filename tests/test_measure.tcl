source [file join [file dirname [info script]] run.tcl]
source [file join $test::root scripts measure.tcl]
set cases [file join $test::root tests cases wrdata]

proc numbers {list} {
    return [lmap value $list {format %.6g $value}]
}

# read_table on the ngspice layout
test::equal read_table_names {dict keys [measure::read_table $cases/good.dat]} {time vdd v(out) itail}
test::equal read_table_values {numbers [dict get [measure::read_table $cases/good.dat] itail]} {0 -0.0001 -0.0002}
test::near read_table_middle {lindex [dict get [measure::read_table $cases/good.dat] v(out)] 1} 0.25 1e-12
test::equal read_table_repeated {dict keys [measure::read_table $cases/repeated.dat]} {time vdd}

test::fails read_table_missing {measure::read_table $cases/no_such.dat} "*no such file*"
test::fails read_table_empty {measure::read_table $cases/empty.dat} "*empty*"
test::fails read_table_blank {measure::read_table $cases/blank.dat} "*empty*"
test::fails read_table_header_only {measure::read_table $cases/header_only.dat} "*no rows*"
test::fails read_table_short_row {measure::read_table $cases/short_row.dat} "*line 3: 1 fields, header has 2*"
test::fails read_table_nan {measure::read_table $cases/nan.dat} "*line 3*not a number*"
test::fails read_table_inf {measure::read_table $cases/inf.dat} "*line 3*not a number*"
test::fails read_table_letter {measure::read_table $cases/letter.dat} "*line 3*not a number*"
test::fails read_table_no_names {measure::read_table $cases/no_names.dat} "*wr_vecnames*"
test::fails read_table_clash {measure::read_table $cases/clash.dat} "*vdd appears twice*"

# crossings of a rising ramp, a falling ramp and a triangle
set t {0 1 2 3 4 5 6 7 8 9 10}
set up $t
set down [lmap x $t {expr {10 - $x}}]
set triangle {0 2 4 6 8 10 8 6 4 2 0}
test::equal crossings_rise {numbers [measure::crossings $t $up 2.5 rise]} 2.5
test::equal crossings_rise_on_fall {measure::crossings $t $down 2.5 rise} {}
test::equal crossings_fall {numbers [measure::crossings $t $down 2.5 fall]} 7.5
test::equal crossings_fall_on_rise {measure::crossings $t $up 2.5 fall} {}
test::equal crossings_both {numbers [measure::crossings $t $triangle 5 both]} {2.5 7.5}
test::equal crossings_peak_at_level {numbers [measure::crossings $t $triangle 10 both]} {5 5}
test::equal crossings_peak_below_level {measure::crossings $t $triangle 10.5 both} {}
test::fails crossings_direction {measure::crossings $t $up 2.5 up} "*rise, fall or both*"
test::fails crossings_empty {measure::crossings {} {} 2.5 rise} "*empty*"
test::fails crossings_unequal {measure::crossings $t [lrange $up 1 end] 2.5 rise} "*unequal*"

# ten cycles of a 1 s clock sampled every 0.25 s, rising edges at 0.375 + k
set clock_t {}
set clock {}
for {set i 0} {$i <= 40} {incr i} {
    lappend clock_t [expr {$i * 0.25}]
    lappend clock [expr {$i % 4 >= 2 ? 1.2 : 0.0}]
}
test::equal count_rising_all {measure::count_rising $clock_t $clock 0.6 0 10} 10
test::equal count_rising_window {measure::count_rising $clock_t $clock 0.6 2 5} 3
test::equal count_rising_to_included {measure::count_rising $clock_t $clock 0.6 0 0.375} 1
test::equal count_rising_from_excluded {measure::count_rising $clock_t $clock 0.6 0.375 1.375} 1
test::equal count_rising_inverted {measure::count_rising $clock_t [lmap x $clock {expr {1.2 - $x}}] 0.6 0 0.5} 0
test::fails count_rising_unequal {measure::count_rising $clock_t [lrange $clock 1 end] 0.6 0 10} "*unequal*"

# settling from above (enters the 0.3 band at 5.5) and from below (6.5)
set above {5 4 3 2 1 0.5 0.1 0.05 0.02 0.01 0}
set below {-8 -6 -4 -2 -1 -0.6 -0.4 -0.2 0 0 0}
test::near settle_above {measure::settle_time $t [list $above] {0} {0.3} 0} 5.5 1e-9
test::near settle_below {measure::settle_time $t [list $below] {0} {0.3} 0} 6.5 1e-9
test::near settle_wider_band {measure::settle_time $t [list $above] {0} {0.6} 0} 4.8 1e-9
test::near settle_latest_last {measure::settle_time $t [list $above $below] {0 0} {0.3 0.3} 0} 6.5 1e-9
test::near settle_latest_first {measure::settle_time $t [list $below $above] {0 0} {0.3 0.3} 0} 6.5 1e-9
test::near settle_from_start {measure::settle_time $t [list $above $below] {0 0} {0.3 0.3} 8} 8 1e-9
test::near settle_target_list {measure::settle_time $t [list [lmap a $above x $t {expr {$a + $x}}]] [list $t] {0.3} 0} 5.5 1e-9
test::fails settle_never {measure::settle_time $t [list $up] {0} {0.3} 0} "*never settled*"
test::fails settle_empty {measure::settle_time {} {{}} {0} {0.3} 0} "*empty*"
test::fails settle_unequal {measure::settle_time $t [list [lrange $above 1 end]] {0} {0.3} 0} "*unequal*"
test::fails settle_count {measure::settle_time $t [list $above $below] {0} {0.3 0.3} 0} "*differ in number*"

# supply ramp to 3.3 V in 1 us, flat after: within 0.1 % at 0.999 us
set ramp_t {}
set ramp {}
for {set i 0} {$i <= 20} {incr i} {
    lappend ramp_t [expr {$i * 1e-7}]
    lappend ramp [expr {min(3.3 * $i / 10.0, 3.3)}]
}
test::near ramp_end_rising {measure::ramp_end $ramp_t $ramp 0.001} 0.999e-6 1e-12
test::near ramp_end_falling {measure::ramp_end $ramp_t [lmap v $ramp {expr {-$v}}] 0.001} 0.999e-6 1e-12
test::near ramp_end_wider {measure::ramp_end $ramp_t $ramp 0.1} 0.9e-6 1e-12
test::fails ramp_end_zero {measure::ramp_end $t $down 0.001} "*zero*"
test::fails ramp_end_empty {measure::ramp_end {} {} 0.001} "*empty*"
test::fails ramp_end_unequal {measure::ramp_end $ramp_t [lrange $ramp 1 end] 0.001} "*unequal*"

# max_difference: sign, worst first and last, all negative
set a {0.5 1.2 0.9 0.3 0.1}
set b {0 0.1 0.5 0.2 0.4}
test::equal max_difference_middle {numbers [measure::max_difference {0 1 2 3 4} $a $b]} {1.1 1}
test::equal max_difference_swapped {numbers [measure::max_difference {0 1 2 3 4} $b $a]} {0.3 4}
test::equal max_difference_first {numbers [measure::max_difference {0 1 2} {2 1 1} {0 0 0}]} {2 0}
test::equal max_difference_last {numbers [measure::max_difference {0 1 2} {1 1 2} {0 0 0}]} {2 2}
test::equal max_difference_negative {numbers [measure::max_difference {0 1 2} {-3 -1 -2} {0 0 0}]} {-1 1}
test::fails max_difference_empty {measure::max_difference {} {} {}} "*empty*"
test::fails max_difference_unequal {measure::max_difference {0 1 2} {1 2} {0 0 0}} "*unequal*"
