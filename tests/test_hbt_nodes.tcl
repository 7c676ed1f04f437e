source [file join [file dirname [info script]] run.tcl]
set script [file join $test::root scripts hbt_nodes.tcl]
set cases [file join $test::root tests cases hbt]
set tclsh [info nameofexecutable]
set folder [test::scratch]

# runs the script and returns the pairs file, or the error text
proc hbt_nodes {args} {
    file delete $::folder/pairs.txt $::folder/save.inc
    lassign [test::run $::tclsh $::script -pairs $::folder/pairs.txt -save $::folder/save.inc {*}$args] code out err
    if {$code ne "0"} {
        error [string trim $err]
    }
    return [string trim [test::read_file $::folder/pairs.txt]]
}

# four HBTs two and three levels down, ports followed up to the top
test::equal hbt_nodes_pairs {hbt_nodes -top TOP -prefix XDUT $cases/macro.spice} [join {
    {xdut.xp1.xu1.xq outp xdut.xp1.xu1.ed}
    {xdut.xp1.xu2.xq outn xdut.xp1.xu2.ed}
    {xdut.xt.xqm xdut.xt.m xdut.xt.emid}
    {xdut.xt.xqb xdut.tail 0}
} \n]
test::equal hbt_nodes_save {string trim [test::read_file $folder/save.inc]} [join {
    {.save v(outp) v(xdut.xp1.xu1.ed) v(outn) v(xdut.xp1.xu2.ed) v(xdut.xt.m)}
    {+ v(xdut.xt.emid) v(xdut.tail)}
} \n]
test::equal hbt_nodes_lower_cell {hbt_nodes -top pair -prefix xp $cases/macro.spice} [join {
    {xp.xu1.xq c1 xp.xu1.ed}
    {xp.xu2.xq c2 xp.xu2.ed}
} \n]
test::equal hbt_nodes_global {hbt_nodes -top top -prefix xdut $cases/global.spice} {xdut.x1.xq1 vdd_a 0}

# long .save lists wrap with continuation lines
set netlist ".subckt wide a\n"
for {set i 1} {$i <= 20} {incr i} {
    append netlist "xq$i collector_node_$i a emitter_node_$i 0 npn13g2\n"
}
append netlist ".ends\n"
test::write_file $folder/wide.spice $netlist
proc save_lines {} {
    hbt_nodes -top wide -prefix xdut $::folder/wide.spice
    set lines [split [string trim [test::read_file $::folder/save.inc]] \n]
    set nodes {}
    foreach line $lines {
        if {[string length $line] > 80} {
            error "line longer than 80 characters: $line"
        }
        lappend nodes {*}[lrange $line 1 end]
    }
    return "[string index [lindex $lines 0] 0] [string index [lindex $lines end] 0] [llength $nodes] [llength [lsort -unique $nodes]]"
}
test::equal hbt_nodes_wrap {save_lines} ". + 40 40"

# refused netlists and command lines
test::fails hbt_nodes_unknown_cell {hbt_nodes -top top -prefix xdut $cases/unknown.spice} "*subckt mystery is neither*"
test::fails hbt_nodes_none {hbt_nodes -top top -prefix xdut $cases/none.spice} "*no npn13G2 below top*"
test::fails hbt_nodes_bare_q {hbt_nodes -top top -prefix xdut $cases/bare_q.spice} "*xdut.q2: bare Q line*"
test::fails hbt_nodes_port_count {hbt_nodes -top top -prefix xdut $cases/ports.spice} "*half has 3 ports, instance gives 2*"
test::fails hbt_nodes_no_top {hbt_nodes -top nothere -prefix xdut $cases/macro.spice} "*subckt nothere is not in*"
test::fails hbt_nodes_missing_file {hbt_nodes -top top -prefix xdut $cases/no_such.spice} "*no_such.spice: no such file*"
test::fails hbt_nodes_no_files {hbt_nodes -top top -prefix xdut} "usage:*port names*"
test::fails hbt_nodes_bad_option {hbt_nodes -cell top -prefix xdut $cases/macro.spice} "usage:*"

test::write_file $folder/open.spice ".subckt top a\nxq1 a a 0 0 npn13g2\n"
test::fails hbt_nodes_no_ends {hbt_nodes -top top -prefix xdut $folder/open.spice} "*subckt top has no .ends*"

file delete -force $folder
