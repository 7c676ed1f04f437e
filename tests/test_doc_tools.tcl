source [file join [file dirname [info script]] run.tcl]
set tclsh [info nameofexecutable]
set splice [file join $test::root scripts splice.tcl]
set model_table [file join $test::root scripts model_table.tcl]
set folder [test::scratch]

# splice: the text between the markers is replaced, the markers kept
proc splice {path text} {
    set input [file join $::folder input.txt]
    test::write_file $input $text
    lassign [test::run $::tclsh $::splice $path ".. a" ".. b" < $input] code out err
    if {$code ne "0"} { error "exit $code: $err" }
    return [test::read_file $path]
}
test::write_file $folder/doc.md "head\n.. a\nold\nlines\n.. b\ntail\n"
test::equal splice_replaces {splice $folder/doc.md "new\n"} "head\n.. a\n\nnew\n\n.. b\ntail\n"
test::equal splice_again {splice $folder/doc.md "newer"} "head\n.. a\n\nnewer\n\n.. b\ntail\n"
test::write_file $folder/swapped.md "head\n.. b\n.. a\n"
test::fails splice_markers_swapped {test::refusal $tclsh $splice $folder/swapped.md ".. a" ".. b" < $folder/doc.md} "*no lines*"
test::fails splice_no_file {test::refusal $tclsh $splice $folder/none.md ".. a" ".. b" < $folder/doc.md} "*no such file*"

# model table: corners in the fixed order, each figure read from its log
set figures {model_ugb_mhz transistor_ugb_mhz ugb_error_pct model_dc_gain_db transistor_dc_gain_db model_pm_deg transistor_pm_deg}
proc write_log {corner values} {
    set text "gm_ms = 6.1\n"
    foreach name $::figures value $values { append text "$name = $value\n" }
    test::write_file [file join $::folder run spec model $corner command.log] $text
}
write_log fast_hot {127.01 125.37 1.302 72.996 73.022 83.222 74.31}
write_log tt {128.75 126.33 1.92 76.75 76.71 83.7 73.0}
lassign [test::run $tclsh $model_table $folder/run r1] code out err
test::equal model_table_order {lmap line [split $out \n] {expr {[string match "   \\* - *" $line] ? [string range $line 7 end] : [continue]}}} {corner tt fast_hot}
test::equal model_table_value {lindex [split $out \n] 22} "     - 1.302"
write_log slow_cold {117.49 114.95 garbled 77.6 77.5 84.2 72.5}
test::fails model_table_garbled {test::refusal $tclsh $model_table $folder/run r1} "*no ugb_error_pct*"
test::fails model_table_no_runs {test::refusal $tclsh $model_table $folder/none r1} "*no model runs*"

file delete -force $folder
