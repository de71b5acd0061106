# Comparator core layout

# device sizes (um)
set w_tail1 5;      set l_tail1 2
set w_pair 28;      set l_pair 3.57
set w_diode 6;      set l_mirror 5
set w_mirror 12
set w_tail2 2;      set l_tail2 2
set w_load_diode 1.77
set w_load_cross 2.0
set l_load 10.6
set l_dummy 3
set w_stage 0.5;    set l_stage 15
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
set y1 [expr {$w_unit / 2.0 + 2.8}]
set units {}
set count [dict create]
foreach m {DUMN M13 M14 M5 M6 M5 M6 M6 M5 M6 M5 M14 M13 DUMN} {
    dict incr count $m
    set bar [expr {$m in {M14 M6} ? "bottom" : "top"}]
    lappend units X${m}_[dict get $count $m] $nfet $w_unit $l_mirror $bar
}
set mirror_right [row $units 2.0 $y1 0.5 centre]

# wire the mirrors, sources down to the ring
set ring_x0 1.2
set ring_x1 [expr {$mirror_right + 0.8}]
set ring_y0 [expr {$y1 - $w_unit / 2.0 - 2.1}]
set ring_y1 [expr {$y1 + $w_unit / 2.0 + 2.1}]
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

# join the mirror gates
set mirror_x0 [pin_x XM13_1 g]
set mirror_x1 [pin_x XM13_2 g]
track $y_g11 $mirror_x0 $mirror_x1
track $y_g12 $mirror_x0 $mirror_x1

# load stage and second stage PMOS, C well
# The dummies are short. They give M8 and M9 the same neighbours as M7 and M10, and a full L
# would widen the row and the C well by 15 um.
set y2 [expr {$ring_y1 + 2.7}]
set units [list \
    XDUMC_1 $pfet_lvt $w_load_cross $l_dummy bottom  XM8 $pfet_lvt $w_load_cross $l_load top \
    XM7 $pfet_lvt $w_load_diode $l_load top  XM10 $pfet_lvt $w_load_diode $l_load bottom \
    XM9 $pfet_lvt $w_load_cross $l_load bottom  XDUMC_2 $pfet_lvt $w_load_cross $l_dummy bottom \
    XM1 $pfet_lvt $w_stage $l_stage top  XM2 $pfet_lvt $w_stage $l_stage bottom]
set load_x0 3.0
set load_right [row $units $load_x0 $y2 0.5 bottom]

# wire the load stage, diodes tied locally
# Every source is carried up on metal1 to the tap strip of the C well, so C needs no metal2 track
# beside A and B.
set w_high [expr {max($w_load_diode, $w_load_cross)}]
set y_lgb [expr {$y2 - 0.32}]
set y_lga [expr {$y2 + $w_high + 0.92}]
set y_ctap [expr {$y_lga + 0.7}]
set y_low [expr {$y2 + 0.45}]
set y_n1 [expr {$y2 - 1.0}]
foreach name {XDUMC_1 XDUMC_2} {sd $name d $y_ctap 0; sd $name s $y_ctap 0; tie $name bottom}
foreach name {XM8 XM7 XM10 XM9 XM1 XM2} {sd $name s $y_ctap 0}
sd XM8 d $y_lgb
gate XM8 top $y_lga
tie XM7 top d
gate XM7 top $y_lga
tie XM10 bottom d
gate XM10 bottom $y_lgb
sd XM9 d $y_lga
gate XM9 bottom $y_lgb
sd XM1 d $y_n1
gate XM1 top $y_lga
sd XM2 d $y_low
gate XM2 bottom $y_lgb

# C well and its tap
tapline nsc nsd $load_x0 $y_ctap $load_right $y_ctap
rect nwell [expr {$load_x0 - 0.4}] [expr {$y2 - 0.9}] [expr {$load_right + 0.3}] [expr {$y_ctap + 0.4}]

# second stage NMOS and inverter NMOS, own p-tap ring
set n2_x0 [expr {$load_right + 2.0}]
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

# carry the mirrors' ring along to the link where the load row runs past it
if {$n2_x0 - 0.215 > $ring_x1} {
    rect metal1 [expr {$ring_x1 - 0.5}] [expr {$ring_y1 - 0.5}] [expr {$ring_x1 + 0.115}] [expr {$ring_y1 + 0.115}]
    rect metal1 $ring_x1 [expr {$ring_y1 - 0.115}] [expr {$n2_x0 + 0.015}] [expr {$ring_y1 + 0.115}]
}
drop $x_n1 $y_n1 $y_ng

# channel between the rows
set lane_base [expr {$y_ctap + 0.8}]
foreach {net pitch} {d 0.7 out 0.7 b 0.7} {
    set lane($net) $lane_base
    set lane_base [expr {$lane_base + $pitch}]
}

# input pair, CS well
set w_half [expr {$w_pair / 4.0}]
set y_pb [expr {$lane_base + $w_half / 2.0 + 1.25}]
set y_pa [expr {$y_pb + $w_half + 2.0}]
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
    set y_in [expr {$y + 1.5}]
    set y_ip [expr {$y - 1.5}]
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
ring $strap_left [expr {$y_pb - $w_half / 2.0 - 1.05}] $strap_right [expr {$y_pa + $w_half / 2.0 + 1.05}] nsc nsd
foreach x [list $strap_left $strap_right] {
    foreach y [list $y_pa $y_pb] {via1 $x $y}
}

rect nwell [expr {$strap_left - 0.4}] [expr {$y_pb - $w_half / 2.0 - 1.45}] \
    [expr {$strap_right + 0.4}] [expr {$y_pa + $w_half / 2.0 + 1.45}]

# gate and drain risers of the pair
set x_inn [expr {[pin_x [lindex $pair_row(a) 0] g] - 1.0}]
set x_inp [expr {[pin_x [lindex $pair_row(a) 0] g] + 1.0}]
drop $x_inn [lindex $y_gate(a) 0] [lindex $y_gate(b) 0]
drop $x_inp [lindex $y_gate(a) 1] [lindex $y_gate(b) 1]
set x_n11 [expr {[pin_x [lindex $pair_row(a) 10] s] + 0.25}]
set x_n12 [expr {[pin_x [lindex $pair_row(a) 15] s] + 0.25}]
drop $x_n11 $y_g11 [lindex $y_gate(a) 2] [lindex $y_gate(b) 2]
drop $x_n12 $y_g12 [lindex $y_gate(a) 3] [lindex $y_gate(b) 3]

# tails, park switches and inverter PMOS, VDD well
set well_x0 [expr {$strap_right + 0.4 + 1.4}]
set y_tb [expr {$lane_base + 1.7}]
set tails {}
foreach letter {A B C D E F G H I J K L} {lappend tails XMTAIL1$letter}
set units {}
foreach name $tails {lappend units $name $pfet $w_tail1 $l_tail1 top}
foreach {name model w l} [list \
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
foreach name $tails {sd $name d $y_td; gate $name top $y_tg}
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
track $y_td $x_cs [pin_x XMTAIL1L d]
track $y_td $x_tc [pin_x XMTAIL2 d]
track $y_td $x_ta [pin_x XMPARKA d]
track $y_td $x_tb [pin_x XMPARKB d]
track $y_td [pin_x XMPARKD d] $x_td
track $y_td [pin_x XMINVP d] $x_to
track $y_tg [pin_x XMTAIL1A g] [pin_x XMTAIL1L g]
track $y_tg $x_tbg $x_tbg
track $y_tg [pin_x XMPARKA g] [pin_x XMPARKD g]
track $y_tg $x_td [pin_x XMINVP g]
drop $x_cs $y_td $y_pa $y_pb

# join A, B and C to the VDD row
# The risers drop from the park switches and TAIL2, at or past the right end of the load row, and
# the load row's gate tracks run out to them.
# A and B run over the same span of the mirror row, and the A riser starts level with B's track,
# so that both nets carry the same wiring.
set mirror_a0 [pin_x XM5_1 d]
set mirror_a1 [expr {max([pin_x XM5_4 d], $x_ta, $x_tb)}]
track $y_a $mirror_a0 $mirror_a1
track $y_b $mirror_a0 $mirror_a1
riser $x_ta $y_b $y_a
track $y_lga [pin_x XM8 g] [expr {max([pin_x XM1 g], $x_ta)}]
track $y_lgb [pin_x XM8 d] [expr {max([pin_x XM2 g], $x_tb)}]
drop $x_ta $y_a $y_lga $y_td
drop $x_tb $y_b $y_lgb $lane(b) $y_td
track $y_ctap $x_tc $x_tc
via1 $x_tc $y_ctap
drop $x_tc $y_ctap $y_td

# run B, D and OUT along the lanes
set right_edge [expr {max($ring_x1, $x_to, $x_out) + 0.5}]
track $lane(b) $x_tbg $x_tb
track $lane(d) [expr {min($x_d, $x_td)}] [expr {max($x_d, $x_td)}]
track $lane(out) [expr {min($x_out, $x_to)}] $right_edge
drop $x_tbg $lane(b) $y_tg
drop $x_d $y_n1 $y_low $y_ng $lane(d)
drop $x_out $y_n1 $lane(out)
drop $x_td $lane(d) $y_td $y_tg
drop $x_to $lane(out) $y_td
bridge $lane(d) $x_d $x_td
bridge $lane(out) $x_out $x_to

# ports
set y_ports [expr {$y_pa + $w_half / 2.0 + 1.75}]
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
