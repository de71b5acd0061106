# Comparator core layout

# device sizes (um)
set w_tail1 5;      set l_tail1 2
set w_pair 10;      set l_pair 5
set w_diode 4.8;    set l_mirror 3
set w_mirror 9.6
set w_tail2 2;      set l_tail2 2
set w_load_diode 7.5
set w_load_cross 8.45
set l_load 3
set w_stage 1.5;    set l_stage 3
set w_sink 1;       set l_sink 4
set w_inv 0.42;     set l_inv 0.5
set w_park 0.42;    set l_park 1

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

source [file join [file dirname [info script]] draw.tcl]
start_cell bor_cmp

# NMOS mirrors, one row on a common centroid
set w_unit [expr {$w_diode / 2.0}]
set y1 4.0
set units {}
set count [dict create]
foreach m {DUMN M13 M14 M5 M6 M5 M6 M6 M5 M6 M5 M14 M13 DUMN} {
    dict incr count $m
    set bar [expr {$m in {M14 M6} ? "bottom" : "top"}]
    lappend units X${m}_[dict get $count $m] $nfet_lvt $w_unit $l_mirror $bar
}
set mirror_right [row $units 2.0 $y1 0.5 centre]

# wire the mirrors, sources down to the ring
set ring_x0 1.2
set ring_x1 [expr {$mirror_right + 0.8}]
set ring_y0 [expr {$y1 - 3.3}]
set ring_y1 [expr {$y1 + 3.3}]
set y_g11 [expr {$y1 + $w_unit / 2.0 + 0.275}]
set y_g12 [expr {$y1 - $w_unit / 2.0 - 0.275}]

# Split the room between the gate tracks evenly: A to B, A to N11 and B to N12.
set y_a [expr {$y1 + ($y_g11 - $y1) / 3.0}]
set y_b [expr {$y1 - ($y_g11 - $y1) / 3.0}]
foreach {name model w l bar} $units {
    sd $name s $ring_y0 0
    switch -glob $name {
        XDUMN* {sd $name d $ring_y0 0; tie $name top}
        XM5_* {sd $name d $y_a; gate $name top $y_g11}
        XM6_* {sd $name d $y_b; gate $name bottom $y_g12}
        XM13_* {tie $name top d; gate $name top $y_g11}
        XM14_* {tie $name bottom d; gate $name bottom $y_g12}
    }
}
ring $ring_x0 $ring_y0 $ring_x1 $ring_y1

# A and B run over the same span so that their loads match
set mirror_x0 [pin_x XM13_1 g]
set mirror_x1 [pin_x XM13_2 g]
track $y_g11 $mirror_x0 $mirror_x1
track $y_g12 $mirror_x0 $mirror_x1
track $y_a [pin_x XM5_1 d] [pin_x XM5_4 d]
track $y_b [pin_x XM5_1 d] [pin_x XM5_4 d]

# load stage and second stage PMOS, C well
set y2 10.0
set units [list \
    XDUMC_1 $pfet $w_load_diode $l_load bottom  XM8 $pfet $w_load_cross $l_load top \
    XM7 $pfet $w_load_diode $l_load top  XM10 $pfet $w_load_diode $l_load bottom \
    XM9 $pfet $w_load_cross $l_load bottom  XDUMC_2 $pfet $w_load_diode $l_load bottom \
    XM1 $pfet $w_stage $l_stage top  XM2 $pfet $w_stage $l_stage bottom]
set load_x0 3.0
set load_right [row $units $load_x0 $y2 0.5 bottom]

# wire the load stage, diodes tied locally
set w_high [expr {max($w_load_diode, $w_load_cross)}]
set y_lc [expr {$y2 + 2.0}]
set y_lgb [expr {$y2 - 0.32}]
set y_lga [expr {$y2 + $w_high + 0.92}]
set y_low [expr {$y2 + 0.45}]
set y_cs2 [expr {$y2 + 1.1}]
set y_n1 [expr {$y2 - 1.0}]
foreach name {XDUMC_1 XDUMC_2} {sd $name d $y_lc; sd $name s $y_lc; tie $name bottom}
foreach name {XM8 XM7 XM10 XM9} {sd $name s $y_lc}
sd XM8 d $y_lgb
gate XM8 top $y_lga
tie XM7 top d
gate XM7 top $y_lga
tie XM10 bottom d
gate XM10 bottom $y_lgb
sd XM9 d $y_lga
gate XM9 bottom $y_lgb
sd XDUMC_2 s $y_cs2
sd XM1 d $y_n1
sd XM1 s $y_cs2
gate XM1 top $y_lga
sd XM2 d $y_low
sd XM2 s $y_cs2
gate XM2 bottom $y_lgb

# C well and its tap
set c_tap [expr {$load_x0 - 0.7}]
set y_ctap [expr {$y_lga + 0.7}]
tapline nsc nsd $c_tap $y2 $c_tap $y_ctap
tapline nsc nsd $c_tap $y_ctap $load_right $y_ctap
rect nwell [expr {$c_tap - 0.5}] [expr {$y2 - 0.9}] [expr {$load_right + 0.3}] [expr {$y_ctap + 0.4}]

# load tracks out to the risers, spread apart to keep A, B and C from coupling
set riser_pitch 1.4
set x_a [expr {$load_right + 0.6}]
set x_b [expr {$x_a + $riser_pitch}]
set x_c [expr {$x_b + $riser_pitch}]
track $y_lc $c_tap $x_c
via1 $c_tap $y_lc
track $y_lgb [pin_x XM8 d] $x_b
track $y_lga [pin_x XM8 g] $x_a
track $y_cs2 [pin_x XDUMC_2 s] [pin_x XM2 s]

# second stage NMOS and inverter NMOS, own p-tap ring
set n2_x0 [expr {$x_c + 1.6}]
set y_top [expr {$y2 + 1.5}]
set n2_right [row [list XM3 $nfet $w_sink $l_sink top  XM4 $nfet $w_sink $l_sink top] $n2_x0 $y_top 0.5 top]
row [list XMINVN $nfet $w_inv $l_inv top] [expr {$n2_right + 1.0}] $y_top 0.5 top
set n2_right [expr {[pin_x XMINVN s] + 1.0}]

# wire the second stage
set y_ng [expr {$y_top + 0.275}]
set y_nvss [expr {$y2 - 1.7}]
foreach name {XM3 XM4 XMINVN} {sd $name s $y_nvss 0}
sd XM3 d $y_n1
sd XM4 d $y_n1
sd XMINVN d $y_n1
gate XM3 top $y_ng
gate XM4 top $y_ng
gate XMINVN top $y_ng
set x_n1 [expr {[pin_x XM3 d] - 0.5}]
set x_d [expr {[pin_x XMINVN d] - 0.6}]
set x_out [expr {[pin_x XMINVN s] + 0.6}]
track $y_n1 [pin_x XM1 d] [pin_x XM3 d]
track $y_n1 [pin_x XM4 d] $x_d
track $y_n1 [pin_x XMINVN d] $x_out
track $y_ng $x_n1 [pin_x XM4 g]
track $y_ng $x_d [pin_x XMINVN g]
track $y_low [pin_x XM2 d] $x_d

# p-tap ring, joined to the mirrors' ring
ring [expr {$n2_x0 - 0.7}] $y_nvss [expr {$n2_right + 0.3}] [expr {$y_ng + 0.7}]
rect metal1 [expr {$n2_x0 - 0.215}] $ring_y1 [expr {$n2_x0 + 0.015}] $y_nvss
drop $x_n1 $y_n1 $y_ng

# channel between the rows
set lane_base [expr {$y_ctap + 0.8}]
foreach {net pitch} {d 0.7 out 0.7 c 1.2 b 1.2 a 0.7} {
    set lane($net) $lane_base
    set lane_base [expr {$lane_base + $pitch}]
}

# input pair, CS well
set y_pb [expr {$lane_base + 2.5}]
set y_pa [expr {$y_pb + 4.5}]
set w_half [expr {$w_pair / 4.0}]
set pair_x0 2.6
foreach {tag y order} [list a $y_pa {D A B B A D} b $y_pb {D B A A B D}] {
    set units {}
    set index 0
    foreach m $order {
        incr index
        lappend units XP${tag}_${index}_$m $pfet_lvt $w_half $l_pair [expr {$m eq "B" ? "bottom" : "top"}]
    }
    set pair_right [row $units $pair_x0 $y 0.5 centre]
    set pair_row($tag) $units
}

# wire the pair, CS down the middle of each row
set strap_left [expr {$pair_x0 - 0.6}]
set strap_right [expr {$pair_right + 0.6}]
set x_cs [expr {$strap_right + 0.9}]
foreach tag {a b} {
    set y [expr {$tag eq "a" ? $y_pa : $y_pb}]
    set y_in [expr {$y + 0.7}]
    set y_ip [expr {$y - 0.7}]
    set y_ginn [expr {$y + $w_half / 2.0 + 0.32}]
    set y_ginp [expr {$y - $w_half / 2.0 - 0.32}]
    foreach {name m w l bar} $pair_row($tag) {
        switch -glob $name {
            *_D {sd $name d $y; sd $name s $y; tie $name top}
            *_A {sd $name d $y_in; sd $name s $y; gate $name top $y_ginn}
            *_B {sd $name d $y_ip; sd $name s $y; gate $name bottom $y_ginp}
        }
    }
    set first [lindex $pair_row($tag) 0]
    set last [lindex $pair_row($tag) end-4]
    track $y $strap_left $x_cs
    track $y_in [pin_x $first d] [pin_x $last s]
    track $y_ip [pin_x $first d] [pin_x $last s]
    track $y_ginn 0.4 [pin_x $last g]
    track $y_ginp 0.4 [pin_x $last g]
    set y_gate($tag) [list $y_ginn $y_ginp $y_in $y_ip]
}

# CS well strap
ring $strap_left [expr {$y_pb - 2.3}] $strap_right [expr {$y_pa + 2.3}] nsc nsd
foreach x [list $strap_left $strap_right] {
    foreach y [list $y_pa $y_pb] {via1 $x $y}
}

rect nwell [expr {$strap_left - 0.4}] [expr {$y_pb - 2.7}] [expr {$strap_right + 0.4}] [expr {$y_pa + 2.7}]

# gate and drain risers of the pair
set x_inn [expr {[pin_x [lindex $pair_row(a) 0] g] - 1.0}]
set x_inp [expr {[pin_x [lindex $pair_row(a) 0] g] + 1.0}]
drop $x_inn [lindex $y_gate(a) 0] [lindex $y_gate(b) 0]
drop $x_inp [lindex $y_gate(a) 1] [lindex $y_gate(b) 1]
set x_n11 [expr {[pin_x [lindex $pair_row(a) 5] s] + 0.25}]
set x_n12 [expr {[pin_x [lindex $pair_row(a) 10] s] + 0.25}]
drop $x_n11 $y_g11 [lindex $y_gate(a) 2] [lindex $y_gate(b) 2]
drop $x_n12 $y_g12 [lindex $y_gate(a) 3] [lindex $y_gate(b) 3]

# tails, park switches and inverter PMOS, VDD well
set well_x0 [expr {$strap_right + 0.4 + 1.4}]
set y_tb [expr {$lane_base + 1.7}]
set units {}
foreach {name model w l} [list \
    XMTAIL1A $pfet $w_tail1 $l_tail1  XMTAIL1B $pfet $w_tail1 $l_tail1  XMTAIL1C $pfet $w_tail1 $l_tail1 \
    XMTAIL2 $pfet_lvt $w_tail2 $l_tail2  XMPARKA $pfet $w_park $l_park  XMPARKB $pfet $w_park $l_park \
    XMPARKD $pfet $w_park $l_park  XMINVP $pfet $w_inv $l_inv] {
    lappend units $name $model $w $l top
}
set top_right [row $units [expr {$well_x0 + 0.3}] $y_tb 1.0 bottom]

# wire the VDD row, sources down to the tap
set y_td [expr {$y_tb - 0.92}]
set y_vdd [expr {$y_td - 0.7}]
set y_tg [expr {$y_tb + $w_tail1 + 0.32}]
foreach {name m w l bar} $units {sd $name s $y_vdd 0}
foreach name {XMTAIL1A XMTAIL1B XMTAIL1C} {sd $name d $y_td; gate $name top $y_tg}
foreach name {XMTAIL2 XMPARKA XMPARKB XMPARKD XMINVP} {sd $name d $y_td; gate $name top $y_tg}

# VDD well and its tap
tapline nsc nsd [expr {$well_x0 + 0.3}] $y_vdd $top_right $y_vdd
rect nwell $well_x0 [expr {$y_vdd - 0.5}] [expr {$top_right + 0.3}] [expr {$y_tg + 0.3}]

# drain and gate tracks of the VDD row
set x_tc [expr {[pin_x XMTAIL2 d] - 0.6}]
set x_ta [expr {[pin_x XMPARKA d] - 0.6}]
set x_tb [expr {[pin_x XMPARKB d] - 0.6}]
set x_tbg [pin_x XMTAIL2 g]
set x_td [expr {[pin_x XMINVP d] - 0.6}]
set x_to [expr {[pin_x XMINVP s] + 0.6}]
track $y_td $x_cs [pin_x XMTAIL1C d]
track $y_td $x_tc [pin_x XMTAIL2 d]
track $y_td $x_ta [pin_x XMPARKA d]
track $y_td $x_tb [pin_x XMPARKB d]
track $y_td [pin_x XMPARKD d] $x_td
track $y_td [pin_x XMINVP d] $x_to
track $y_tg [pin_x XMTAIL1A g] [pin_x XMTAIL1C g]
track $y_tg $x_tbg $x_tbg
track $y_tg [pin_x XMPARKA g] [pin_x XMPARKD g]
track $y_tg $x_td [pin_x XMINVP g]
drop $x_cs $y_td $y_pa $y_pb

# lanes and risers
set right_edge [expr {max($ring_x1, $x_to, $x_out) + 0.5}]
track $lane(a) $x_a $x_tb
track $lane(b) $x_a $x_tb
track $lane(c) $x_c $x_tc
track $lane(d) [expr {min($x_d, $x_td)}] [expr {max($x_d, $x_td)}]
track $lane(out) [expr {min($x_out, $x_to)}] $right_edge
# The A riser starts level with B's track, so that both risers have the same length.
riser $x_a $y_b $y_a
drop $x_a $y_a $y_lga $lane(a)
drop $x_b $y_b $y_lgb $lane(b)
drop $x_c $y_lc $lane(c)
drop $x_d $y_n1 $y_low $y_ng $lane(d)
drop $x_out $y_n1 $lane(out)
drop $x_tc $lane(c) $y_td
drop $x_ta $lane(a) $y_td
drop $x_tb $lane(b) $y_td
drop $x_tbg $lane(b) $y_tg
drop $x_td $lane(d) $y_td $y_tg
drop $x_to $lane(out) $y_td
bridge $lane(d) $x_d $x_td
bridge $lane(out) $x_out $x_to

# ports
set y_ports [expr {$y_pa + 3.0}]
set x_vbp [pin_x XMTAIL1A g]
set x_en [pin_x XMPARKA g]
drop $x_vbp $y_tg
riser $x_vbp $y_tg $y_ports
drop $x_en $y_tg
riser $x_en $y_tg $y_ports
label_at VBP metal3 $x_vbp [expr {$y_ports - 0.2}]
label_at EN metal3 $x_en [expr {$y_ports - 0.2}]
label_at INN metal2 0.5 [lindex $y_gate(a) 0]
label_at INP metal2 0.5 [lindex $y_gate(b) 1]
label_at OUT metal2 [expr {$right_edge - 0.1}] $lane(out)
label_at VDD metal1 [expr {$well_x0 + 1.0}] $y_vdd
label_at VSS metal1 [expr {$ring_x0 + 2.0}] $ring_y0

# write
write_cell
