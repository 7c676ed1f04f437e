set usage {usage: tclsh scripts/crossings.tcl OUT REPORT.rst ?PATTERN?

Runs the crossing and mismatch jobs below (those whose name matches the
glob PATTERN, all by default) one after another, each a
signoff sim into a folder of its own under OUT, samples the CPU time of
every ngspice run while it goes, and writes REPORT.rst with each job's
command, everything it printed and the CPU time of each of its runs.}

set crossing_config signoff/crossings/laktrim_crossings.toml
set config signoff/laktrim.toml
set crossings {slow_cold ff_hot_low ss_hot_low ss_fast_passives_cold ff_slow_passives_hot}
set cores 6

# name, then the arguments of signoff sim
set jobs {}
foreach corner $crossings {
    lappend jobs [list short_$corner $crossing_config ac trim degen \
        --corner $corner --samples 0 --at vicm=-0.1,0,0.1]
    lappend jobs [list loops_$corner $crossing_config cmfb startup overload \
        --corner $corner --samples 0]
    lappend jobs [list switched_$corner $crossing_config range gain2 integrator \
        --corner $corner --samples 0]
}
foreach corner $crossings seed {5001 5002 5003 5004 5005} {
    lappend jobs [list rejection_$corner $crossing_config rejection \
        --corner $corner --samples 8 --seed $seed]
}
foreach corner $crossings seed {6001 6002 6003 6004 6005} {
    lappend jobs [list integrator_$corner $crossing_config integrator \
        --corner $corner --samples 24 --seed $seed]
}
foreach corner {ff_hot_low ss_hot_low} seed {7001 7002} {
    lappend jobs [list range_$corner $crossing_config range \
        --corner $corner --samples 8 --seed $seed]
}
# slow transistors with fast passives and HBTs at 3.0 V and 100 C, the
# window's narrowest condition
lappend jobs [list range_ss_fast_passives_hot_low $config range \
    --corner ss_fast_passives_cold --at vdd=3.0 --at temp=100 --samples 8 --seed 7003]
foreach corner {tt slow_cold fast_hot} seed {3001 3002 3003} {
    lappend jobs [list mismatch_$corner $config trim drift degen transfer \
        --corner $corner --samples 24 --seed $seed]
}
foreach corner $crossings seed {4001 4002 4003 4004 4005} {
    lappend jobs [list system_$corner $crossing_config system \
        --corner $corner --samples 3 --seed $seed]
}

# the draws of seed 17 at ff_hot_low, one of which lost its operating point
# in the trim search while the dummy HBTs sat on vss
lappend jobs [list draws_ff_hot_low $crossing_config trim drift \
    --corner ff_hot_low --samples 24 --seed 17]

# CPU seconds of every ngspice process whose command line holds the folder
proc sample_cpu {folder runs_name} {
    upvar 1 $runs_name runs
    set ticks 100.0
    foreach stat [glob -nocomplain /proc/\[0-9\]*/stat] {
        set process [file dirname $stat]
        if {[catch {
            set channel [open $process/cmdline r]
            set command [string map {\0 " "} [read $channel]]
            close $channel
            set channel [open $stat r]
            set fields [read $channel]
            close $channel
        }]} {
            continue
        }
        if {![string match "*ngspice*$folder/*" $command]} {
            continue
        }

        # the command name in brackets may hold spaces, so count from its end
        set rest [string range $fields [expr {[string last ")" $fields] + 2}] end]
        set seconds [expr {([lindex $rest 11] + [lindex $rest 12]) / $ticks}]
        set deck [lindex $command end]
        if {![info exists runs($deck)] || $seconds > $runs($deck)} {
            set runs($deck) $seconds
        }
    }
}

proc run_job {out job} {
    global cores
    set arguments [lassign $job name config]
    set folder [file normalize [file join $out $name]]
    set command [list signoff sim $config {*}$arguments -j $cores --out $folder]

    set start [clock seconds]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set printed ""
    array set runs {}
    while {1} {
        append printed [read $channel]
        if {[eof $channel]} {
            break
        }
        sample_cpu $folder runs
        after 1000
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        append printed "\n(signoff sim ended with an error: [string trim $message])"
    }
    return [list $name $command $printed [array get runs] [expr {[clock seconds] - $start}]]
}

proc write_report {path results commit} {
    set channel [open $path w]
    puts $channel "Crossings"
    puts $channel "========="
    puts $channel ""
    puts $channel "Written by scripts/crossings.tcl (\`make crossings\`), which ran each job"
    puts $channel "below, starting $commit."
    puts $channel "Each job is one signoff sim; its output is quoted whole, so every"
    puts $channel "figure is here, met or not. A row that a job names was judged at the"
    puts $channel "job's own corner. CPU time is the user and system time of each"
    puts $channel "ngspice run, sampled once a second while it ran."
    foreach result $results {
        lassign $result name command printed runs seconds
        puts $channel ""
        puts $channel $name
        puts $channel [string repeat - [string length $name]]
        puts $channel ""
        puts $channel "Command, $seconds s wall::"
        puts $channel ""
        puts $channel "    [join $command " "]"
        puts $channel ""
        puts $channel "Output::"
        puts $channel ""
        foreach line [split [string trimright $printed] \n] {
            puts $channel "    $line"
        }
        puts $channel ""
        puts $channel "CPU time of each run::"
        puts $channel ""
        if {[llength $runs] == 0} {
            puts $channel "    no ngspice run was seen"
        }
        foreach {deck cpu} [lsort -stride 2 $runs] {
            set run [file tail [file dirname $deck]]
            set bench [file tail [file dirname [file dirname $deck]]]
            puts $channel [format "    %-10s %-40s %8.1f s" $bench $run $cpu]
        }
    }
    close $channel
}

proc main {arguments} {
    global usage jobs
    if {[llength $arguments] ni {2 3}} {
        error $usage
    }
    lassign $arguments out report pattern
    if {$pattern eq ""} {
        set pattern *
    }
    file mkdir $out
    set commit "on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] at commit [exec git rev-parse --short HEAD]"
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    set results {}
    foreach job $jobs {
        if {![string match $pattern [lindex $job 0]]} {
            continue
        }
        puts "crossings: [lindex $job 0]"
        lappend results [run_job $out $job]
    }
    write_report $report $results $commit
}

if {[catch {main $argv} message]} {
    puts stderr "crossings: $message"
    exit 1
}
