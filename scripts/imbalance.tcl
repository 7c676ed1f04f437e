set usage {usage: tclsh scripts/imbalance.tcl PAIRS.txt COLLECTOR COUNT OUT.inc

Writes ngspice alter lines that double the emitter area of the first COUNT
HBTs of PAIRS.txt (from hbt_nodes.tcl) whose collector is COLLECTOR, so a
bench can unbalance the input pair as a real area offset does.}

source [file join [file dirname [info script]] measure.tcl]

proc main {arguments} {
    global usage
    if {[llength $arguments] != 4} {
        error $usage
    }
    lassign $arguments pairs_path collector count out_path
    if {![string is integer -strict $count] || $count < 1} {
        error "COUNT is not a positive integer: $count"
    }
    set collector [string tolower $collector]

    set side {}
    foreach pair [measure::read_pairs $pairs_path] {
        lassign $pair instance node
        if {$node eq $collector} {
            lappend side $instance
        }
    }
    if {[llength $side] < $count} {
        error "$pairs_path: [llength $side] HBTs with collector $collector, $count needed"
    }

    set channel [open $out_path w]
    foreach instance [lrange $side 0 $count-1] {
        puts $channel "alter @q.$instance.qnpn13g2\[area\] = 2"
    }
    close $channel
}

if {[catch {main $argv} message]} {
    puts stderr "imbalance: $message"
    exit 1
}
