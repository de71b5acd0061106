# Drawing procedures shared by the macro's layout scripts (Magic Tcl, sky130A).
# A script opens its cell with start_cell, places devices with these procedures and ends with
# write_cell.
# Coordinates are in um; wiring runs metal1 stubs, metal2 tracks and metal3 risers.
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc square {x y half} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um \
        [expr {$x + $half}]um [expr {$y + $half}]um
}

proc via1 {x y} {square $x $y 0.13; sky130::via1_draw}
proc via2 {x y} {square $x $y 0.14; sky130::via2_draw}
proc via3 {x y} {square $x $y 0.16; sky130::via3_draw}
proc mcon {x y} {square $x $y 0.085; sky130::mcon_draw}

proc track {y x0 x1} {rect metal2 [expr {min($x0, $x1) - 0.2}] [expr {$y - 0.2}] \
    [expr {max($x0, $x1) + 0.2}] [expr {$y + 0.2}]}

proc riser {x y0 y1} {rect metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1}

# Join two risers of one net that meet a lane side by side.
# Risers more than 1 um apart are left unjoined, since a lane track already joins them.
proc bridge {y x0 x1} {
    if {abs($x1 - $x0) > 1.0} return
    rect metal3 [expr {min($x0, $x1) - 0.19}] [expr {$y - 0.19}] \
    [expr {max($x0, $x1) + 0.19}] [expr {$y + 0.19}]
}

# Draw a riser with a via2 on every track it serves.
proc drop {x args} {
    set ys [lsort -real $args]
    riser $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {via2 $x $y}
}

# Draw a tap line on a centerline, with li, contacts and metal1.
proc tapline {contact diffusion x0 y0 x1 y1} {
    rect locali [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    if {$x0 == $x1} {
        rect $contact [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x0 + 0.085}] [expr {$y1 - 0.3}]
        rect $diffusion [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x0 + 0.085}] [expr {$y1 + 0.085}]
        box values [expr {$x0 - 0.085}]um [expr {$y0 + 0.3}]um [expr {$x0 + 0.085}]um [expr {$y1 - 0.3}]um
        sky130::mcon_draw vert
    } else {
        rect $contact [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
        rect $diffusion [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y0 + 0.085}]
        box values [expr {$x0 + 0.3}]um [expr {$y0 - 0.085}]um [expr {$x1 - 0.3}]um [expr {$y0 + 0.085}]um
        sky130::mcon_draw horz
    }
}

proc ring {x0 y0 x1 y1 {contact psc} {diffusion psd}} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        tapline $contact $diffusion $a $b $c $d
    }
}

# Place a device from the kit's generator with its channel centred on (cx, cy).
# Only the wired gate bar is drawn, and the source and drain keep li without a metal1 strip.
# Both cut the wiring capacitance of the device by about half.
proc device {name model w l cx cy {bar both}} {
    global dev
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p viagate 0
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p topc [expr {$bar ne "bottom"}]
    dict set p botc [expr {$bar ne "top"}]
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$p
    lassign [channel_offset $name $model] dx dy
    select cell $name
    findbox
    set half_w [expr {[magic::i2u [box width]] / 2.0}]
    set half_h [expr {[magic::i2u [box height]] / 2.0}]
    move to [expr {$cx - $half_w - $dx}]um [expr {$cy - $half_h - $dy}]um
    select clear
    set poly [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set dev($name) [list $cx $cy $w $l $poly]
}

# Measure the channel centre against the outline centre inside the generated cell.
proc channel_offset {name model} {
    select cell $name
    set def [instance list celldef]
    select clear
    load $def
    select top cell
    lassign [box values] x0 y0 x1 y1
    box values $x0 $y0 $x1 $y1
    select area [string map {sky130_fd_pr__ "" _01v8 "" _ ""} $model]
    lassign [select bbox] cx0 cy0 cx1 cy1
    select clear
    load $::top_cell
    return [list [magic::i2u [expr {($cx0 + $cx1 - $x0 - $x1) / 2.0}]] \
        [magic::i2u [expr {($cy0 + $cy1 - $y0 - $y1) / 2.0}]]]
}

# width of a device's outline before it is placed
proc span {model w l} {
    set well [expr {[string match *pfet* $model] ? 0.36 : 0}]
    return [expr {$l + 0.58 + $well}]
}

proc pin_x {name pin} {
    global dev
    lassign $dev($name) cx cy w l
    switch $pin {
        d {return [expr {$cx - $l / 2.0 - 0.145}]}
        s {return [expr {$cx + $l / 2.0 + 0.145}]}
        g {return $cx}
    }
}

# Connect a source or drain to the metal2 track at y, with an mcon on its li and a metal1 stub.
proc sd {name pin y {via 1}} {
    global dev
    lassign $dev($name) cx cy w l
    set x [pin_x $name $pin]
    set top [expr {$cy + $w / 2.0 - 0.2}]
    set bottom [expr {$cy - $w / 2.0 + 0.2}]
    set contact [expr {min(max($y, $bottom), $top)}]
    mcon $x $contact
    rect metal1 [expr {$x - 0.145}] [expr {min($y, $contact) - 0.145}] \
        [expr {$x + 0.145}] [expr {max($y, $contact) + 0.145}]
    if {$via} {via1 $x $y}
}

# Contact the gate on its top or bottom bar and carry it to the track at y.
proc gate {name side y} {
    global dev
    lassign $dev($name) cx cy w l poly
    set bar [expr {$side eq "top" ? $cy + $w / 2.0 + $poly : $cy - $w / 2.0 - $poly}]
    mcon $cx $bar
    if {abs($y - $bar) > 0.001} {
        rect metal1 [expr {$cx - 0.115}] $bar [expr {$cx + 0.115}] $y
    }
    via1 $cx $y
}

# Join a gate bar to the source or drain beside it (dummies and diodes).
proc tie {name side {pin s}} {
    global dev
    lassign $dev($name) cx cy w l poly
    set edge [expr {$side eq "top" ? $cy + $w / 2.0 : $cy - $w / 2.0}]
    set bar [expr {$side eq "top" ? $edge + $poly : $edge - $poly}]
    set xs [pin_x $name $pin]
    mcon $cx $bar
    rect metal1 [expr {min($cx, $xs) - 0.145}] [expr {$bar - 0.115}] [expr {max($cx, $xs) + 0.145}] [expr {$bar + 0.115}]
    sd $name $pin $bar 0
}

# Join a right pin to the next device's left pin with metal1 at height y.
proc link {left right y} {
    sd $left s $y 0
    sd $right d $y 0
    rect metal1 [expr {[pin_x $left s] - 0.145}] [expr {$y - 0.145}] \
        [expr {[pin_x $right d] + 0.145}] [expr {$y + 0.145}]
}

# Place a row left to right; align is centre, bottom or top of the diffusion.
proc row {units x0 y gap align} {
    set x $x0
    foreach {name model w l bar} $units {
        set width [span $model $w $l]
        switch $align {
            centre {set cy $y}
            bottom {set cy [expr {$y + $w / 2.0}]}
            top {set cy [expr {$y - $w / 2.0}]}
        }
        device $name $model $w $l [expr {$x + $width / 2.0}] $cy $bar
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

proc label_at {name layer x y} {
    square $x $y 0.1
    label $name c $layer
}

proc share {w n} {
    set unit [expr {floor($w / $n * 100.0 + 1e-6) / 100.0}]
    set units [lrepeat [expr {$n - 1}] $unit]
    lappend units [expr {round(($w - ($n - 1) * $unit) * 100.0) / 100.0}]
    return $units
}

# Place a high-resistance poly resistor turned on its side, lower left at (x, y), and return its length.
proc resistor {name l x y} {
    set model sky130_fd_pr__res_high_po_0p35
    set p [sky130::${model}_defaults]
    dict set p l $l
    dict set p guard 0
    # Start each copy elsewhere, so that Magic does not drop one rotated onto another.
    box values 0 [expr {-300 - 30 * $y}]um 0 [expr {-300 - 30 * $y}]um
    magic::gencell sky130::$model $name {*}$p
    select cell $name
    rotate 90
    findbox
    set length [magic::i2u [box width]]
    move to ${x}um ${y}um
    select clear
    return $length
}

# Place a MIM cap from the generator with its outline's lower left, or its centre, at (x, y).
# The generator clamps a plate side to 30 um, so its limits are raised to the drawn size.
proc mim {name w l x y {anchor corner}} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    dict set p wmax $w
    dict set p lmax $l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    select cell $name
    findbox
    if {$anchor eq "centre"} {
        set x [expr {$x - [magic::i2u [box width]] / 2.0}]
        set y [expr {$y - [magic::i2u [box height]] / 2.0}]
    }
    move to ${x}um ${y}um
    select clear
}

# Open the top cell that the script draws.
proc start_cell {name} {
    set ::top_cell $name
    load $name
    box values 0 0 0 0
}

# Write the top cell to build/layout/CELL.gds from the project root, or to LAYOUT_GDS if set.
proc write_cell {} {
    if {[info exists ::env(LAYOUT_GDS)]} {
        set path $::env(LAYOUT_GDS)
    } else {
        set path build/layout/$::top_cell.gds
    }
    select top cell
    gds write $path
    quit -noprompt
}
