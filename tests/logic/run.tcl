#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set build [file join $root build logic]
file mkdir $build

set passed 0
set failed 0

# a compile or run that breaks, or a log without its summary line, counts
# as one failed check, so a bench that cannot run never reads as a pass.
foreach n_amp {6 4} {
    set image [file join $build laktrim_cal_tb_n$n_amp.vvp]
    file delete $image

    if {[catch {exec iverilog -g2012 -Wall -P laktrim_cal_tb.N_AMP=$n_amp \
            -s laktrim_cal_tb -o $image \
            [file join $root rtl laktrim_cal.sv] \
            [file join $root tests logic laktrim_cal_tb.sv] 2>@1} message]} {
        puts "N_AMP=$n_amp: iverilog failed\n$message"
        incr failed
        continue
    }

    if {[catch {exec vvp -n $image 2>@1} log]} {
        puts "N_AMP=$n_amp: vvp failed\n$log"
        incr failed
        continue
    }

    set summary 0
    foreach line [split $log \n] {
        if {[string match "FAIL *" $line] || [string match "  *" $line]} {
            puts "N_AMP=$n_amp: $line"
        }
        if {[regexp {^checks: (\d+) passed, (\d+) failed$} $line -> p f]} {
            incr passed $p
            incr failed $f
            incr summary
        }
    }
    if {$summary != 1} {
        puts "N_AMP=$n_amp: no summary line from the testbench"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
