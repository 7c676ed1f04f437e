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
            [file join $root benches logic laktrim_schedule.sv] \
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

# the logic bench's judgement of case lines and listed misses
proc logic_check {name ok} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        puts "FAIL $name"
        incr failed
    }
}

source [file join $root scripts logic_bench.tcl]
set log "ok a\nFAIL b: code 3, expected 4;\n  edge 9\nok c\nFAIL d: late;\ncases = 4, failed = 2\n"
set misses {b {decision near zero} c {stale} e {gone}}
lassign [judge $log $misses] lines failures cases
logic_check "judge counts a failure, a stale miss and a miss not run" \
    [expr {$failures == 3 && $cases == 4}]
logic_check "judge lists a miss by its reason" [expr {"miss b: decision near zero" in $lines}]
logic_check "judge keeps the schedule's detail lines" [expr {"  edge 9" in $lines}]
foreach {what bad} {
    "no summary line" "ok a\n"
    "an unexpected line" "ok a\nnoise\ncases = 1, failed = 0\n"
    "a summary short of the cases" "ok a\nok b\ncases = 1, failed = 0\n"
    "a failed count short of the failures" "FAIL a: x\ncases = 1, failed = 0\n"
    "a case reported twice" "ok a\nok a\ncases = 2, failed = 0\n"
    "no case" "cases = 0, failed = 0\n"
} {
    logic_check "judge refuses $what" [catch {judge $bad {}}]
}

# both benches refuse, with nothing on stdout, when the logic does not compile
set tree [file join $build broken]
file delete -force $tree
foreach folder {rtl model scripts benches/logic tests} {
    file mkdir [file join $tree $folder]
}
foreach path {model/laktrim_rnm.sv scripts/logic_bench.tcl scripts/reset_test.tcl
              benches/logic/laktrim_schedule.sv benches/logic/laktrim_logic_tb.sv
              benches/logic/laktrim_reset_tb.sv} {
    if {[file exists [file join $root $path]]} {
        file copy [file join $root $path] [file join $tree $path]
    }
}
set channel [open [file join $tree rtl laktrim_cal.sv] w]
puts $channel "module laktrim_cal (input logic clk;"
close $channel
unset -nocomplain env(SIGNOFF_DIR)
foreach script {logic_bench reset_test} {
    set code [catch {exec [info nameofexecutable] [file join $tree scripts $script.tcl] \
                         2>/dev/null} out]
    logic_check "$script exits non-zero with no figure on a compile error" \
        [expr {$code != 0 && ![regexp {=} $out]}]
}
file delete -force $tree

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
