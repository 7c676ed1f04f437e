namespace eval test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc test::report {name failure} {
    if {$failure eq ""} {
        puts "ok $name"
    } else {
        puts "FAIL $name: [string map {\n { }} $failure]"
    }
}

# script must return a number within tolerance of expected
proc test::near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} result]} {
        report $name "error: $result"
    } elseif {![string is double -strict $result] || abs($result - $expected) > $tolerance} {
        report $name "got $result, expected $expected"
    } else {
        report $name ""
    }
}

# script must return exactly expected
proc test::equal {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        report $name "error: $result"
    } elseif {$result ne $expected} {
        report $name "got {$result}, expected {$expected}"
    } else {
        report $name ""
    }
}

# script must raise an error whose message matches the glob pattern
proc test::fails {name script pattern} {
    if {![catch {uplevel 1 $script} result]} {
        report $name "no error, returned {$result}"
    } elseif {![string match -nocase $pattern $result]} {
        report $name "error {$result} does not match {$pattern}"
    } else {
        report $name ""
    }
}

# runs a command, returns exit code, stdout and stderr
proc test::run {args} {
    set out [file tempfile out_path]
    set err [file tempfile err_path]
    close $out
    close $err
    set code 0
    if {[catch {exec {*}$args >$out_path 2>$err_path} message options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        } else {
            set code "crash: $message"
        }
    }
    set result [list $code [read_file $out_path] [read_file $err_path]]
    file delete $out_path $err_path
    return $result
}

# runs a command that must refuse: exit 1, its reason on stderr, no figure
# on stdout; the reason becomes the error, anything else the result
proc test::refusal {args} {
    lassign [run {*}$args] code out err
    if {$code eq "1" && $out eq ""} {
        error [string trim $err]
    }
    return "exit $code, stdout {[string trim $out]}"
}

proc test::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc test::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# writes columns in the layout of ngspice wrdata with wr_vecnames
proc test::write_table {path names columns} {
    set text [join [lmap name $names {format " %-15s" $name}] ""]\n
    set length [llength [lindex $columns 0]]
    for {set i 0} {$i < $length} {incr i} {
        foreach column $columns {
            append text [format "% .8e " [lindex $column $i]]
        }
        append text \n
    }
    write_file $path $text
}

# a fresh folder for generated inputs, removed by the caller
proc test::scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base laktrim_test_[pid]_[incr ::test::folders]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc test::main {} {
    variable root
    cd $root
    set passed 0
    set failed 0
    set limit 900

    # known misses: NAME reason
    set misses {}
    set misses_path [file join $root tests known_misses]
    if {[file exists $misses_path]} {
        foreach line [split [read_file $misses_path] \n] {
            if {[regexp {^\s*([^#\s]\S*)\s*(.*)$} $line -> name reason]} {
                dict set misses $name [string trim $reason]
            }
        }
    }
    set seen {}

    foreach path [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
        set file [file tail $path]
        lassign [run timeout $limit [info nameofexecutable] $path] code out err
        foreach line [split $out \n] {
            if {[regexp {^ok (\S+)$} $line -> name]} {
                lappend seen $name
                if {[dict exists $misses $name]} {
                    puts "FAIL $name: listed miss now passes"
                    incr failed
                } else {
                    puts $line
                    incr passed
                }
            } elseif {[regexp {^FAIL (\S+): (.*)$} $line -> name reason]} {
                lappend seen $name
                if {[dict exists $misses $name]} {
                    puts "miss $name: [dict get $misses $name]"
                } else {
                    puts $line
                    incr failed
                }
            } elseif {[string trim $line] ne ""} {
                puts "FAIL $file: unexpected output: $line"
                incr failed
            }
        }
        if {$code ne "0"} {
            set reason [expr {$code eq "124" ? "timed out after $limit s" : "exit $code: [string trim $err]"}]
            puts "FAIL $file: [string map {\n { }} $reason]"
            incr failed
        }
    }

    # logic_bench:CASE rows belong to the logic bench, which reads them itself
    dict for {name reason} $misses {
        if {$name ni $seen && ![string match logic_bench:* $name]} {
            puts "FAIL $name: listed miss was not run"
            incr failed
        }
    }

    # logic bench from its own summary line
    set logic [file join $root tests logic run.tcl]
    if {![file exists $logic]} {
        puts "FAIL tests/logic/run.tcl missing"
        incr failed
    } else {
        lassign [run timeout $limit [info nameofexecutable] $logic] code out err
        set lines [split [string trimright $out] \n]
        foreach line [lrange $lines 0 end-1] {
            puts $line
        }
        if {![regexp {^(\d+) passed, (\d+) failed$} [lindex $lines end] -> logic_passed logic_failed]} {
            set summary [expr {$code eq "124" ? "timed out after $limit s" : "no summary line, exit $code"}]
            puts "FAIL tests/logic/run.tcl: $summary: [string map {\n { }} [string trim $err]]"
            incr failed
        } else {
            puts "logic: [lindex $lines end]"
            incr passed $logic_passed
            incr failed $logic_failed
            if {$code ne "0" && $logic_failed == 0} {
                puts "FAIL tests/logic/run.tcl: exit $code with no failure counted"
                incr failed
            }
        }
    }

    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# test files source this file for its check procs, so the runner starts only
# when this is the main script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    test::main
}
