source [file join [file dirname [info script]] measure.tcl]

proc main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.dat]]
    foreach name {time vdd outp outn vcm itail} {
        if {![dict exists $table $name]} {
            error "startup.dat has no column $name"
        }
        set $name [dict get $table $name]
    }

    # outputs within 10 mV of vcm, tail within 1 % of its last value
    set ramp_end [measure::ramp_end $time $vdd 0.001]
    set tail_final [lindex $itail end]
    if {$tail_final == 0} {
        error "itail ends at zero"
    }
    set settled [measure::settle_time $time [list $outp $outn $itail] \
        [list $vcm $vcm $tail_final] [list 0.01 0.01 [expr {0.01 * abs($tail_final)}]] $ramp_end]
    return [expr {($settled - $ramp_end) * 1e6}]
}

if {[catch {main} settle_us]} {
    puts stderr "startup_post: $settle_us"
    exit 1
}
puts "settle_us = [format %.6g $settle_us]"
