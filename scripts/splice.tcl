set usage {usage: tclsh scripts/splice.tcl FILE BEGIN END < TEXT

Replaces the lines of FILE between the line BEGIN and the line END with the
standard input, keeping both marker lines.}

if {[llength $argv] != 3} {
    puts stderr $usage
    exit 1
}
lassign $argv path begin end

set channel [open $path r]
set lines [split [read $channel] \n]
close $channel
set first [lsearch -exact $lines $begin]
set last [lsearch -exact $lines $end]
if {$first < 0 || $last < $first} {
    puts stderr "$path has no lines '$begin' and '$end' in that order"
    exit 1
}

set text [string trimright [read stdin] \n]
set lines [concat [lrange $lines 0 $first] [list "" $text ""] [lrange $lines $last end]]
set channel [open $path w]
puts -nonewline $channel [join $lines \n]
close $channel
