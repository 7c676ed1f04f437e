#!/usr/bin/env tclsh
# usage: tclsh scripts/model_records.tcl BUILD_DIR RECORD_DIR [DRAWS]

source [file join [file dirname [info script]] measure.tcl]

lassign $argv build records draws
if {$build eq "" || $records eq ""} {
    puts stderr "usage: tclsh scripts/model_records.tcl BUILD_DIR RECORD_DIR \[DRAWS\]"
    exit 2
}
if {$draws eq ""} {
    set draws 2000
}
set corners {tt slow_cold fast_hot}

proc fail {message} {
    puts stderr "model records: $message"
    exit 1
}

# corner conditions from the locked limits
set limits [measure::read_file signoff/laktrim.limits.toml]
set conditions [dict create]
foreach block [lrange [split [regsub -all {\[\[corner\]\]} $limits "\x01"] "\x01"] 1 end] {
    set block [lindex [split [regsub -all {\n\[} $block "\x02\["] "\x02"] 0]
    if {![regexp {name = "(\w+)"} $block -> name]
        || ![regexp {process = "(\w+)"} $block -> process]
        || ![regexp {\nvdd = ([0-9.]+)} $block -> vdd]
        || ![regexp {\ntemp = (-?[0-9.]+)} $block -> temp]
        || ![regexp {vddd = ([0-9.]+)} $block -> vddd]} {
        fail "unreadable corner in signoff/laktrim.limits.toml"
    }
    dict set conditions $name [list $process $vdd $temp $vddd]
}

# the commit that the runs began at, and whether the files they use differ from it
set commit [string trim [exec git rev-parse --short HEAD]]
set changed [string trim [exec git status --porcelain -- model rtl benches/model benches/ac.sp \
    cells scripts/model_bench.tcl scripts/model_records.tcl]]
set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
if {$changed eq ""} {
    set origin "Runs began at commit $commit on $started."
} else {
    set origin "Runs began at commit $commit on $started, with uncommitted changes in [join [lsort -unique [lmap line [split $changed "\n"] {lindex $line end}]] {, }]."
}

proc compile {image top parameters} {
    set sources {model/laktrim_rnm.sv rtl/laktrim_cal.sv}
    lappend sources benches/model/$top.sv
    set options {}
    dict for {name value} $parameters {
        lappend options -P$top.$name=$value
    }
    if {[catch {exec iverilog -g2012 -I benches/model -o $image {*}$options {*}$sources 2>@1} message]} {
        fail "iverilog failed on $top: $message"
    }
}

proc simulate {image log} {
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        fail "vvp failed on $image: $message"
    }
    set text [measure::read_file $log]
    if {[regexp -line {(?i)^.*(fatal|error).*$} $text line]} {
        fail "'$line' in $log"
    }
    return $text
}

set calibration ""
set transfer ""
foreach corner $corners {
    if {![dict exists $conditions $corner]} {
        fail "no corner $corner in signoff/laktrim.limits.toml"
    }
    lassign [dict get $conditions $corner] process vdd temp vddd
    set run [file join $build $corner]
    file mkdir $run
    set bench_log [file join $run bench.txt]
    if {[catch {exec signoff sim signoff/laktrim.toml model --corner $corner --out [file join $run signoff] > $bench_log 2>@1} message]} {
        fail "model bench failed at $corner: $message (see $bench_log)"
    }
    set parameter_file [file normalize [file join $run signoff spec model $corner model.params]]
    if {![file exists $parameter_file]} {
        fail "no parameter file from the model bench at $corner"
    }
    set parameters [string trim [measure::read_file $parameter_file]]
    set agreement "not printed"
    regexp {ugb_error_pct=([-0-9.e+]+)} [measure::read_file $bench_log] -> agreement
    set heading "$corner: $process process, $vdd V, $temp C; parameters from the model bench (UGB within $agreement % of the transistors)"

    set common [dict create PARAM_FILE "\"$parameter_file\"" VDD $vdd VDDD $vddd]
    set image [file join $run model_calibration.vvp]
    compile $image model_calibration [dict merge $common [dict create DRAWS $draws]]
    set result [simulate $image [file join $run model_calibration.log]]
    set lines [lsearch -all -inline -not -regexp [split [string trim $result] "\n"] {\$finish}]
    append calibration "$heading\n\n[join [split $parameters "\n"] "\n"]\n\n[join $lines "\n"]\n\n"

    set image [file join $run model_transfer.vvp]
    compile $image model_transfer $common
    set result [simulate $image [file join $run model_transfer.log]]
    set lines [lsearch -all -inline -not -regexp [split [string trim $result] "\n"] {\$finish}]
    append transfer "$heading\n\n[join $lines "\n"]\n\n"
}

file mkdir $records
set channel [open [file join $records model_calibration.txt] w]
puts $channel "Calibration of $draws untrimmed offsets drawn evenly across the trim span, on laktrim_rnm with"
puts $channel "laktrim_cal, at each corner's parameters. The latch noise is drawn with fixed seeds, and every"
puts $channel "held offset over 0.5 mV is listed as a miss. Written by scripts/model_records.tcl (make model_records)."
puts $channel "$origin\n"
puts -nonewline $channel $calibration
close $channel

set channel [open [file join $records model_transfer.txt] w]
puts $channel "Closed-loop offset of laktrim_rnm at every code, 100 ns a code with the half step on e1, at each"
puts $channel "corner's parameters and temperature. Written by scripts/model_records.tcl (make model_records)."
puts $channel "$origin\n"
puts -nonewline $channel $transfer
close $channel
