set root [file dirname [file dirname [file normalize [info script]]]]

proc work_folder {root name} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic_bench $name]
    }
    file mkdir $folder
    return $folder
}

# one compile and run a value of N_AMP; any error ends the test with no figure
proc run_reset {root folder n_amp} {
    set image [file join $folder reset_n$n_amp.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -P laktrim_reset_tb.N_AMP=$n_amp \
            -s laktrim_reset_tb -o $image \
            [file join $root rtl laktrim_cal.sv] \
            [file join $root benches logic laktrim_reset_tb.sv] 2>@1} message]} {
        error "iverilog failed at N_AMP = $n_amp: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} log]} {
        error "vvp failed at N_AMP = $n_amp: $log"
    }
    set log_file [open [file join $folder reset_n$n_amp.log] w]
    puts $log_file $log
    close $log_file

    set unknown ""
    set names {}
    set samples 0
    foreach line [split $log \n] {
        if {[regexp {^unknown (\S+) = } $line -> name]} {
            puts $line
            lappend names $name
        } elseif {[string match "error: *" $line] || [string match "*ERROR*" $line]} {
            error "N_AMP = $n_amp: $line"
        } elseif {[regexp {^samples = (\d+)$} $line -> samples]} {
        } elseif {[regexp {^unknown_outputs = (\d+)$} $line -> count]} {
            if {$unknown ne ""} {
                error "N_AMP = $n_amp: two summary lines"
            }
            set unknown $count
        }
    }
    if {$unknown eq ""} {
        error "N_AMP = $n_amp: no unknown_outputs line from the testbench"
    }
    if {$samples < 1000} {
        error "N_AMP = $n_amp: only $samples samples of the outputs"
    }
    if {$unknown != [llength $names]} {
        error "N_AMP = $n_amp: $unknown unknown outputs counted, [llength $names] listed"
    }
    return $names
}

# the macro's count, and the shorter one that the schedule allows; an
# output unknown at both counts is one unknown output
set folder [work_folder $root reset]
set unknown {}
foreach n_amp {6 4} {
    if {[catch {run_reset $root $folder $n_amp} names]} {
        puts stderr "reset_test: $names"
        exit 1
    }
    lappend unknown {*}$names
}
puts "unknown_outputs = [llength [lsort -unique $unknown]]"
