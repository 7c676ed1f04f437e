set usage {usage: tclsh scripts/results_table.tcl ?-rst? RUN_FOLDER RUN_NAME LIMITS.toml...

Prints the table of results of one signoff run (RUN_FOLDER is its
build/signoff/NAME folder) as Markdown, or as an RST list-table with -rst:
the worst value of each row at each corner from spec/values.csv, its limit
from the configuration's [[spec]] entries, and its status from report.json.
RUN_NAME (for example the commit) goes in the caption.}

package require json

set format md
if {[lindex $argv 0] eq "-rst"} {
    set format rst
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 3} {
    puts stderr $usage
    exit 1
}
lassign $argv folder run
set limit_files [lrange $argv 2 end]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# limits: name, min, max, unit of every [[spec]]
set names {}
foreach path $limit_files {
    set current ""
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            set current "#pending"
            continue
        }
        if {[string match {\[*} $line]} {
            set current ""
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} continue
        set value [string trim $value {"}]
        if {$key eq "name"} {
            set current $value
            lappend names $value
            set spec($value,min) ""
            set spec($value,max) ""
            set spec($value,unit) ""
            set spec($value,figure) ""
            set spec($value,stretch) false
        } elseif {$current ne "#pending" && $key in {min max unit figure stretch}} {
            set spec($current,$key) $value
        }
    }
}

# status of every row, from the verdict of the run
set report [json::json2dict [slurp [file join $folder report.json]]]
foreach item [dict get $report checks spec items] {
    set status([dict get $item name]) [dict get $item status]
}

# rows that signoff/pending lists as open
set design [dict get $report name]
set pending {}
if {[file exists signoff/pending]} {
    foreach line [split [slurp signoff/pending] \n] {
        if {[regexp "^$design:spec:(\\S+)" $line -> row]} { lappend pending $row }
    }
}

# values: the worst at each corner
set corners {}
set lines [split [string trim [slurp [file join $folder spec values.csv]]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "unexpected header in values.csv: [lindex $lines 0]"
    exit 1
}
foreach line [lrange $lines 1 end] {
    if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]+),} $line -> row where value]
            || ![string is double -strict $value]} {
        puts stderr "unparsed line in values.csv: $line"
        exit 1
    }
    set corner [string trim [lindex [split [string trim $where {"}] " ,"] 0]]
    if {$corner ni $corners} { lappend corners $corner }
    lappend values($row,$corner) $value
}
set first [lmap corner {tt slow_cold fast_hot} {
    expr {$corner in $corners ? $corner : [continue]}
}]
set corners [concat $first [lmap corner $corners {
    expr {$corner in $first ? [continue] : $corner}
}]]

proc number {value} {
    if {$value == round($value)} { return [expr {round($value)}] }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} { return [format %.1f $value] }
    if {$magnitude >= 10} { return [format %.2f $value] }
    if {$magnitude >= 0.01} { return [format %.3g $value] }
    return [format %.2e $value]
}

proc worst {row corner} {
    upvar #0 values values spec spec
    if {![info exists values($row,$corner)]} { return "" }
    set list [lsort -real $values($row,$corner)]
    set least [lindex $list 0]
    set greatest [lindex $list end]
    if {$spec($row,min) ne "" && $spec($row,max) ne ""} {
        if {$least == $greatest} { return [number $least] }
        return "[number $least] to [number $greatest]"
    }
    if {$spec($row,min) ne ""} { return [number $least] }
    return [number $greatest]
}

proc limit {row} {
    upvar #0 spec spec
    set min $spec($row,min)
    set max $spec($row,max)
    set unit $spec($row,unit)
    if {$min ne "" && $max ne ""} { return [string trim "$min to $max $unit"] }
    if {$min ne ""} { return [string trim "at least $min $unit"] }
    return [string trim "at most $max $unit"]
}

proc source {row} {
    upvar #0 spec spec
    switch -glob -- $spec($row,figure) {
        model.* { return "model and extracted" }
        logic.* - reset.* { return "RTL" }
        flow.* { return "routed logic" }
        default { return "extracted" }
    }
}

set words {pass met fail unmet error "no value" pending pending}
set header [concat row limit $corners source status]
set table {}
foreach row $names {
    set cells [list $row [limit $row]]
    foreach corner $corners { lappend cells [worst $row $corner] }
    lappend cells [source $row]
    if {[info exists status($row)]} {
        set word [string map $words $status($row)]
        if {$word ne "met" && $row in $pending} { set word pending }
        lappend cells $word
    } elseif {$spec($row,stretch)} {
        lappend cells "printed (stretch)"
    } else {
        lappend cells "not run"
    }
    lappend table $cells
}

if {$format eq "md"} {
    puts "Results of $run. Each cell is the worst value at that corner."
    puts ""
    puts "| [join $header { | }] |"
    puts "|[string repeat ---| [llength $header]]"
    foreach cells $table {
        puts "| [join $cells { | }] |"
    }
} else {
    puts ".. list-table:: Results of $run"
    puts "   :header-rows: 1"
    puts ""
    foreach cells [linsert $table 0 $header] {
        set first 1
        foreach cell $cells {
            puts [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
}
