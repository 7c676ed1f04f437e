set usage {usage: tclsh scripts/hbt_nodes.tcl -top CELL -prefix INST -pairs OUT.txt -save OUT.inc FILE.spice ...

Lists every npn13G2 below subckt CELL, flattened as if CELL were instanced as
INST at the top of a deck (ngspice names, such as xdut.x1.n). The deck's line
for INST cannot be seen here, so the nets on CELL's own ports are named by
their port names in CELL. OUT.txt gets one line per HBT (instance collector
emitter) and OUT.inc the .save lines for those nodes.}

source [file join [file dirname [info script]] measure.tcl]

set kit_cells {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos npn13g2 rsil rhigh rppd cap_cmim}

# logical lines in lower case, comments and continuations resolved
proc read_lines {path} {
    set text [string tolower [measure::read_file $path]]

    set lines {}
    foreach line [split $text \n] {
        regsub {(;|\$(\s|$)).*} $line {} line
        regsub -all {\s*=\s*} $line = line
        regsub -all {=(\{[^\}]*\}|'[^']*')} $line =expression line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc read_netlists {paths} {
    global cells globals npn_models
    array set cells {}
    set globals {}
    set npn_models {}
    foreach path $paths {
        set cell ""
        set control 0
        foreach line [read_lines $path] {
            set words [regexp -all -inline {\S+} $line]
            set first [lindex $words 0]
            if {$control} {
                set control [expr {$first ne ".endc"}]
                continue
            }
            switch -glob -- $first {
                .control {
                    set control 1
                }
                .subckt {
                    if {$cell ne ""} {
                        error "$path: .subckt inside .subckt $cell"
                    }
                    set cell [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {$word eq "params:" || [string match *=* $word]} {
                            break
                        }
                        lappend ports $word
                    }
                    set elements {}
                }
                .ends {
                    if {$cell eq ""} {
                        error "$path: .ends without .subckt"
                    }
                    set body [list $ports $elements]
                    if {[info exists cells($cell)] && $cells($cell) ne $body} {
                        error "$path: subckt $cell defined twice, differently"
                    }
                    set cells($cell) $body
                    set cell ""
                }
                .global {
                    lappend globals {*}[lrange $words 1 end]
                }
                .model {
                    if {[string match npn* [lindex $words 2]]} {
                        lappend npn_models [lindex $words 1]
                    }
                }
                x* - q* {
                    if {$cell ne ""} {
                        lappend elements $words
                    }
                }
            }
        }
        if {$cell ne ""} {
            error "$path: subckt $cell has no .ends"
        }
    }
}

proc is_kit_cell {name} {
    global kit_cells
    return [expr {$name in $kit_cells || [string match sg13g2_* $name]}]
}

# walks one instance of cell; nets maps the cell's ports to flat net names
proc walk {cell path nets depth} {
    global cells globals npn_models hbts
    if {$depth > 100} {
        error "subckt $cell instances itself"
    }
    lassign $cells($cell) ports elements

    foreach words $elements {
        set name [lindex $words 0]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {![string match *=* $word]} {
                lappend nodes $word
            }
        }

        # a bare Q line with an npn model bypasses the kit subcircuit
        if {[string index $name 0] eq "q"} {
            set model ""
            foreach word $nodes {
                if {![string is double -strict $word]} {
                    set model $word
                }
            }
            if {[string match npn* $model] || $model in $npn_models} {
                error "$path.$name: bare Q line with npn model $model, use the kit's npn13G2 subcircuit"
            }
            continue
        }

        set child [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set flat {}
        foreach node $nodes {
            if {[dict exists $nets $node]} {
                lappend flat [dict get $nets $node]
            } elseif {$node in {0 gnd}} {
                lappend flat 0
            } elseif {$node in $globals} {
                lappend flat $node
            } else {
                lappend flat $path.$node
            }
        }

        if {$child eq "npn13g2"} {
            if {[llength $flat] != 4} {
                error "$path.$name: npn13G2 needs 4 nodes (c b e bn), has [llength $flat]"
            }
            lappend hbts [list $path.$name [lindex $flat 0] [lindex $flat 2]]
        } elseif {[info exists cells($child)]} {
            set child_ports [lindex $cells($child) 0]
            if {[llength $child_ports] != [llength $flat]} {
                error "$path.$name: subckt $child has [llength $child_ports] ports, instance gives [llength $flat] nodes"
            }
            set child_nets {}
            foreach port $child_ports net $flat {
                dict set child_nets $port $net
            }
            walk $child $path.$name $child_nets [expr {$depth + 1}]
        } elseif {![is_kit_cell $child]} {
            error "$path.$name: subckt $child is neither in the netlists nor a kit cell"
        }
    }
}

proc write_outputs {pairs_path save_path} {
    global hbts
    set channel [open $pairs_path w]
    foreach hbt $hbts {
        puts $channel [join $hbt " "]
    }
    close $channel

    # ground needs no column, since its voltage is zero by definition
    set nodes {}
    foreach hbt $hbts {
        foreach node [lrange $hbt 1 2] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set channel [open $save_path w]
    set line .save
    foreach node $nodes {
        if {[string length "$line v($node)"] > 78} {
            puts $channel $line
            set line +
        }
        append line " v($node)"
    }
    puts $channel $line
    close $channel
}

proc main {arguments} {
    global usage cells hbts
    set options {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {$option ni {-top -prefix -pairs -save} || $value eq ""} {
            error $usage
        }
        dict set options $option $value
    }
    foreach option {-top -prefix -pairs -save} {
        if {![dict exists $options $option]} {
            error $usage
        }
    }
    if {[llength $arguments] == 0} {
        error $usage
    }

    read_netlists $arguments
    set top [string tolower [dict get $options -top]]
    if {![info exists cells($top)]} {
        error "subckt $top is not in [join $arguments {, }]"
    }
    set nets {}
    foreach port [lindex $cells($top) 0] {
        dict set nets $port $port
    }
    set hbts {}
    walk $top [string tolower [dict get $options -prefix]] $nets 0
    if {[llength $hbts] == 0} {
        error "no npn13G2 below $top"
    }
    write_outputs [dict get $options -pairs] [dict get $options -save]
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
