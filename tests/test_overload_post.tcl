source [file join [file dirname [info script]] run.tcl]
set script [file join $test::root scripts overload_post.tcl]
set tclsh [info nameofexecutable]
set folder [test::scratch]

# 10 us at 10 ns. HBT b reaches 0.95 V at 7 us on its own collector node,
# HBT c 0.9 V at 2 us. HBT a has its emitter 1.4 V above its collector at
# 4 us, which only a swapped sign would take.
proc write_overload {path} {
    array set columns {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend columns(time) [expr {$i * 10e-9}]
        lappend columns(v(xdut.ca)) [expr {$i == 100 ? 0.8 : 0.6}]
        lappend columns(v(xdut.ea)) [expr {$i == 400 ? 2.0 : 0.1}]
        lappend columns(xdut.x1.cb) [expr {$i == 700 ? 0.95 : 0.5}]
        lappend columns(v(xdut.cc)) [expr {$i == 200 ? 1.3 : 0.9}]
        lappend columns(v(xdut.ec)) [expr {$i == 200 ? 0.4 : 0.2}]
    }
    set names {time v(xdut.ca) v(xdut.ea) xdut.x1.cb v(xdut.cc) v(xdut.ec)}
    test::write_table $path $names [lmap name $names {set columns($name)}]
}

proc figures {pairs} {
    lassign [test::run env SIGNOFF_DIR=$::folder $::tclsh $::script $pairs] code out err
    if {$code ne "0"} {
        error "exit $code: $err"
    }
    return [string trim $out]
}

write_overload $folder/overload.dat
test::write_file $folder/worst_last.txt "xdut.xa.xq1 xdut.ca xdut.ea\nxdut.xc.xq1 xdut.cc xdut.ec\nxdut.x1.xb.xq1 xdut.x1.cb 0\n"
test::write_file $folder/worst_first.txt "xdut.x1.xb.xq1 xdut.x1.cb 0\nxdut.xc.xq1 xdut.cc xdut.ec\nxdut.xa.xq1 xdut.ca xdut.ea\n"
set expected "vce_max_v = 0.95\nvce worst at xdut.x1.xb.xq1 t 7e-06 s"
test::equal overload_worst_last {figures $folder/worst_last.txt} $expected
test::equal overload_worst_first {figures $folder/worst_first.txt} $expected

# without HBT b the worst is c (0.9 V at 2 us), not a
test::write_file $folder/without_b.txt "xdut.xa.xq1 xdut.ca xdut.ea\nxdut.xc.xq1 xdut.cc xdut.ec\n"
test::equal overload_second {figures $folder/without_b.txt} "vce_max_v = 0.9\nvce worst at xdut.xc.xq1 t 2e-06 s"

# refused inputs
test::fails overload_no_dir {test::refusal env -u SIGNOFF_DIR $tclsh $script $folder/worst_last.txt} "*SIGNOFF_DIR is not set*"
test::fails overload_no_pairs_argument {test::refusal env SIGNOFF_DIR=$folder $tclsh $script} "*usage*"
test::write_file $folder/unknown_node.txt "xdut.xa.xq1 xdut.ca xdut.ea\nxdut.xd.xq1 xdut.cd 0\n"
test::fails overload_missing_node {test::refusal env SIGNOFF_DIR=$folder $tclsh $script $folder/unknown_node.txt} "*overload.dat has no column for node xdut.cd*"
set empty [test::scratch]
test::fails overload_missing_data {test::refusal env SIGNOFF_DIR=$empty $tclsh $script $folder/worst_last.txt} "*overload.dat*"
test::write_file $empty/overload.dat " time v(xdut.ca)\n 0.0 0.5\n 1e-9 zero\n"
test::fails overload_garbled_data {test::refusal env SIGNOFF_DIR=$empty $tclsh $script $folder/worst_last.txt} "*overload.dat*"
file delete -force $folder $empty
