# Bias generator layout

# device sizes (um)
set w_unit 5;       set l_unit 2
set w_switch 0.42;  set l_switch 0.5
set w_pull 0.42;    set l_pull 10
set l_res 180;      set res_count 4
set c_vbp 32;       set c_vbn 22

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

source [file join [file dirname [info script]] draw.tcl]
start_cell bor_bias

# Place a bank of high-resistance poly resistors from one generator call, turned to run along x.
proc resistor_bank {name l count cx cy} {
    global bank
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p nx $count
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    select cell $name
    rotate 90
    findbox
    move to [expr {$cx - [magic::i2u [box width]] / 2.0}]um \
        [expr {$cy - [magic::i2u [box height]] / 2.0}]um
    select clear
    set bank($name) [list $cx $cy $l]
}

# Find the metal1 head of a bank resistor, counted from the bottom, at its left or right end.
# The generator spaces 0.35 um resistors 0.83 um apart and centres each head 1 um past the body.
proc res_head {name index end} {
    global bank
    lassign $bank($name) cx cy l
    set y [expr {$cy + ($index - 1.5) * 0.83}]
    set x [expr {$end eq "left" ? $cx - $l / 2.0 - 1.0 : $cx + $l / 2.0 + 1.0}]
    return [list $x $y]
}

# Join two resistor heads at one end with metal1.
proc res_link {name end first second} {
    lassign [res_head $name $first $end] x y0
    lassign [res_head $name $second $end] x y1
    rect metal1 [expr {$x - 0.9}] [expr {$y0 - 0.125}] [expr {$x + 0.9}] [expr {$y1 + 0.125}]
}

# PTAT resistor along the bottom edge, its right end under CDECP
set res_y 3.0
resistor_bank XRPTAT $l_res $res_count 93.6 $res_y
res_link XRPTAT right 0 1
res_link XRPTAT left 1 2
res_link XRPTAT right 2 3

# NMOS mirror row, MNREF in the middle of the eight wide units
set y_n 10.5
set units {}
foreach name {XMNWIDE1 XMNWIDE2 XMNWIDE3 XMNWIDE4 XMNREF XMNWIDE5 XMNWIDE6 XMNWIDE7 XMNWIDE8 XMNSENSE} {
    lappend units $name $nfet $w_unit $l_unit top
}
set mirror_right [row $units 4.0 $y_n 0.5 centre]

# injector, its switch, EN inverter and VBN park switch
set y_s 11.8
set units [list XMINJECTOR $nfet $w_pull $l_pull bottom  XMNSWITCH $nfet $w_switch $l_switch top \
    XMNINV $nfet $w_switch $l_switch top  XMNPARK $nfet $w_switch $l_switch bottom]
set switch_right [row $units [expr {$mirror_right + 1.0}] $y_s 0.5 centre]

# NMOS tracks
set ring_x0 3.0
set ring_x1 [expr {$switch_right + 1.0}]
set ring_y0 7.0
set ring_y1 14.3
set y_nvbn [expr {$y_n + $w_unit / 2.0 + 0.275}]
set y_nvbp 12.2
set y_rtop 9.0
set y_nen [expr {$y_s + $w_switch / 2.0 + 0.275}]
set y_nlow [expr {$y_s - $w_switch / 2.0 - 0.275}]

# wire the mirror row
foreach name {XMNWIDE1 XMNWIDE2 XMNWIDE3 XMNWIDE4 XMNWIDE5 XMNWIDE6 XMNWIDE7 XMNWIDE8} {
    sd $name d $y_nvbp
    sd $name s $y_rtop
    gate $name top $y_nvbn
}
tie XMNREF top d
gate XMNREF top $y_nvbn
sd XMNREF s $ring_y0 0
sd XMNSENSE d $y_nlow
sd XMNSENSE s $ring_y0 0
gate XMNSENSE top $y_nvbn

# wire the switches
sd XMINJECTOR d $y_nvbp
gate XMINJECTOR bottom $y_nlow
sd XMINJECTOR s $y_s 0
sd XMNSWITCH d $y_s 0
rect metal1 [expr {[pin_x XMINJECTOR s] - 0.145}] [expr {$y_s - 0.145}] \
    [expr {[pin_x XMNSWITCH d] + 0.145}] [expr {$y_s + 0.145}]
gate XMNSWITCH top $y_nen
sd XMNSWITCH s $ring_y0 0
sd XMNINV d $y_nlow
gate XMNINV top $y_nen
sd XMNINV s $ring_y0 0
sd XMNPARK d $y_nvbn
gate XMNPARK bottom $y_nlow
# The park switch has its gate below, so its source goes up to the ring.
sd XMNPARK s $ring_y1 0
ring $ring_x0 $ring_y0 $ring_x1 $ring_y1

# risers between the rows
set x_vbp 11.0
set x_vbn 13.0
set x_arm 43.0
set x_en 45.0
set x_enb 46.0

track $y_nvbn [pin_x XMNWIDE1 g] [pin_x XMNPARK d]
track $y_nvbp [pin_x XMNWIDE1 d] [pin_x XMINJECTOR d]
track $y_nlow [pin_x XMNSENSE d] $x_arm
track $y_nen $x_en [pin_x XMNINV g]
track $y_nlow $x_enb [pin_x XMNPARK g]

# RTOP from the bottom resistor to the sources of the wide units
lassign [res_head XRPTAT 0 left] x_rtop y_head
via1 $x_rtop $y_head
rect metal2 [expr {$x_rtop - 0.2}] [expr {$y_head - 0.2}] [expr {$x_rtop + 0.2}] $y_rtop
track $y_rtop $x_rtop [pin_x XMNWIDE8 s]

# Tie the top resistor and the resistor guard ring to the NMOS ring.
set y_head [lindex [res_head XRPTAT 3 left] 1]
# The top side of the guard ring runs 1.985 um above the centre of the bank.
set y_guard [expr {$res_y + 1.985}]
mcon $ring_x0 $y_guard
rect metal1 [expr {$ring_x0 - 0.145}] [expr {$y_head - 0.125}] [expr {$ring_x0 + 0.145}] [expr {$ring_y0 + 0.4}]
# The ring's metal1 sides meet only in li, so close the corner to keep the strip from a spacing error.
rect metal1 $ring_x0 [expr {$ring_y0 - 0.115}] [expr {$ring_x0 + 0.4}] [expr {$ring_y0 + 0.115}]

# PMOS mirror pair
set y_p 16.6
set units [list XMPREF $pfet $w_unit $l_unit top  XMPMIRROR $pfet $w_unit $l_unit top]
row $units 4.0 $y_p 0.5 bottom
set y_pbar [expr {$y_p + $w_unit + 0.32}]

# PMOS switches, top edge level with the pair
set units [list XMPPARK $pfet $w_switch $l_switch top  XMPINV $pfet $w_switch $l_switch top \
    XMPARM $pfet $w_switch $l_switch top]
row $units 37.0 [expr {$y_p + $w_unit}] 0.5 top

# start-up pull chain, two rows folded at the left end
set y_pull1 23.4
set y_pull2 25.0
set units1 {}
set units2 {}
for {set index 8} {$index >= 1} {incr index -1} {
    lappend units1 XMPULL$index $pfet $w_pull $l_pull bottom
}
for {set index 9} {$index <= 16} {incr index} {
    lappend units2 XMPULL$index $pfet $w_pull $l_pull top
}
set pull_right [row $units1 4.5 $y_pull1 0.5 centre]
row $units2 4.5 $y_pull2 0.5 centre
set y_pull1_gate [expr {$y_pull1 - $w_pull / 2.0 - 0.32}]
set y_pull2_gate [expr {$y_pull2 + $w_pull / 2.0 + 0.32}]

# PMOS tracks
set y_vdd 15.6
set y_pvbn 20.0
set y_pvbp 19.0
set y_penb 18.3
set y_parm 20.0
set y_arm 26.3

# wire the pair and the switches
tie XMPREF top d
gate XMPREF top $y_pbar
gate XMPMIRROR top $y_pbar
sd XMPMIRROR d $y_pvbn
foreach name {XMPREF XMPMIRROR XMPPARK XMPINV XMPARM} {sd $name s $y_vdd 0}
foreach name {XMPPARK XMPINV XMPARM} {gate $name top $y_pbar}
sd XMPPARK d $y_pvbp
sd XMPINV d $y_penb
sd XMPARM d $y_parm

# wire the chain, each source to the next drain
foreach {name model w l bar} $units1 {
    gate $name bottom $y_pull1_gate
    sd $name d $y_pull1 0
    sd $name s $y_pull1 0
}
foreach {name model w l bar} $units2 {
    gate $name top $y_pull2_gate
    sd $name d $y_pull2 0
    sd $name s $y_pull2 0
}
foreach units [list $units1 $units2] y [list $y_pull1 $y_pull2] {
    set names [lmap {name model w l bar} $units {set name}]
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        rect metal1 [expr {[pin_x $left s] - 0.145}] [expr {$y - 0.145}] \
            [expr {[pin_x $right d] + 0.145}] [expr {$y + 0.145}]
    }
}
set x_fold [pin_x XMPULL8 d]
rect metal1 [expr {$x_fold - 0.145}] $y_pull1 [expr {$x_fold + 0.145}] $y_pull2
sd XMPULL1 s $y_vdd 0
sd XMPULL16 s $y_arm

# VDD well and its tap
set well_x1 [expr {$pull_right + 0.8}]
tapline nsc nsd 3.5 $y_vdd [expr {$pull_right + 0.3}] $y_vdd
rect nwell $ring_x0 [expr {$y_vdd - 0.6}] $well_x1 [expr {$y_pull2 + 1.4}]

track $y_pbar [pin_x XMPREF g] $x_vbp
track $y_pbar [pin_x XMPPARK g] $x_en
track $y_pvbn [pin_x XMPMIRROR d] $x_vbn
track $y_pvbp $x_vbp [pin_x XMPPARK d]
track $y_penb [pin_x XMPINV d] $x_enb
track $y_parm [pin_x XMPARM d] $x_arm
track $y_pull1_gate [pin_x XMPULL8 g] [pin_x XMPULL1 g]
track $y_pull2_gate [pin_x XMPULL9 g] [pin_x XMPULL16 g]
track $y_arm $x_arm [pin_x XMPULL16 s]

drop $x_vbn $y_nvbn $y_pvbn $y_pull1_gate $y_pull2_gate
drop $x_arm $y_nlow $y_parm $y_arm
drop $x_en $y_nen $y_pbar
drop $x_enb $y_nlow $y_penb

# decoupling caps, CDECP over the right end of the resistor
set cap_p_x 168.9
set cap_p_y 17.0
set cap_n_x 137.5
set cap_n_y 22.0
mim XCDECP $c_vbp $c_vbp $cap_p_x $cap_p_y centre
mim XCDECN $c_vbn $c_vbn $cap_n_x $cap_n_y centre
set cap_p_left [expr {$cap_p_x - $c_vbp / 2.0 - 0.93}]
set cap_n_left [expr {$cap_n_x - $c_vbn / 2.0 - 0.93}]
set cap_n_bottom [expr {$cap_n_y - $c_vbn / 2.0 - 0.2}]

# top plates on metal4, VBP below CDECN and VBN above the rows
set y_cvbp 9.5
set y_cvbn 27.5
drop $x_vbp $y_nvbp $y_pvbp $y_pbar
riser $x_vbp $y_cvbp $y_nvbp
via3 $x_vbp $y_cvbp
rect metal4 [expr {$x_vbp - 0.3}] [expr {$y_cvbp - 0.3}] [expr {$cap_p_left + 1.5}] [expr {$y_cvbp + 0.3}]
riser $x_vbn $y_pull2_gate $y_cvbn
via3 $x_vbn $y_cvbn
rect metal4 [expr {$x_vbn - 0.3}] [expr {$y_cvbn - 0.3}] [expr {$cap_n_left + 1.5}] [expr {$y_cvbn + 0.3}]

# CDECP bottom plate to the well tap
set x_vdd [expr {$pull_right - 0.5}]
set x_pvdd [expr {$cap_p_left - 1.2}]
via1 $x_vdd $y_vdd
track $y_vdd $x_vdd $x_pvdd
via2 $x_pvdd $y_vdd
rect metal3 [expr {$x_pvdd - 0.2}] [expr {$y_vdd - 0.2}] [expr {$cap_p_left + 0.1}] [expr {$y_vdd + 0.2}]

# CDECN bottom plate to the resistor guard ring
# Magic wants unrelated metal3 1.34 um from the MIM, and it counts this feed as unrelated
# near a corner, so the feed stands off the plate and joins it well above the corner.
set x_nvss [expr {$cap_n_left - 1.8}]
set y_nvss [expr {$cap_n_bottom + 3.0}]
mcon $x_nvss $y_guard
via1 $x_nvss $y_guard
via2 $x_nvss $y_guard
rect metal3 [expr {$x_nvss - 0.2}] [expr {$y_guard - 0.2}] [expr {$x_nvss + 0.2}] [expr {$y_nvss + 0.2}]
rect metal3 [expr {$x_nvss - 0.2}] [expr {$y_nvss - 0.2}] [expr {$cap_n_left + 0.1}] [expr {$y_nvss + 0.2}]

# ports
label_at VDD metal1 20.0 $y_vdd
label_at VSS metal1 20.0 $ring_y0
label_at EN metal3 $x_en 17.0
label_at VBP metal3 $x_vbp 16.0
label_at VBN metal3 $x_vbn 16.0

# write
write_cell
