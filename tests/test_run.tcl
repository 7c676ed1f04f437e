source [file join [file dirname [info script]] run.tcl]
set tclsh [info nameofexecutable]

# a copy of run.tcl in a scratch tree with test files and a logic bench of
# known outcome; returns the exit code and the output
proc run_tree {tests misses logic} {
    set tree [test::scratch]
    file mkdir $tree/tests
    file copy [file join $test::root tests run.tcl] $tree/tests/run.tcl
    dict for {name body} $tests {
        test::write_file $tree/tests/$name "source \[file join \[file dirname \[info script\]\] run.tcl\]\n$body\n"
    }
    test::write_file $tree/tests/known_misses $misses
    if {$logic ne ""} {
        test::write_file $tree/tests/logic/run.tcl $logic
    }
    lassign [test::run $::tclsh $tree/tests/run.tcl] code out err
    file delete -force $tree
    return [list $code [split [string trim $out] \n]]
}

# clean tree passes
set tests {test_a.tcl {test::equal good {expr 1} 1}}
lassign [run_tree $tests "" {puts "2 passed, 0 failed"}] code lines
test::equal run_clean {concat $code [lindex $lines end]} "0 3 passed, 0 failed"

# failures, misses and a crashing test file
set tests {
    test_a.tcl {
        test::equal good {expr 1} 1
        test::equal bad {expr 1} 2
        test::equal listed_fails {expr 1} 2
        test::equal listed_passes {expr 1} 1
    }
    test_b.tcl {
        test::equal before_crash {expr 1} 1
        error boom
    }
}
set misses "listed_fails rounding of the last digit\nlisted_passes stale entry\nlisted_absent gone\n"
lassign [run_tree $tests $misses {puts "3 passed, 1 failed"; exit 1}] code lines
test::equal run_total {concat $code [lindex $lines end]} "1 5 passed, 5 failed"
test::equal run_fail_line {lsearch -inline $lines "FAIL bad:*"} "FAIL bad: got {1}, expected {2}"
test::equal run_miss_line {lsearch -inline $lines "miss listed_fails*"} "miss listed_fails: rounding of the last digit"
test::equal run_miss_passes {lsearch -inline $lines "FAIL listed_passes*"} "FAIL listed_passes: listed miss now passes"
test::equal run_miss_absent {lsearch -inline $lines "FAIL listed_absent*"} "FAIL listed_absent: listed miss was not run"
test::equal run_crash {string match "FAIL test_b.tcl: exit 1: boom*" [lsearch -inline $lines "FAIL test_b.tcl*"]} 1

# logic bench missing, crashing, without summary, or failing with no count
set tests {test_a.tcl {test::equal good {expr 1} 1}}
lassign [run_tree $tests "" ""] code lines
test::equal run_logic_missing {concat $code [lrange $lines end-1 end]} "1 {FAIL tests/logic/run.tcl missing} {1 passed, 1 failed}"
lassign [run_tree $tests "" {error boom}] code lines
test::equal run_logic_crash {concat $code [lindex $lines end]} "1 1 passed, 1 failed"
lassign [run_tree $tests "" {puts "all good"}] code lines
test::equal run_logic_garbled {concat $code [lindex $lines end]} "1 1 passed, 1 failed"
lassign [run_tree $tests "" {puts "4 passed, 0 failed"; exit 2}] code lines
test::equal run_logic_exit {concat $code [lindex $lines end]} "1 5 passed, 1 failed"
