set usage {usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER OUT_DIR RUN_NAME

Draws the datasheet's curves with gnuplot from the runs of one signoff run
(RUN_FOLDER is its build/signoff/NAME folder): open-loop gain and phase at
tt, slow_cold and fast_hot (ac.dat of the ac bench), the trim transfer curve
(transfer.dat), start-up (startup.dat), the offset of every trim sample
before and after the search, the drift of every drift sample from 27 C,
the gain over the output range (range.dat, at 3.0 V and 100 C the first
mismatch sample of each row) and the gain-2 stage's step (gain2.dat), the
last two also at 3.0 V and 100 C.
RUN_NAME (for example the commit) is written under each plot.}

if {[llength $argv] != 3} {
    puts stderr $usage
    exit 2
}
lassign $argv folder out run
set spec [file join $folder spec]
set corners {tt slow_cold fast_hot}
file mkdir $out

proc need {path} {
    if {![file exists $path]} {
        puts stderr "missing $path"
        exit 1
    }
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# figure NAME from a run's log, or a stop
proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)" [slurp [need $log]] -> value]} {
        puts stderr "no $name in $log"
        exit 1
    }
    return $value
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        puts stderr "gnuplot: $message"
        exit 1
    }
}

set style "set terminal pngcairo size 640,400 font 'sans,10' noenhanced
set grid
set label 1 'run $run' at screen 0.99,0.98 right font 'sans,7'
"

# open-loop gain and phase
set plots {}
foreach corner $corners {
    set data [need [file join $spec ac $corner ac.dat]]
    lappend plots "'$data' using 1:2 with lines title '$corner'"
}
set phases {}
foreach corner $corners {
    set data [file join $spec ac $corner ac.dat]
    lappend phases "'$data' using 1:4 with lines title '$corner'"
}
gnuplot "$style
set output '[file join $out open_loop.png]'
set multiplot layout 2,1
set logscale x
set format x '1e%T'
set xrange \[1e3:1e10\]
set ylabel 'gain (dB)'
set key top right
plot [join $plots ,]
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
plot [join $phases ,]
unset multiplot
"

# trim transfer
set plots {}
foreach corner $corners {
    set data [need [file join $spec transfer $corner transfer.dat]]
    lappend plots "'$data' using 1:2 with linespoints pointsize 0.5 title '$corner'"
}
gnuplot "$style
set output '[file join $out transfer.png]'
set xlabel 'trim code'
set ylabel 'closed-loop offset (mV)'
set xrange \[0:63\]
set key top left
plot [join $plots ,]
"

# start-up
set plots {}
foreach corner $corners {
    set data [need [file join $spec startup $corner startup.dat]]
    lappend plots "'$data' using (\$1*1e6):3 every 4 with lines title 'outp, $corner'"
}
lappend plots "'[file join $spec startup tt startup.dat]' using (\$1*1e6):5 every 4 with lines dashtype 2 title 'vcm, tt'"
gnuplot "$style
set output '[file join $out startup.png]'
set xlabel 'time from the start of the supply ramp (us)'
set ylabel 'output (V)'
set xrange \[0:8\]
set key bottom right
plot [join $plots ,]
"

# offset of every sample before and after the search
set table [file join $out offset.txt]
set channel [open $table w]
foreach log [lsort [glob -nocomplain [file join $spec trim * run.log]]] {
    set untrimmed [figure $log untrimmed_mv]
    set trimmed [figure $log offset_mv]
    puts $channel "$untrimmed $trimmed"
}
close $channel
if {[file size $table] == 0} {
    puts stderr "no trim runs in $spec"
    exit 1
}
gnuplot "$style
set output '[file join $out offset.png]'
set xlabel 'offset before the search (mV)'
set ylabel 'magnitude of the offset after the search (mV)'
set yrange \[0:0.6\]
set key top left
plot '$table' using 1:2 with points pointtype 7 pointsize 0.6 title 'trim bench samples, tt, slow_cold, fast_hot', 0.5 with lines dashtype 2 lc rgb 'gray40' title 'limit'
"
file delete $table

# drift of every sample, from its offset at 27 C
set table [file join $out drift.txt]
set channel [open $table w]
foreach log [lsort [glob -nocomplain [file join $spec drift * run.log]]] {
    set middle [figure $log offset_27_uv]
    set cold [figure $log offset_0_uv]
    set hot [figure $log offset_100_uv]
    puts $channel "0 [expr {$cold - $middle}]\n27 0\n100 [expr {$hot - $middle}]\n"
}
close $channel
if {[file size $table] == 0} {
    puts stderr "no drift runs in $spec"
    exit 1
}
gnuplot "$style
set output '[file join $out drift.png]'
set xlabel 'temperature (C)'
set ylabel 'offset change from 27 C (uV)'
set xrange \[0:100\]
set key top left
plot '$table' using 1:2 with linespoints pointsize 0.5 title 'drift bench samples, code found at 27 C and held', 4*(x-27) with lines dashtype 2 lc rgb 'gray40' title '4 uV/C', -4*(x-27) with lines dashtype 2 lc rgb 'gray40' notitle
"
file delete $table

# one curve from each run of a bench, named after its condition
proc condition_curves {bench file runs using style} {
    global spec
    set plots {}
    foreach run $runs {
        set data [need [file join $spec $bench $run $file]]
        set title [string map {_temp_100_vdd_3.0_sample_ {, 3.0 V, 100 C, sample } _temp_100_vdd_3.0 {, 3.0 V, 100 C}} $run]
        lappend plots "'$data' using $using with $style title '$title'"
    }
    return [join $plots ,]
}

# gain over the output range, inputs' common mode 0.1 V above vcm; the rows
# at 3.0 V and 100 C run mismatch samples only, so their first sample
set plots [condition_curves range range.dat {tt slow_cold fast_hot slow_cold_temp_100_vdd_3.0_sample_1 fast_hot_temp_100_vdd_3.0_sample_1} 1:4 lines]
gnuplot "$style
set output '[file join $out range.png]'
set xlabel 'differential output (V)'
set ylabel 'incremental gain (dB)'
set xrange \[-0.8:0.8\]
set key bottom center
plot $plots, 66 with lines dashtype 2 lc rgb 'gray40' title '66 dB'
"

# gain-2 stage step, summing nodes at vcm
set plots [condition_curves gain2 gain2.dat {tt slow_cold fast_hot slow_cold_temp_100_vdd_3.0} {(($1-150e-9)*1e9):($2)} lines]
gnuplot "$style
set output '[file join $out gain2.png]'
set xlabel 'time from the start of the amplification phase (ns)'
set ylabel 'differential output (V)'
set xrange \[-5:60\]
set key bottom right
plot $plots
"
