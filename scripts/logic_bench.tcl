set root [file dirname [file dirname [file normalize [info script]]]]

proc work_folder {root} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic_bench bench]
    }
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# cases of this bench listed in tests/known_misses as logic_bench:CASE reason
proc known_misses {root} {
    set misses {}
    set path [file join $root tests known_misses]
    if {![file exists $path]} {
        return $misses
    }
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*logic_bench:(\S+)\s*(.*)$} $line -> name reason]} {
            dict set misses $name [string trim $reason]
        }
    }
    return $misses
}

proc simulate {root folder} {
    set sources {}
    foreach path {rtl/laktrim_cal.sv model/laktrim_rnm.sv
                  benches/logic/laktrim_schedule.sv benches/logic/laktrim_logic_tb.sv} {
        set file [file join $root $path]
        if {![file exists $file]} {
            error "$path is missing"
        }
        lappend sources $file
    }

    set image [file join $folder laktrim_logic_tb.vvp]
    set log [file join $folder laktrim_logic_tb.log]
    file delete $image $log
    if {[catch {exec iverilog -g2012 -Wall -s laktrim_logic_tb -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "vvp failed: $message"
    }
    return [read_text $log]
}

# the testbench's case lines against the listed misses; returns the lines
# to print, the failures and the number of cases
proc judge {log misses} {
    set failures 0
    set seen {}
    set summary ""
    set failed_lines 0
    set lines {}
    foreach line [split [string trimright $log] \n] {
        if {[regexp {^ok (\S+)$} $line -> name]} {
            lappend seen $name
            if {[dict exists $misses $name]} {
                lappend lines "FAIL $name: listed miss now passes"
                incr failures
            }
        } elseif {[regexp {^FAIL (\S+):(.*)$} $line -> name reason]} {
            lappend seen $name
            incr failed_lines
            if {[dict exists $misses $name]} {
                lappend lines "miss $name: [dict get $misses $name]"
            } else {
                lappend lines $line
                incr failures
            }
        } elseif {[regexp {^cases = (\d+), failed = (\d+)$} $line -> cases failed]} {
            if {$summary ne ""} {
                error "two summary lines"
            }
            set summary [list $cases $failed]
        } elseif {[string match "  *" $line]} {
            lappend lines $line
        } elseif {![regexp {: \$finish called at \d+} $line]} {
            error "unexpected line from the testbench: $line"
        }
    }

    if {$summary eq ""} {
        error "no summary line from the testbench"
    }
    lassign $summary cases failed
    if {$cases == 0 || $cases != [llength $seen]} {
        error "$cases cases in the summary, [llength $seen] reported"
    }
    if {$failed != $failed_lines} {
        error "$failed failed cases in the summary, $failed_lines reported"
    }
    if {[llength [lsort -unique $seen]] != [llength $seen]} {
        error "a case name is reported twice"
    }
    dict for {name reason} $misses {
        if {$name ni $seen} {
            lappend lines "FAIL $name: listed miss was not run"
            incr failures
        }
    }
    return [list $lines $failures $cases]
}

proc main {root} {
    set folder [work_folder $root]
    set log [simulate $root $folder]
    lassign [judge $log [known_misses $root]] lines failures cases
    foreach line $lines {
        puts $line
    }
    puts "cases = $cases"
    puts "failures = $failures"
}

# the tests source this file for judge, so the bench runs only as the main script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $root} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
