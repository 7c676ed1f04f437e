package require json

proc read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc metric {path name} {
    set metrics [json::json2dict [read_text $path]]
    if {![dict exists $metrics $name]} {
        error "$path has no metric $name"
    }
    set value [dict get $metrics $name]
    if {![string is double -strict $value]} {
        error "$path gives $name as '$value'"
    }
    return $value
}

# worst slack of one report_checks section of the finish report, and the
# corner that its path was timed at
proc worst_path {path delay} {
    set text [read_text $path]
    set start [string first "finish report_checks -path_delay $delay\n" $text]
    if {$start < 0} {
        error "$path has no section report_checks -path_delay $delay"
    }
    set body [string range $text $start end]
    set end [string first "\n=====" $body]
    if {$end >= 0} {
        set body [string range $body 0 $end]
    }

    set worst {}
    set paths [lrange [split [string map {Startpoint: \x01} $body] \x01] 1 end]
    foreach report $paths {
        if {![regexp -line {^Corner: (\S+)$} $report -> corner]} {
            error "$path: a $delay path names no corner"
        }
        if {![regexp {(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $report -> slack]} {
            error "$path: a $delay path at corner $corner has no slack"
        }
        if {$worst eq {} || $slack < [lindex $worst 0]} {
            set worst [list $slack $corner]
        }
    }
    if {$worst eq {}} {
        error "$path: section report_checks -path_delay $delay holds no path"
    }
    return $worst
}

proc main {} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
    } else {
        set work [file join $root build flow]
    }
    set flow_home /opt/orfs/flow
    if {[info exists env(FLOW_HOME)]} {
        set flow_home $env(FLOW_HOME)
    }

    # stock flow up to the final report
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set command [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=1 finish]
    if {[catch {exec {*}$command >& $log}]} {
        set lines [split [string trimright [read_text $log]] \n]
        error "flow failed, log $log:\n[join [lrange $lines end-20 end] \n]"
    }

    set logs [file join $work logs ihp-sg13g2 laktrim_cal base]
    set reports [file join $work reports ihp-sg13g2 laktrim_cal base]

    # detailed route violations, from the metric and the router's own list
    set violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    set listed [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
    if {$listed != $violations} {
        error "5_route_drc.rpt lists $listed violations, the route metric gives $violations"
    }

    # both corners are timed on the extracted parasitics in one session, so the
    # worst slack is the least of the two and the report names its corner
    set final [file join $logs 6_report.json]
    set setup [metric $final finish__timing__setup__ws]
    set hold [metric $final finish__timing__hold__ws]
    set finish [file join $reports 6_finish.rpt]
    lassign [worst_path $finish max] setup_report setup_corner
    lassign [worst_path $finish min] hold_report hold_corner
    foreach {name value report} [list setup $setup $setup_report hold $hold $hold_report] {
        if {abs($value - $report) > 0.006} {
            error "6_report.json gives $name slack $value ns, 6_finish.rpt $report ns"
        }
    }

    return [list "route_violations = $violations" \
        "setup_slack_ns = [format %.4f $setup]" \
        "hold_slack_ns = [format %.4f $hold]" \
        "worst setup path at corner $setup_corner, worst hold path at corner $hold_corner"]
}

if {[catch {main} lines]} {
    puts stderr "flow: $lines"
    exit 1
}
puts [join $lines \n]
