source [file join [file dirname [info script]] measure.tcl]

proc main {arguments} {
    global env
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/system_post.tcl PAIRS.txt"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {![string is double -strict $env(SIGNOFF_VDDD)] || $env(SIGNOFF_VDDD) <= 0} {
        error "SIGNOFF_VDDD is not a positive number: $env(SIGNOFF_VDDD)"
    }
    set pairs [measure::read_pairs [lindex $arguments 0]]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) system.dat]]
    foreach name {time clk rst_n done} {
        if {![dict exists $table $name]} {
            error "system.dat has no column $name"
        }
        set $name [dict get $table $name]
    }

    # clock edges after reset release, up to the first rise of done
    set threshold [expr {$env(SIGNOFF_VDDD) / 2.0}]
    set release [lindex [measure::crossings $time $rst_n $threshold rise] 0]
    set finish [lindex [measure::crossings $time $done $threshold rise] 0]
    if {$release eq ""} {
        error "rst_n never rises"
    }
    if {$finish eq ""} {
        error "done never rises"
    }
    if {$finish <= $release} {
        error "done rises at $finish s, before rst_n at $release s"
    }
    set cycles [measure::count_rising $time $clk $threshold $release $finish]

    # largest collector-to-emitter voltage of any HBT
    lassign [measure::worst_vce $table $pairs system.dat] worst worst_instance worst_time

    return [list "cal_cycles = $cycles" \
        "vce_max_v = [format %.6g $worst]" \
        "vce worst at $worst_instance t [format %.6g $worst_time] s"]
}

if {[catch {main $argv} lines]} {
    puts stderr "system_post: $lines"
    exit 1
}
puts [join $lines \n]
