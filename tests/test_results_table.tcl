source [file join [file dirname [info script]] run.tcl]
set script [file join $test::root scripts results_table.tcl]
set tclsh [info nameofexecutable]
set folder [test::scratch]

# three rows: gain (a floor), offset (a ceiling, pending at fast_hot) and
# step (a window); each corner's values in both orders
test::write_file $folder/limits.toml {[[spec]]
name = "gain"
figure = "ac.dc_gain_db"
min = 66
unit = "dB"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
max = 0.5
unit = "mV"

[[spec]]
name = "step"
figure = "transfer.step_mean_mv"
min = 0.25
max = 0.28
unit = "mV"
}
test::write_file $folder/run/spec/values.csv {row,where,value,unit,netlist
gain,tt,76.7,dB,schematic
gain,tt,70.1,dB,schematic
gain,fast_hot,68.2,dB,schematic
gain,fast_hot,73.5,dB,schematic
offset,tt sample 1,0.1,mV,schematic
offset,tt sample 2,0.3,mV,schematic
offset,fast_hot sample 1,0.62,mV,schematic
offset,fast_hot sample 2,0.2,mV,schematic
step,tt,0.27,mV,schematic
step,"fast_hot temp=100, sample 3",0.262,mV,schematic
step,fast_hot,0.266,mV,schematic
}
test::write_file $folder/run/report.json {{"name": "part", "checks": {"spec": {"items": [
{"name": "gain", "status": "pass", "text": ""},
{"name": "offset", "status": "fail", "text": ""},
{"name": "step", "status": "pass", "text": ""}]}}}
}
test::write_file $folder/signoff/pending "part:spec:offset  a reason\n"

proc table {args} {
    set here [pwd]
    cd $::folder
    lassign [test::run $::tclsh $::script {*}$args] code out err
    cd $here
    if {$code ne "0"} {
        error "exit $code: $err"
    }
    return [string trim $out]
}

set expected "Results of r1. Each cell is the worst value at that corner.

| row | limit | tt | fast_hot | source | status |
|---|---|---|---|---|---|
| gain | at least 66 dB | 70.10 | 68.20 | extracted | met |
| offset | at most 0.5 mV | 0.3 | 0.62 | extracted | pending |
| step | 0.25 to 0.28 mV | 0.27 | 0.262 to 0.266 | extracted | met |"
test::equal results_known_table {table run r1 limits.toml} $expected

# the worst of a ceiling is the largest, of a floor the least, in either order
test::write_file $folder/swapped/report.json [test::read_file $folder/run/report.json]
set lines [split [string trim [test::read_file $folder/run/spec/values.csv]] \n]
test::write_file $folder/swapped/spec/values.csv [join [concat [lindex $lines 0] [lreverse [lrange $lines 1 end]]] \n]\n
test::equal results_reversed_order {table swapped r1 limits.toml} $expected

# without the pending row the missed row reads unmet
file delete $folder/signoff/pending
test::equal results_unmet {lindex [split [table run r1 limits.toml] \n] 5} "| offset | at most 0.5 mV | 0.3 | 0.62 | extracted | unmet |"

test::write_file $folder/rst/report.json [test::read_file $folder/run/report.json]
test::write_file $folder/rst/spec/values.csv [join [lrange $lines 0 2] \n]\n
test::equal results_rst {table -rst rst r2 limits.toml} ".. list-table:: Results of r2
   :header-rows: 1

   * - row
     - limit
     - tt
     - source
     - status
   * - gain
     - at least 66 dB
     - 70.10
     - extracted
     - met
   * - offset
     - at most 0.5 mV
     - 
     - extracted
     - unmet
   * - step
     - 0.25 to 0.28 mV
     - 
     - extracted
     - met"

# refused inputs
proc refused {args} {
    set here [pwd]
    cd $::folder
    set status [catch {test::refusal $::tclsh $::script {*}$args} result]
    cd $here
    return -code [expr {$status ? "error" : "ok"}] $result
}
test::fails results_no_arguments {refused run} "*usage*"
file mkdir $folder/empty
test::fails results_no_report {refused empty r1 limits.toml} "*report.json*"
test::write_file $folder/empty/report.json [test::read_file $folder/run/report.json]
test::fails results_no_values {refused empty r1 limits.toml} "*values.csv*"
test::write_file $folder/empty/spec/values.csv "row,where,value\ngain,tt,70\n"
test::fails results_wrong_header {refused empty r1 limits.toml} "*unexpected header*"
test::write_file $folder/empty/spec/values.csv "row,where,value,unit,netlist\ngain tt 70\n"
test::fails results_garbled_line {refused empty r1 limits.toml} "*unparsed line*"
test::write_file $folder/empty/spec/values.csv "row,where,value,unit,netlist\ngain,tt,seventy,dB,schematic\n"
test::fails results_garbled_value {refused empty r1 limits.toml} "*unparsed line*"

file delete -force $folder
