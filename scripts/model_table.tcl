set usage {usage: tclsh scripts/model_table.tcl RUN_FOLDER RUN_NAME

Prints, as an RST list-table, the model's agreement with the transistors at
every corner of one signoff run, from the model bench's command.log in each
corner's folder.}

if {[llength $argv] != 2} {
    puts stderr $usage
    exit 1
}
lassign $argv folder run

set names {
    model_ugb_mhz transistor_ugb_mhz ugb_error_pct
    model_dc_gain_db transistor_dc_gain_db model_pm_deg transistor_pm_deg
}
set corners [lsort [glob -nocomplain -tails -type d -directory [file join $folder spec model] *]]
if {$corners eq ""} {
    puts stderr "no model runs in $folder"
    exit 1
}
set order {tt slow_cold fast_hot}
set corners [concat [lmap corner $order {expr {$corner in $corners ? $corner : [continue]}}] \
    [lmap corner $corners {expr {$corner in $order ? [continue] : $corner}}]]

set table ".. list-table:: Model against transistors, $run\n   :header-rows: 1\n\n   * - corner\n"
foreach name $names { append table "     - $name\n" }
foreach corner $corners {
    set log [file join $folder spec model $corner command.log]
    if {[catch {open $log r} channel]} {
        puts stderr "no $log"
        exit 1
    }
    set text [read $channel]
    close $channel
    append table "   * - $corner\n"
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            puts stderr "no $name in $log"
            exit 1
        }
        append table "     - [format %.4g $value]\n"
    }
}
puts -nonewline $table
