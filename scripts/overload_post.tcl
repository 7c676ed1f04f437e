source [file join [file dirname [info script]] measure.tcl]

proc main {arguments} {
    global env
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/overload_post.tcl PAIRS.txt"
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set pairs [measure::read_pairs [lindex $arguments 0]]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) overload.dat]]
    if {![dict exists $table time]} {
        error "overload.dat has no column time"
    }
    lassign [measure::worst_vce $table $pairs overload.dat] worst instance at
    return [list "vce_max_v = [format %.6g $worst]" \
        "vce worst at $instance t [format %.6g $at] s"]
}

if {[catch {main $argv} lines]} {
    puts stderr "overload_post: $lines"
    exit 1
}
puts [join $lines \n]
