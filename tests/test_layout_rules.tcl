source [file join [file dirname [info script]] run.tcl]
set script [file join $test::root scripts layout_rules.tcl]
set cases [file join $test::root tests cases rules]
set tclsh [info nameofexecutable]
set folder [test::scratch]
set kit_library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# GDSII writer for the text form of the cases (lengths in um, 1 nm grid):
#   cell NAME
#   box L/D X1 Y1 X2 Y2        boundary
#   poly L/D X Y X Y ...       boundary
#   gdsbox L/D X1 Y1 X2 Y2     BOX element
#   path L/D WIDTH TYPE X Y ...
#   text L/D X Y STRING
#   sref NAME X Y ?mirror? ?angle A? ?mag M?
#   aref NAME COLUMNS ROWS X Y COLUMN_DX COLUMN_DY ROW_DX ROW_DY ?options?
namespace eval gds_text {}

proc gds_text::record {code type {data ""}} {
    return [binary format Sc2 [expr {[string length $data] + 4}] [list $code $type]]$data
}

proc gds_text::int16 {code values} {
    return [record $code 2 [binary format S* $values]]
}

proc gds_text::int32 {code values} {
    return [record $code 3 [binary format I* $values]]
}

proc gds_text::name {code text} {
    if {[string length $text] % 2} {
        append text \x00
    }
    return [record $code 6 $text]
}

proc gds_text::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2 ** 56)}]
    return [binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]
}

proc gds_text::units {values} {
    return [lmap value $values {expr {round($value * 1000)}}]
}

proc gds_text::layer {key} {
    lassign [split $key /] layer datatype
    return [int16 0x0d $layer][int16 0x0e $datatype]
}

proc gds_text::placement {words} {
    set bits 0
    set extra ""
    while {[llength $words]} {
        set words [lassign $words option]
        switch $option {
            mirror {set bits 0x8000}
            angle {
                set words [lassign $words angle]
                append extra [record 0x1c 5 [real8 $angle]]
            }
            mag {
                set words [lassign $words magnification]
                append extra [record 0x1b 5 [real8 $magnification]]
            }
            default {error "unknown placement option $option"}
        }
    }
    if {$bits == 0 && $extra eq ""} {
        return ""
    }
    return [record 0x1a 1 [binary format S $bits]]$extra
}

proc gds_text::bytes {text} {
    set data [int16 0x00 600][int16 0x01 [lrepeat 12 0]][name 0x02 cases]
    append data [record 0x03 5 [real8 0.001][real8 1e-9]]
    set open 0
    foreach line [split $text \n] {
        regsub {#.*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set words [lassign $words kind]
        if {$kind ne "cell" && !$open} {
            error "$kind before any cell"
        }
        switch $kind {
            cell {
                if {$open} {
                    append data [record 0x07 0]
                }
                append data [int16 0x05 [lrepeat 12 0]][name 0x06 [lindex $words 0]]
                set open 1
            }
            box - gdsbox {
                lassign $words key x1 y1 x2 y2
                set points [units [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
                if {$kind eq "box"} {
                    append data [record 0x08 0][layer $key][int32 0x10 $points][record 0x11 0]
                } else {
                    lassign [split $key /] number type
                    append data [record 0x2d 0][int16 0x0d $number][int16 0x2e $type][int32 0x10 $points][record 0x11 0]
                }
            }
            poly {
                set points [units [lrange $words 1 end]]
                lappend points {*}[lrange $points 0 1]
                append data [record 0x08 0][layer [lindex $words 0]][int32 0x10 $points][record 0x11 0]
            }
            path {
                set points [lassign $words key width type]
                append data [record 0x09 0][layer $key][int16 0x21 $type][int32 0x0f [units $width]]
                append data [int32 0x10 [units $points]][record 0x11 0]
            }
            text {
                lassign $words key x y label
                lassign [split $key /] number type
                append data [record 0x0c 0][int16 0x0d $number][int16 0x16 $type]
                append data [int32 0x10 [units [list $x $y]]][name 0x19 $label][record 0x11 0]
            }
            sref {
                set options [lassign $words name x y]
                append data [record 0x0a 0][name 0x12 $name][placement $options]
                append data [int32 0x10 [units [list $x $y]]][record 0x11 0]
            }
            aref {
                set options [lassign $words name columns rows x y cx cy rx ry]
                set points [list $x $y [expr {$x + $columns * $cx}] [expr {$y + $columns * $cy}] \
                    [expr {$x + $rows * $rx}] [expr {$y + $rows * $ry}]]
                append data [record 0x0b 0][name 0x12 $name][placement $options]
                append data [int16 0x13 [list $columns $rows]][int32 0x10 [units $points]][record 0x11 0]
            }
            default {error "unknown line: $line"}
        }
    }
    if {$open} {
        append data [record 0x07 0]
    }
    return $data[record 0x04 0]
}

proc write_binary {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# GDS of a committed case or of text given here
proc case {name {text ""}} {
    if {$text eq ""} {
        set text [test::read_file [file join $::cases $name.txt]]
    }
    set path [file join $::folder $name.gds]
    write_binary $path [gds_text::bytes $text]
    return $path
}

# GDS that Magic writes from a committed drawing script
proc magic_case {name} {
    set here [pwd]
    cd $::folder
    try {
        lassign [test::run magic -dnull -noconsole -rcfile $::magicrc [file join $::cases magic_$name.tcl]] code out err
    } finally {
        cd $here
    }
    set path [file join $::folder $name.gds]
    if {$code ne "0" || ![file exists $path]} {
        error "magic wrote no $name.gds: exit $code [string trim $err]"
    }
    return $path
}

# exit code, then the violation lines without the summary
proc violations {args} {
    lassign [test::run $::tclsh $::script {*}$args] code out err
    set lines [split [string trimright $out \n] \n]
    if {$code ni {0 1}} {
        error "exit $code: [string trim $err]"
    }
    return [list $code {*}[lrange $lines 0 end-1]]
}

proc summary {args} {
    lassign [test::run $::tclsh $::script {*}$args] code out err
    return [list $code [lindex [split [string trimright $out \n] \n] end]]
}

# the error a file that cannot be measured gives, with exit code 2
proc refusal {args} {
    lassign [test::run $::tclsh $::script {*}$args] code out err
    if {$code ne "2"} {
        return "exit $code: [string trim $out]"
    }
    return [string trim $err]
}

# LU.b distances
test::equal lu_b_21um {violations -check lu_b [case lu_far]} [list 1 \
    {LU.b N+ Activ at (0.000, 0.000) um: 21.500 um from the nearest substrate tie, limit 20}]
test::equal lu_b_19um {violations -check lu_b [case lu_near]} 0
test::equal lu_b_partly_reached {violations -check lu_b [case lu_partial]} [list 1 \
    {LU.b N+ Activ at (30.000, 0.000) um: 31.000 um from the nearest substrate tie, limit 20}]
test::equal lu_b_middle_unreached {violations -check lu_b [case lu_middle]} [list 1 \
    {LU.b N+ Activ at (22.000, 0.000) um: 23.000 um from the nearest substrate tie, limit 20}]
test::equal lu_b_wells {violations -check lu_b [case lu_wells]} [list 1 \
    {LU.b N+ Activ at (401.000, 0.000) um: 394.000 um from the nearest substrate tie, limit 20}]
test::equal lu_b_angles {violations -check lu_b [case lu_angles]} [list 1 \
    {LU.b N+ Activ at (15.500, 15.500) um: 20.506 um from the nearest substrate tie, limit 20} \
    {LU.b N+ Activ at (98.000, 2.000) um: 23.000 um from the nearest substrate tie, limit 20}]
test::equal lu_b_transforms {violations -check lu_b [case lu_transforms]} [list 1 \
    {LU.b N+ Activ at (-5.000, 3.000) um: 68.118 um from the nearest substrate tie, limit 20} \
    {LU.b N+ Activ at (-5.000, 98.000) um: 153.444 um from the nearest substrate tie, limit 20} \
    {LU.b N+ Activ at (103.000, -5.000) um: 158.240 um from the nearest substrate tie, limit 20} \
    {LU.b N+ Activ at (203.000, 206.000) um: 358.509 um from the nearest substrate tie, limit 20} \
    {LU.b N+ Activ at (203.000, 226.000) um: 373.000 um from the nearest substrate tie, limit 20} \
    {LU.b N+ Activ at (213.000, 206.000) um: 365.608 um from the nearest substrate tie, limit 20} \
    {LU.b N+ Activ at (213.000, 226.000) um: 379.828 um from the nearest substrate tie, limit 20} \
    {LU.b N+ Activ at (306.000, 12.000) um: 360.203 um from the nearest substrate tie, limit 20}]
test::equal lu_b_no_tie {violations -check lu_b [case no_tie "cell top\nbox 1/0 0 0 1 1\n"]} [list 1 \
    {LU.b N+ Activ at (0.000, 0.000) um: no substrate tie in the layout, limit 20}]
test::equal lu_b_summary {summary -check lu_b [case lu_wells]} \
    [list 1 "$folder/lu_wells.gds: 1 violation (cell top, LU.b on 2 N+ areas and 1 tie piece)"]
test::equal lu_b_magic {violations -check lu_b [magic_case latchup]} [list 1 \
    {LU.b N+ Activ at (0.000, 0.000) um: 21.500 um from the nearest substrate tie, limit 20}]

# wide-metal spacing
test::equal metal1_wide {violations -check wide_metal [case metal1]} [list 1 \
    {M1.e Metal1 at (0.500, 1.000) um: space 0.200 um over a 2.000 um run beside a line wider than 0.3 um, limit 0.22} \
    {M1.e Metal1 at (11.100, 1.500) um: space 0.200 um over a 3.000 um run beside a line wider than 0.3 um, limit 0.22}]
test::equal metal1_space {violations -check wide_metal [case metal1_space]} 0
test::equal metal1_short_run {violations -check wide_metal [case metal1_run]} 0
test::equal metal1_thin {violations -check wide_metal [case metal1_thin]} 0
test::equal metal_layers {violations -check wide_metal [case metal_layers]} [list 1 \
    {M2.e Metal2 at (0.615, 1.000) um: space 0.230 um over a 2.000 um run beside a line wider than 0.39 um, limit 0.24} \
    {M3.e Metal3 at (20.515, 1.000) um: space 0.230 um over a 2.000 um run beside a line wider than 0.39 um, limit 0.24} \
    {M4.e Metal4 at (30.515, 1.000) um: space 0.230 um over a 2.000 um run beside a line wider than 0.39 um, limit 0.24} \
    {M5.e Metal5 at (40.515, 1.000) um: space 0.230 um over a 2.000 um run beside a line wider than 0.39 um, limit 0.24}]
test::equal metal1_large {violations -check wide_metal [case metal1_large]} [list 1 \
    {M1.f Metal1 at (12.250, 6.000) um: space 0.500 um over a 12.000 um run beside a line wider than 10 um, limit 0.6}]
test::equal topmetal2 {violations -check wide_metal [case topmetal2]} [list 1 \
    {TM2.bR TopMetal2 at (8.000, 30.000) um: space 4.000 um over a 60.000 um run beside a line wider than 5 um, limit 5}]
test::equal topmetal2_short_run {violations -check wide_metal [case topmetal2_run]} 0
test::equal metal1_paths {violations -check wide_metal [case paths]} [list 1 \
    {M1.e Metal1 at (0.600, 0.300) um: space 0.200 um over a 1.200 um run beside a line wider than 0.3 um, limit 0.22} \
    {M1.e Metal1 at (25.300, 0.650) um: space 0.200 um over a 1.700 um run beside a line wider than 0.3 um, limit 0.22}]
test::equal metal1_aref {violations -check wide_metal [case sref_metal]} [list 1 \
    {M1.e Metal1 at (0.500, 1.000) um: space 0.200 um over a 2.000 um run beside a line wider than 0.3 um, limit 0.22} \
    {M1.e Metal1 at (1.100, 1.000) um: space 0.200 um over a 2.000 um run beside a line wider than 0.3 um, limit 0.22}]
test::equal metal_magic {violations -check wide_metal [magic_case metal]} [list 1 \
    {M1.e Metal1 at (0.500, 1.250) um: space 0.200 um over a 1.500 um run beside a line wider than 0.3 um, limit 0.22} \
    {M1.e Metal1 at (11.250, 0.300) um: space 0.200 um over a 1.500 um run beside a line wider than 0.3 um, limit 0.22} \
    {M1.e Metal1 at (20.500, 2.250) um: space 0.200 um over a 1.500 um run beside a line wider than 0.3 um, limit 0.22} \
    {M1.e Metal1 at (31.250, 0.500) um: space 0.200 um over a 1.500 um run beside a line wider than 0.3 um, limit 0.22} \
    {M2.e Metal2 at (50.615, 1.000) um: space 0.230 um over a 2.000 um run beside a line wider than 0.39 um, limit 0.24}]

# the kit's npn13G2: keyhole rings, a 45 degree nSD:block, a mirrored SREF
test::equal kit_npn13g2 {summary -top npn13G2 $kit_library} [list 0 \
    "$kit_library: clean (cell npn13G2, LU.b on 1 N+ area and 4 tie pieces; wide-metal spacing on Metal1, Metal2)"]

# flattened area of every layer of every kit cell against KLayout's
source $script
proc klayout_areas {path} {
    set program {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty() and region.area() > 0:
            print(cell.name, "%d/%d" % (info.layer, info.datatype), region.merged().area())
}
    set areas [dict create]
    foreach line [split [exec $::env(PYTHON_EXE) -c $program $path] \n] {
        lassign $line cell key area
        dict set areas "$cell $key" $area
    }
    return $areas
}
proc area_mismatches {path} {
    set reference [klayout_areas $path]
    set library [gds::read $path]
    set mismatches {}
    set keys [lsort -unique [lmap {cell key} [join [dict keys $reference]] {set key}]]
    dict for {cell content} [dict get $library cells] {
        set flat [gds::flatten $library $cell $keys]
        foreach key $keys {
            set area [region::area [lindex [region::sweep [list [dict get $flat $key]] {$l0}] 0]]
            set expected [expr {[dict exists $reference "$cell $key"] ? [dict get $reference "$cell $key"] : 0}]
            if {abs($area - $expected) > 1} {
                lappend mismatches "$cell $key $area $expected"
            }
        }
    }
    if {[dict size $reference] < 400} {
        lappend mismatches "only [dict size $reference] layers from KLayout"
    }
    return $mismatches
}
test::equal kit_cells_against_klayout {area_mismatches $kit_library} {}

# a grid of 400 N+ boxes with their ties and 2,000 wires, one planted LU.b
# fault and one Metal1 stub 0.2 um from the lines on both sides
set text "cell top\n"
for {set i 0} {$i < 20} {incr i} {
    for {set j 0} {$j < 20} {incr j} {
        set x [expr {10 * $i}]
        set y [expr {10 * $j}]
        append text "box 1/0 $x $y [expr {$x + 1}] $y.5\n"
        append text "box 1/0 [expr {$x + 3}] $y [expr {$x + 4}] $y.5\n"
        append text "box 14/0 [expr {$x + 2.9}] [expr {$y - 0.1}] [expr {$x + 4.1}] $y.6\n"
    }
}
append text "box 1/0 219 0 220 0.5\n"
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 100} {incr j} {
        append text "box 8/0 [expr {31 * $i}] $j [expr {31 * $i + 30}] $j.5\n"
        append text "box 10/0 $j [expr {31 * $i}] $j.5 [expr {31 * $i + 30}]\n"
    }
}
append text "box 8/0 100 50.7 102 50.8\n"
set many [case many $text]
test::equal many_shapes {violations $many} [list 1 \
    {LU.b N+ Activ at (220.000, 0.000) um: 26.000 um from the nearest substrate tie, limit 20} \
    {M1.e Metal1 at (101.000, 50.600) um: space 0.200 um over a 2.000 um run beside a line wider than 0.3 um, limit 0.22} \
    {M1.e Metal1 at (101.000, 50.900) um: space 0.200 um over a 2.000 um run beside a line wider than 0.3 um, limit 0.22}]

# files that cannot be measured
test::fails missing_file {error [refusal [file join $folder no_such.gds]]} "*no_such.gds: no such file*"
write_binary $folder/garbled.gds "this is no layout\n"
test::fails garbled {error [refusal $folder/garbled.gds]} "*garbled.gds: error: *"
set good [gds_text::bytes [test::read_file [file join $cases metal1.txt]]]
write_binary $folder/truncated.gds [string range $good 0 [expr {[string length $good] / 2 - 3}]]
test::fails truncated {error [refusal $folder/truncated.gds]} "*truncated*"
write_binary $folder/no_endlib.gds [string range $good 0 end-4]
test::fails no_endlib {error [refusal $folder/no_endlib.gds]} "*no ENDLIB*"
write_binary $folder/unknown.gds [string range $good 0 5][gds_text::record 0x60 0][string range $good 6 end]
test::fails unknown_record {error [refusal $folder/unknown.gds]} "*unknown record type 0x60 at byte 6*"
write_binary $folder/data_type.gds [string range $good 0 5][gds_text::int32 0x0d 8][string range $good 6 end]
test::fails wrong_data_type {error [refusal $folder/data_type.gds]} "*LAYER record with data type 3*"
test::fails no_top_cell {error [refusal [case cycle "cell a\nsref b 0 0\ncell b\nsref a 0 0\n"]]} "*no top cell*"
test::fails self_reference {error [refusal [case loop "cell top\nsref a 0 0\ncell a\nbox 8/0 0 0 1 1\nsref b 0 0\ncell b\nsref a 0 0\n"]]} "*references itself*"
test::fails missing_cell {error [refusal [case orphan "cell top\nsref nothere 0 0\n"]]} "*references nothere, which is not in the file*"
set two [case two_tops "cell a\nbox 8/0 0 0 1 1\ncell b\nbox 8/0 0 0 1 1\n"]
test::fails two_top_cells {error [refusal -check wide_metal $two]} "*2 top cells (a, b), name one with -top*"
test::equal named_top {violations -check wide_metal -top b $two} 0
test::fails round_path {error [refusal [case round "cell top\npath 8/0 0.4 1 0 0 2 0\n"]]} "*round ends*"
test::fails diagonal_metal {error [refusal -check wide_metal [case diagonal "cell top\npath 8/0 0.4 0 0 0 3 3\n"]]} "*Metal1 has a non-Manhattan edge*"
test::fails no_activ {error [refusal [case metal1]]} "*LU.b: no Activ (1/0)*"
test::fails no_nplus {error [refusal -check lu_b [case all_p "cell top\nbox 1/0 0 0 1 1\nbox 14/0 -1 -1 2 2\n"]]} "*no N+ Activ*"
test::fails no_metal {error [refusal -check wide_metal [case lu_near]]} "*no Metal1 to Metal5 or TopMetal2*"
test::equal label_and_box {violations -check wide_metal [case labels "cell top\ntext 8/25 0 0 vss\ngdsbox 8/0 0 0 0.4 2\nbox 8/0 0.6 0 0.8 2\n"]} [list 1 \
    {M1.e Metal1 at (0.500, 1.000) um: space 0.200 um over a 2.000 um run beside a line wider than 0.3 um, limit 0.22}]
test::equal one_file_unmeasured {lindex [test::run $tclsh $script -check wide_metal [case metal1_thin] $folder/garbled.gds] 0} 2
test::fails usage {error [refusal]} "usage:*"

file delete -force $folder
