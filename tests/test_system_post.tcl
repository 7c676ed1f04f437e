source [file join [file dirname [info script]] run.tcl]
set script [file join $test::root scripts system_post.tcl]
set tclsh [info nameofexecutable]
set folder [test::scratch]

# 20 us at 12.5 ns. The 10 MHz clock swings 0 to 1.0 V with rising edges
# through 0.6 V at 20 ns + k 100 ns, and between edges a 0.5 V glitch that a
# threshold of vddd/4 would count. rst_n rises at 3.00625 us, and done rises
# with the same slope as the clock, so done at 6.62 us meets the 37th edge
# (3.02 us to 6.62 us). HBT b reaches 1.05 V at 15 us. HBT a has its emitter
# 1.3 V above its collector at 5 us, which only a swapped sign would take.
proc write_system {path done_at} {
    array set columns {}
    for {set i 0} {$i <= 1600} {incr i} {
        set t [expr {$i * 12.5e-9}]
        set phase [expr {$i % 8}]
        lappend columns(time) $t
        lappend columns(clk) [expr {$phase >= 2 && $phase <= 5 ? 1.0 : ($phase == 7 ? 0.5 : 0.0)}]
        lappend columns(rst_n) [expr {$t > 3.001e-6 ? 1.2 : 0.0}]
        lappend columns(done) [expr {$t > $done_at ? 1.0 : 0.0}]
        lappend columns(v(xdut.ca)) [expr {$i == 80 ? 0.95 : 0.7}]
        lappend columns(v(xdut.ea)) [expr {$i == 400 ? 2.0 : 0.1}]
        lappend columns(xdut.x1.cb) [expr {$i == 1200 ? 1.05 : 0.8}]
        lappend columns(v(xdut.cc)) [expr {$i == 640 ? 1.2 : 0.9}]
        lappend columns(v(xdut.ec)) [expr {$i == 640 ? 0.3 : 0.2}]
    }
    set names {time clk rst_n done v(xdut.ca) v(xdut.ea) xdut.x1.cb v(xdut.cc) v(xdut.ec)}
    test::write_table $path $names [lmap name $names {set columns($name)}]
}

proc figures {pairs {vddd 1.2}} {
    lassign [test::run env SIGNOFF_DIR=$::folder SIGNOFF_VDDD=$vddd $::tclsh $::script $pairs] code out err
    if {$code ne "0"} {
        error "exit $code: $err"
    }
    return [string trim $out]
}

write_system $folder/system.dat 6.65e-6
test::write_file $folder/worst_last.txt "xdut.xa.xq1 xdut.ca xdut.ea\nxdut.xc.xq1 xdut.cc xdut.ec\nxdut.x1.xb.xq1 xdut.x1.cb 0\n"
test::write_file $folder/worst_first.txt "xdut.x1.xb.xq1 xdut.x1.cb 0\nxdut.xc.xq1 xdut.cc xdut.ec\nxdut.xa.xq1 xdut.ca xdut.ea\n"
set expected "cal_cycles = 37\nvce_max_v = 1.05\nvce worst at xdut.x1.xb.xq1 t 1.5e-05 s"
test::equal system_worst_last {figures $folder/worst_last.txt} $expected
test::equal system_worst_first {figures $folder/worst_first.txt} $expected

# without HBT b the worst is c (0.9 V at 8 us), not a
test::write_file $folder/without_b.txt "xdut.xa.xq1 xdut.ca xdut.ea\nxdut.xc.xq1 xdut.cc xdut.ec\n"
test::equal system_second {lrange [split [figures $folder/without_b.txt] \n] 1 2} {{vce_max_v = 0.9} {vce worst at xdut.xc.xq1 t 8e-06 s}}

# done on the edge at 6.62 us counts it, and a threshold of vddd sees no done
write_system $folder/system.dat 6.62e-6
test::equal system_done_on_edge {lindex [split [figures $folder/worst_last.txt] \n] 0} {cal_cycles = 37}
test::fails system_threshold {figures $folder/worst_last.txt 2.4} "*done never rises*"

# refused inputs
write_system $folder/system.dat 6.65e-6
test::fails system_no_vddd {test::refusal env -u SIGNOFF_VDDD SIGNOFF_DIR=$folder $tclsh $script $folder/worst_last.txt} "*SIGNOFF_VDDD is not set*"
test::fails system_no_pairs_argument {test::refusal env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 $tclsh $script} "*usage*"
test::fails system_missing_pairs {test::refusal env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 $tclsh $script $folder/no_such.txt} "*no_such.txt: no such file*"

test::write_file $folder/unknown_node.txt "xdut.xa.xq1 xdut.ca xdut.ea\nxdut.xd.xq1 xdut.cd 0\n"
test::fails system_missing_node {test::refusal env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 $tclsh $script $folder/unknown_node.txt} "*no column for node xdut.cd*"

test::write_file $folder/garbled.txt "xdut.xa.xq1 xdut.ca xdut.ea\nxdut.xc.xq1 xdut.cc\n"
test::fails system_garbled_pairs {test::refusal env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 $tclsh $script $folder/garbled.txt} "*line 2: expected instance collector emitter*"

test::write_file $folder/empty.txt ""
test::fails system_empty_pairs {test::refusal env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 $tclsh $script $folder/empty.txt} "*no HBTs listed*"

write_system $folder/system.dat 2e-6
test::fails system_done_first {test::refusal env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 $tclsh $script $folder/worst_last.txt} "*done rises*before rst_n*"

write_system $folder/system.dat 1
test::fails system_done_never {test::refusal env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 $tclsh $script $folder/worst_last.txt} "*done never rises*"

test::write_table $folder/system.dat {time clk rst_n done v(xdut.ca)} {{0 1e-6} {0 1} {0 0} {0 1.2} {0 0}}
test::fails system_rst_never {test::refusal env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 $tclsh $script $folder/worst_last.txt} "*rst_n never rises*"

test::write_file $folder/system.dat " time clk rst_n done\n 0 0 0 0\n 1e-6 1 1.2 x\n"
test::fails system_garbled_data {test::refusal env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 $tclsh $script $folder/worst_last.txt} "*line 3*not a number*"

file delete $folder/system.dat
test::fails system_missing_data {test::refusal env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 $tclsh $script $folder/worst_last.txt} "*system.dat: no such file*"

file delete -force $folder
