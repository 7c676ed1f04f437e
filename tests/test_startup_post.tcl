source [file join [file dirname [info script]] run.tcl]
set script [file join $test::root scripts startup_post.tcl]
set tclsh [info nameofexecutable]

# supply ramp 0 to 3.3 V in 1 us (within 0.1 % at 0.999 us), then each signal
# settles exponentially with its own time constant: outp from above, outn from
# below and itail towards -100 uA
proc write_startup {path tau_p tau_n tau_tail} {
    array set columns {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-9}]
        set ramp [expr {min($t / 1e-6, 1.0)}]
        set after [expr {max($t - 1e-6, 0.0)}]
        set vcm [expr {1.65 * $ramp}]
        lappend columns(time) $t
        lappend columns(vdd) [expr {3.3 * $ramp}]
        lappend columns(vcm) $vcm
        lappend columns(outp) [expr {$vcm + 0.5 * exp(-$after / $tau_p)}]
        lappend columns(outn) [expr {$vcm - 0.5 * exp(-$after / $tau_n)}]
        lappend columns(itail) [expr {-100e-6 * (1 - exp(-$after / $tau_tail))}]
    }
    set names {time vdd outp outn vcm itail}
    test::write_table $path $names [lmap name $names {set columns($name)}]
}

# outputs enter 10 mV of vcm after tau ln 50, the tail 1 % of its last value
# (at 9 us after the ramp, not quite -100 uA) after about tau ln 100
proc expected {tau_p tau_n tau_tail} {
    set rest [expr {exp(-9e-6 / $tau_tail)}]
    set tail [expr {-$tau_tail * log(0.01 * (1 - $rest) + $rest)}]
    set last [expr {max($tau_p * log(50), $tau_n * log(50), $tail)}]
    return [expr {(1e-6 + $last - 0.999e-6) * 1e6}]
}

proc settle_us {folder} {
    lassign [test::run env SIGNOFF_DIR=$folder $::tclsh $::script] code out err
    if {$code ne "0"} {
        error "exit $code: $err"
    }
    if {![regexp {^settle_us = (\S+)\n$} $out -> value]} {
        error "output is not one settle_us line: $out"
    }
    return $value
}

set folder [test::scratch]

# each signal the last to settle in turn
foreach {name tau_p tau_n tau_tail} {
    outp_last 0.5e-6 0.3e-6 0.3e-6
    outn_last 0.3e-6 0.6e-6 0.3e-6
    itail_last 0.2e-6 0.2e-6 1e-6
} {
    write_startup $folder/startup.dat $tau_p $tau_n $tau_tail
    test::near startup_$name {settle_us $folder} [expected $tau_p $tau_n $tau_tail] 0.0002
}
test::near startup_known_value {format %.3f [expected 0.5e-6 0.3e-6 0.3e-6]} 1.957 0.001

# refused inputs
file delete $folder/startup.dat
test::fails startup_missing_file {test::refusal env SIGNOFF_DIR=$folder $tclsh $script} "*startup.dat: no such file*"
test::fails startup_no_dir {test::refusal env -u SIGNOFF_DIR $tclsh $script} "*SIGNOFF_DIR is not set*"

write_startup $folder/startup.dat 0.5e-6 0.3e-6 0.3e-6
set channel [open $folder/startup.dat a]
puts $channel " 1.00100000e-05 -nan 1.65000000e+00 1.65000000e+00 1.65000000e+00 -1.00000000e-04"
close $channel
test::fails startup_nan_row {test::refusal env SIGNOFF_DIR=$folder $tclsh $script} "*line 1003*not a number*"

test::write_table $folder/startup.dat {time vdd outp outn vcm} {{0 1e-6 2e-6} {0 3.3 3.3} {0 1.65 1.65} {0 1.65 1.65} {0 1.65 1.65}}
test::fails startup_no_itail {test::refusal env SIGNOFF_DIR=$folder $tclsh $script} "*no column itail*"

test::write_table $folder/startup.dat {time vdd outp outn vcm itail} {{0 1e-6 2e-6} {0 3.3 3.3} {0 1.65 1.7} {0 1.65 1.65} {0 1.65 1.65} {0 -1e-4 -1e-4}}
test::fails startup_never_settles {test::refusal env SIGNOFF_DIR=$folder $tclsh $script} "*never settled*"

test::write_table $folder/startup.dat {time vdd outp outn vcm itail} {{0 1e-6 2e-6} {0 3.3 3.3} {0 1.65 1.65} {0 1.65 1.65} {0 1.65 1.65} {0 0 0}}
test::fails startup_dead_tail {test::refusal env SIGNOFF_DIR=$folder $tclsh $script} "*itail ends at zero*"

file delete -force $folder
