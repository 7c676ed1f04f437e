source [file join [file dirname [info script]] run.tcl]
set script [file join $test::root scripts imbalance.tcl]
set tclsh [info nameofexecutable]
set folder [test::scratch]

proc lines {args} {
    lassign [test::run $::tclsh $::script {*}$args] code out err
    if {$code ne "0"} {
        error "exit $code: $err"
    }
    return [split [string trim [test::read_file [lindex $args end]]] \n]
}

# two sides interleaved, as an extracted netlist lists them, and a clamp
# on c2 whose emitter is not the pair's
test::write_file $folder/pairs.txt [join {
    "xdut.xpair.x4 xdut.c2 xdut.e2"
    "xdut.xpair.x5 xdut.c1 xdut.e1"
    "xdut.xpair.x6 xdut.c2 xdut.e2"
    "xdut.xpair.x7 xdut.c1 xdut.e1"
    "xdut.xpair.x8 xdut.c2 xdut.e2"
    "xdut.xtrim.xq0 xdut.xtrim.bc0 xdut.xtrim.be0"
} \n]\n
test::equal imbalance_side_two {lines $folder/pairs.txt xdut.c2 2 $folder/two.inc} \
    [list {alter @q.xdut.xpair.x4.qnpn13g2[area] = 2} {alter @q.xdut.xpair.x6.qnpn13g2[area] = 2}]
test::equal imbalance_side_one {lines $folder/pairs.txt XDUT.C1 2 $folder/one.inc} \
    [list {alter @q.xdut.xpair.x5.qnpn13g2[area] = 2} {alter @q.xdut.xpair.x7.qnpn13g2[area] = 2}]
test::equal imbalance_count {llength [lines $folder/pairs.txt xdut.c2 3 $folder/three.inc]} 3

test::fails imbalance_too_few {test::refusal $tclsh $script $folder/pairs.txt xdut.c1 3 $folder/out.inc} "*2 HBTs with collector xdut.c1, 3 needed*"
test::fails imbalance_no_side {test::refusal $tclsh $script $folder/pairs.txt xdut.c3 1 $folder/out.inc} "*0 HBTs with collector xdut.c3*"
test::fails imbalance_bad_count {test::refusal $tclsh $script $folder/pairs.txt xdut.c2 two $folder/out.inc} "*not a positive integer*"
test::fails imbalance_usage {test::refusal $tclsh $script $folder/pairs.txt xdut.c2} "*usage*"
test::fails imbalance_missing {test::refusal $tclsh $script $folder/none.txt xdut.c2 1 $folder/out.inc} "*none.txt*"
test::write_file $folder/garbled.txt "xdut.xpair.x4 xdut.c2\n"
test::fails imbalance_garbled {test::refusal $tclsh $script $folder/garbled.txt xdut.c2 1 $folder/out.inc} "*expected instance collector emitter*"
file delete -force $folder
