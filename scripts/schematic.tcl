# xschem text for the leaf schematics that are typed out by script
# (regular arrays), so that they read like the hand-drawn ones: every
# pin gets a net label and every device a short comment

namespace eval schematic {
    variable lines {}
    variable labels 0

    variable pins
    array set pins {
        nmos {{20 -30} {-20 0} {20 30} {20 0}}
        pmos {{20 -30} {-20 0} {20 30} {20 0}}
        npn  {{20 -30} {-20 0} {20 30} {20 0}}
        two  {{0 -30} {0 30}}
    }
}

proc schematic::start {note} {
    variable lines
    variable labels
    set labels 0
    set lines [list \
        "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "T {$note} 0 -120 0 0 0.3 0.3 {}"]
}

proc schematic::text {x y words} {
    variable lines
    lappend lines "T {$words} $x $y 0 0 0.2 0.2 {}"
}

proc schematic::port {kind x y net} {
    variable lines
    variable labels
    incr labels
    lappend lines "C {devices/$kind.sym} $x $y 0 0 {name=p$labels lab=$net}"
}

# one label on each pin, text to the right except on the gate or base
proc schematic::wire_pins {kind x y nets} {
    variable lines
    variable labels
    variable pins
    foreach offset $pins($kind) net $nets {
        lassign $offset dx dy
        set flip [expr {$dx < 0 ? 0 : 1}]
        incr labels
        lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l$labels lab=$net}"
    }
}

proc schematic::device {symbol kind name x y nets attributes comment} {
    variable lines
    lappend lines "C {$symbol} $x $y 0 0 {name=$name $attributes}"
    wire_pins $kind $x $y $nets
    if {$comment ne ""} {
        text [expr {$x - 40}] [expr {$y + 45}] $comment
    }
}

proc schematic::nmos {name x y nets w l ng comment} {
    device sg13g2_pr/sg13_hv_nmos.sym nmos $name $x $y $nets \
        "l=$l w=$w ng=$ng m=1 model=sg13_hv_nmos spiceprefix=X" $comment
}

proc schematic::pmos {name x y nets w l ng comment} {
    device sg13g2_pr/sg13_hv_pmos.sym pmos $name $x $y $nets \
        "l=$l w=$w ng=$ng m=1 model=sg13_hv_pmos spiceprefix=X" $comment
}

proc schematic::npn {name x y nets comment} {
    device sg13g2_pr/npn13G2.sym npn $name $x $y $nets \
        "model=npn13G2 spiceprefix=X Nx=1" $comment
}

# a kit resistor: model is rsil, rppd or rhigh, each with its own symbol
proc schematic::resistor {model name x y nets w l body comment} {
    device sg13g2_pr/$model.sym two $name $x $y $nets \
        "w=$w l=$l model=$model body=$body spiceprefix=X b=0 m=1" $comment
}

proc schematic::rsil {name x y nets w l body comment} {
    resistor rsil $name $x $y $nets $w $l $body $comment
}

proc schematic::rppd {name x y nets w l body comment} {
    resistor rppd $name $x $y $nets $w $l $body $comment
}

proc schematic::cmim {name x y nets w l comment} {
    device sg13g2_pr/cap_cmim.sym two $name $x $y $nets \
        "model=cap_cmim w=$w l=$l m=1 spiceprefix=X" $comment
}

proc schematic::wire_load {name x y nets value comment} {
    device devices/capa.sym two $name $x $y $nets "m=1 value=$value" $comment
}

proc schematic::write {path} {
    variable lines
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
