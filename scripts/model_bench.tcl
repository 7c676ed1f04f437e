#!/usr/bin/env tclsh
# usage: tclsh scripts/model_bench.tcl, from the project's root inside a
# signoff command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VDDD)

set root [pwd]
source [file join [file dirname [info script]] measure.tcl]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set latch_seeds {1 2 3 4 5 6 7 8}

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a deck of the project with the corner's header and cells put in below its
# title line, and $ROOT resolved
proc compose {source header netlist name} {
    global root run
    set lines [split [measure::read_file $source] "\n"]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] "\n"]]
    set deck "[lindex $lines 0]\n.include $header\n.include $netlist\n$body"
    set path [file join $run $name.sp]
    write_file $path $deck
    return $path
}

# ngspice in the run folder; any error line, a failed measure or a stop on
# the time step voids the run
proc simulate {deck} {
    global run
    set name [file rootname [file tail $deck]]
    set log [file join $run $name.log]
    if {[catch {exec sh -c "cd '$run' && ngspice -b '$deck' > '$log' 2>&1"} message]} {
        fail "ngspice failed on $name: $message (see $log)"
    }
    set text [measure::read_file $log]
    foreach pattern {{(?n)^\s*Error} {(?n)^\s*ERROR} {(?i)fatal} {(?i)timestep too small}
                     {(?i)singular matrix} {(?i)failed}} {
        if {[regexp $pattern $text line]} {
            fail "$name: '$line' in $log"
        }
    }
    return $text
}

# values of the lines of a log that match a pattern with two groups, name
# and value, each one a finite number
proc numbers {pattern text names source} {
    set values [dict create]
    foreach {whole name value} [regexp -all -inline -line $pattern $text] {
        if {[catch {expr {double($value)}} number] || $number != $number} {
            fail "$source: $name is not a number ($value)"
        }
        dict set values $name $number
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$source: no $name"
        }
    }
    return $values
}

# 'param NAME VALUE' lines of a log
proc parameters {text names source} {
    return [numbers {^param (\w+) (\S+)$} $text $names $source]
}

# figures 'NAME = VALUE' of a log
proc figures {text names source} {
    return [numbers {^(\w+) = (\S+)$} $text $names $source]
}

file copy -force [file join $root benches blocks spiceinit] [file join $run .spiceinit]

# pair, output node, cascode node and trim weights
set amp_names {gm rout c_out p2_hz i_tail reset_ohm vos_untrimmed
    bit_step0 bit_step1 bit_step2 bit_step3 bit_step4 bit_step5 half_step}
set deck [compose [file join $root benches model amp.sp] $header $netlist amp]
set model [parameters [simulate $deck] $amp_names amp]

# common-mode loop pole and output swing
set deck [compose [file join $root benches model cm_pole.sp] $header $netlist cm_pole]
dict set model cm_pole_hz [dict get [parameters [simulate $deck] cm_pole_hz cm_pole] cm_pole_hz]
set deck [compose [file join $root benches model swing.sp] $header $netlist swing]
set swing [parameters [simulate $deck] {swing_low swing_top} swing]
dict set model swing_low [dict get $swing swing_low]
dict set model swing_top [dict get $swing swing_top]

# latch noise, at the corner's own header
set deck [compose [file join $root benches model latch_noise.sp] $header $netlist latch_noise]
dict set model latch_noise [dict get [parameters [simulate $deck] latch_noise latch_noise] latch_noise]

# latch offset over mismatch draws of the MOS models: the worst draw, with
# its sign, is the model's
set nominal [measure::read_file $header]
if {![regexp {seed=\d+} $nominal]} {
    fail "no seed option in $header"
}
set latch_offsets {}
foreach seed $latch_seeds {
    set drawn [regsub -all -line {(cornerMOS[lh]v\.lib mos_(?:tt|ss|ff|sf|fs))$} $nominal {\1_mismatch}]
    set drawn [regsub {seed=\d+} $drawn "seed=$seed"]
    set drawn_header [file join $run latch_header_$seed.spice]
    write_file $drawn_header $drawn
    set deck [compose [file join $root benches model latch_offset.sp] $drawn_header $netlist latch_offset_$seed]
    lappend latch_offsets [dict get [parameters [simulate $deck] latch_offset latch_offset_$seed] latch_offset]
}
set worst 0.0
foreach offset $latch_offsets {
    if {abs($offset) > abs($worst)} {
        set worst $offset
    }
}
dict set model latch_offset $worst
set sum 0.0
foreach offset $latch_offsets {
    set sum [expr {$sum + $offset}]
}
set mean [expr {$sum / [llength $latch_offsets]}]
set squares 0.0
foreach offset $latch_offsets {
    set squares [expr {$squares + ($offset - $mean) ** 2}]
}
set latch_sigma [expr {sqrt($squares / ([llength $latch_offsets] - 1))}]

# parameter file of the model
set text ""
dict for {name value} $model {
    append text "$name $value\n"
}
set parameter_file [file join $run model.params]
write_file $parameter_file $text

# the model's open-loop response in Icarus
set image [file join $run model_ac.vvp]
set sources [list [file join $root model laktrim_rnm.sv] [file join $root rtl laktrim_cal.sv] \
    [file join $root benches model model_ac.sv]]
if {[catch {exec iverilog -g2012 -I [file join $root benches model] -o $image -Pmodel_ac.PARAM_FILE="$parameter_file" \
        -Pmodel_ac.VDD=$env(SIGNOFF_VDD) -Pmodel_ac.VDDD=$env(SIGNOFF_VDDD) {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
set log [file join $run model_ac.log]
if {[catch {exec sh -c "cd '$run' && vvp -n '$image' > '$log' 2>&1"} message]} {
    fail "vvp failed: $message (see $log)"
}
set text [measure::read_file $log]
if {[regexp -line {(?i)^.*(fatal|error).*$} $text line]} {
    fail "model: '$line' in $log"
}
set modelled [figures $text {model_dc_gain_db model_ugb_mhz model_pm_deg} model_ac]

# the transistors' own ac deck at the same corner
set deck [compose [file join $root benches ac.sp] $header $netlist ac]
set measured [figures [simulate $deck] {dc_gain_db ugb_mhz pm_deg} ac]

# block figures, in the units of the design notes
puts "gm_ms = [format %.5g [expr {1e3 * [dict get $model gm]}]]"
puts "rout_kohm = [format %.5g [expr {1e-3 * [dict get $model rout]}]]"
puts "c_out_pf = [format %.5g [expr {1e12 * [dict get $model c_out]}]]"
puts "p2_mhz = [format %.5g [expr {1e-6 * [dict get $model p2_hz]}]]"
puts "i_tail_ua = [format %.5g [expr {1e6 * [dict get $model i_tail]}]]"
puts "cm_pole_mhz = [format %.5g [expr {1e-6 * [dict get $model cm_pole_hz]}]]"
puts "swing_low_v = [format %.5g [dict get $model swing_low]]"
puts "swing_top_v = [format %.5g [dict get $model swing_top]]"
puts "reset_ohm = [format %.5g [dict get $model reset_ohm]]"
puts "vos_untrimmed_mv = [format %.5g [expr {1e3 * [dict get $model vos_untrimmed]}]]"
foreach bit {0 1 2 3 4 5} {
    puts "bit_step${bit}_mv = [format %.5g [expr {1e3 * [dict get $model bit_step$bit]}]]"
}
puts "half_step_mv = [format %.5g [expr {1e3 * [dict get $model half_step]}]]"
puts "latch_offset_mv = [format %.5g [expr {1e3 * $worst}]]"
puts "latch_offset_sigma_mv = [format %.5g [expr {1e3 * $latch_sigma}]]"
puts "latch_noise_mv = [format %.5g [expr {1e3 * [dict get $model latch_noise]}]]"

# the model against the transistors
foreach name {dc_gain_db ugb_mhz pm_deg} {
    puts "model_$name = [format %.5g [dict get $modelled model_$name]]"
    puts "transistor_$name = [format %.5g [dict get $measured $name]]"
}
set error [expr {100.0 * abs([dict get $modelled model_ugb_mhz] - [dict get $measured ugb_mhz]) \
    / [dict get $measured ugb_mhz]}]
puts "ugb_error_pct = [format %.4g $error]"
