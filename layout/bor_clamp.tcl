# Clamp and wake filter layout

# device sizes (um)
set w_bias 5;       set l_bias 2
set w_rep 0.8;      set l_rep 20
set l_rep4 10
set w_min 0.42;     set l_logic 0.35
set w_stack 0.65
set w_okip 0.84
set w_pgip 1.3
set w_filtip 1
set w_clear 1
set l_low 1
set w_rstin 1;      set w_rstip 2
set res_pitch 0.83
set l_res 180;      set res_count 16
set w_cap 32;       set l_cap 32

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

source [file join [file dirname [info script]] draw.tcl]
start_cell bor_clamp

# Place a transistor of the NMOS row (top edges aligned) or the PMOS row (bottom edges aligned).
proc place {name model w l cx} {
    global side
    if {[string match *nfet* $model]} {
        set side($name) top
        device $name $model $w $l $cx [expr {$::y_ntop - $w / 2.0}] top
    } else {
        set side($name) bottom
        device $name $model $w $l $cx [expr {$::y_pbot + $w / 2.0}] bottom
    }
}

# set the rows and lines (y, um)
set y_res [expr {$res_pitch * ($res_count - 1) + 0.175}]
set y_vss 14.0
set y_nout 18.1
set y_ntop 19.8
# Line E lies on the NMOS gate bars and line F on the PMOS ones.
# A via1 that stops just short of a bar's mcon leaves a metal1 notch under 0.14 um.
array set line {E 20.1 A 20.8 B 21.5 C 22.2 D 22.9 F 23.9}
set y_pbot 24.3
set y_pout 27.0
set y_r3 27.7
set y_tail 28.4
set y_vdd 30.1

# stack the filter resistors, the first at the bottom
for {set i 1} {$i <= $res_count} {incr i} {
    set res_length [resistor XR_FILT$i $l_res 0 [expr {$res_pitch * ($i - 1)}]]
}

# Join them in series over the metal1 of alternate heads, so that BOTH and FILT both land on the left.
set head 2.1
for {set i 1} {$i < $res_count} {incr i} {
    set y0 [expr {$res_pitch * ($i - 1) + 0.05}]
    set y1 [expr {$res_pitch * $i + 0.3}]
    set x0 [expr {$i % 2 ? $res_length - $head - 0.03 : 0.03}]
    rect metal1 $x0 $y0 [expr {$x0 + $head}] $y1
}

# place the filter cap over the left end of the resistors
set cap_x 3.0
set cap_y -0.3
mim XC_FILT $w_cap $l_cap $cap_x $cap_y

# list the logic columns, NMOS then PMOS: name, width, left pin, right pin, gate, then any other model and length
set columns [subst {
    {XM_FILTCLR $w_clear FILT VSS LOW}  {}
    {XM_FILTDIS $w_min FILT VSS BOTHB}  {}
    {XM_FILTIN $w_min VSS FILTB FILT}   {XM_FILTIP $w_filtip VDD FILTB FILT}
    {XM_RDN $w_min VSS READY FILTB}     {XM_RDP $w_min VDD READY FILTB}
    {XM_BOTHIN $w_min VSS BOTH BOTHB}   {XM_BOTHIP $w_min VDD BOTH BOTHB}
    {XM_BOTHN2 $w_min VSS BOTHN OK}     {XM_BOTHP2 $w_min VDD BOTHB OK}
    {XM_BOTHN1 $w_min BOTHN BOTHB CMP}  {XM_BOTHP1 $w_min VDD BOTHB CMP}
    {XM_PGN5 $w_stack VSS PG4 LOWB}     {XM_PGP5 $w_min VDD PGB LOWB}
    {XM_PGN4 $w_stack PG4 PG3 READY}    {XM_PGP4 $w_min VDD PGB READY}
    {XM_PGN3 $w_stack PG3 PG2 EN}       {XM_PGP3 $w_min VDD PGB EN}
    {XM_PGN2 $w_stack PG2 PG1 OK}       {XM_PGP2 $w_min VDD PGB OK}
    {XM_PGN1 $w_stack PG1 PGB CMP}      {XM_PGP1 $w_min VDD PGB CMP}
    {XM_PGIN $w_stack VSS PG PGB}       {XM_PGIP $w_pgip VDD PG PGB}
    {XM_PGCLR $w_stack PG VSS LOW}      {}
    {XM_RSTN4 $w_stack VSS RST3 LOWB}   {XM_RSTP4 $w_min VDD RSTB LOWB}
    {XM_RSTN3 $w_stack RST3 RST2 EN}    {XM_RSTP3 $w_min VDD RSTB EN}
    {XM_RSTN2 $w_stack RST2 RST1 OK}    {XM_RSTP2 $w_min VDD RSTB OK}
    {XM_RSTN1 $w_stack RST1 RSTB RDY}   {XM_RSTP1 $w_min VDD RSTB RDY}
    {XM_RSTIN $w_rstin VSS RST_N RSTB}  {XM_RSTIP $w_rstip VDD RST_N RSTB}
    {XM_RSTCLR $w_clear RST_N VSS LOW}  {}
    {XM_OKN2 $w_min VSS OKN EN}         {XM_OKP2 $w_min VDD OKB EN}
    {XM_OKN1 $w_min OKN OKB X}          {XM_OKP1 $w_min VDD OKB X}
    {XM_OKIN $w_min VSS OK OKB}         {XM_OKIP $w_okip VDD OK OKB}
    {XM_LOWN $w_min VSS LOW LOWB}       {XM_LOWP $w_min VDD LOW LOWB $pfet_lvt $l_low}
    {XM_XCLR $w_min X VSS LOW}          {}
}]

# place the logic at a common pitch, NMOS under PMOS
set column_x0 39.1
set pitch 2.2
set gates [dict create]
set pins [dict create]
set index 0
foreach {n p} $columns {
    set cx [expr {$column_x0 + $pitch * $index}]
    foreach spec [list $n $p] model [list $nfet $pfet] {
        if {$spec eq ""} continue
        lassign $spec name w left right gate own_model l
        if {$own_model ne ""} {set model $own_model}
        if {$l eq ""} {set l $l_logic}
        if {[string match *pfet* $model] && ![info exists pmos_x0]} {set pmos_x0 $cx}
        place $name $model $w $l $cx
        dict lappend gates $gate $name
        dict lappend pins $left [list $name d]
        dict lappend pins $right [list $name s]
    }
    incr index
}
set logic_right [expr {$column_x0 + $pitch * ($index - 1)}]

# place the sinks and the leak right of the logic, the tail over them
set x_leak [expr {$logic_right + $pitch}]
set sink_span [span $nfet $w_bias $l_bias]
set x_sink1 [expr {$x_leak + [span $nfet $w_min $l_logic] / 2.0 + 0.8 + $sink_span / 2.0}]
set x_sink2 [expr {$x_sink1 + $sink_span + 0.6}]
place XM_LEAK $nfet $w_min $l_logic $x_leak
place XM_SINK1 $nfet $w_bias $l_bias $x_sink1
place XM_SINK2 $nfet $w_bias $l_bias $x_sink2
place XM_TAIL $pfet $w_bias $l_bias $x_sink1
dict lappend gates VBN XM_SINK1 XM_SINK2
dict lappend gates VBP XM_TAIL

# place the replica chain in the TAIL well, clear of the VDD well
set vdd_well_x0 [expr {$pmos_x0 - [span $pfet $w_min $l_logic] / 2.0 - 0.2}]
set vdd_well_x1 [expr {$x_sink1 + [span $pfet $w_bias $l_bias] / 2.0 + 0.2}]
set tail_well_x0 [expr {$vdd_well_x1 + 1.4}]
set half [expr {[span $pfet $w_min $l_logic] / 2.0}]
set x [expr {$tail_well_x0 + 0.12 + $half}]
place XM_BYP $pfet $w_min $l_logic $x
dict lappend gates OKB XM_BYP
set x [expr {$x + $half + 1.0}]
foreach {name l} [list XM_REP4 $l_rep4 XM_REP3 $l_rep XM_REP2 $l_rep XM_REP1 $l_rep] {
    set half [expr {[span $pfet_lvt $w_rep $l] / 2.0}]
    set x [expr {$x + $half}]
    place $name $pfet_lvt $w_rep $l $x
    dict lappend gates VREF $name
    set x [expr {$x + $half + 0.6}]
}
set tail_well_x1 [expr {$x - 0.3}]

# put each riser in the gap right of the column that drives it
set riser [dict create X [expr {$x_leak + 0.9}]]
foreach {net column} {FILT 0 FILTB 3 READY 4 BOTH 5 BOTHB 7 PGB 12 PG 13 RSTB 18 RST_N 19 OKB 22 OK 23 LOW 24} {
    dict set riser $net [expr {$column_x0 + $pitch * ($column - 0.5)}]
}
set gate_line [dict create FILT B FILTB D READY D BOTHB C OK A CMP B EN C \
    PGB B RSTB B RDY D X B OKB C VBN B VBP D VREF D LOW E LOWB F]

# wire each gate to its line, and each line out to its riser
set stops [dict create]
dict for {net names} $gates {
    set y $line([dict get $gate_line $net])
    set xs {}
    foreach name $names {
        gate $name $side($name) $y
        lappend xs [pin_x $name g]
    }
    if {[dict exists $riser $net]} {
        lappend xs [dict get $riser $net]
        dict lappend stops $net $y
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# tie sources to the rails, join the stacks and carry outputs to the risers
dict for {net list} $pins {
    set nxs {}
    set pxs {}
    foreach pin $list {
        lassign $pin name end
        set pmos [expr {$side($name) eq "bottom"}]
        if {$net eq "VSS"} {
            sd $name $end $y_vss 0
        } elseif {$net eq "VDD"} {
            sd $name $end $y_vdd 0
        } elseif {![dict exists $riser $net]} {
            if {$end eq "s"} {
                set next [lindex $list [expr {[lsearch -exact $list $pin] + 1}]]
                set y [lindex $dev($name) 1]
                link $name [lindex $next 0] $y
            }
        } elseif {$pmos} {
            sd $name $end $y_pout
            lappend pxs [pin_x $name $end]
        } else {
            sd $name $end $y_nout
            lappend nxs [pin_x $name $end]
        }
    }
    foreach y [list $y_nout $y_pout] xs [list $nxs $pxs] {
        if {$xs eq ""} continue
        lappend xs [dict get $riser $net]
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        dict lappend stops $net $y
    }
}

# wire the leak and the sinks
tie XM_LEAK top d
sd XM_LEAK d $y_vss 0
link XM_LEAK XM_SINK1 [lindex $dev(XM_LEAK) 1]
link XM_SINK1 XM_SINK2 [expr {$y_ntop - $w_bias / 2.0}]
sd XM_SINK2 s $y_vss 0
sd XM_LEAK s $y_nout
track $y_nout [pin_x XM_LEAK s] [dict get $riser X]

# wire the replica chain
set y_chain [expr {$y_pbot + $w_rep - 0.2}]
link XM_BYP XM_REP4 $y_chain
link XM_REP4 XM_REP3 $y_chain
link XM_REP3 XM_REP2 $y_chain
link XM_REP2 XM_REP1 $y_chain
sd XM_REP4 d $y_pout
track $y_pout [dict get $riser X] [pin_x XM_REP4 d]
sd XM_BYP d $y_r3
sd XM_REP4 s $y_r3
track $y_r3 [pin_x XM_BYP d] [pin_x XM_REP4 s]
dict lappend stops X $y_nout $y_pout

# tie the tail to the TAIL well's tap
set tap_x0 [expr {$tail_well_x0 + 0.4}]
set tap_x1 [expr {$tail_well_x1 - 0.4}]
tapline nsc nsd $tap_x0 $y_tail $tap_x1 $y_tail
sd XM_REP1 s $y_tail 0
sd XM_TAIL s $y_tail
track $y_tail [pin_x XM_TAIL s] [expr {$tap_x0 + 0.6}]
via1 [expr {$tap_x0 + 0.6}] $y_tail

# draw the wells
rect nwell $vdd_well_x0 [expr {$y_pbot - 0.6}] $vdd_well_x1 [expr {$y_vdd + 0.4}]
rect nwell $tail_well_x0 [expr {$y_pbot - 0.6}] $tail_well_x1 [expr {$y_tail + 0.4}]

# draw the rails
set vss_x0 [expr {$column_x0 - 0.7}]
set vss_x1 [expr {$x_sink2 + $sink_span / 2.0 + 0.6}]
tapline psc psd $vss_x0 $y_vss $vss_x1 $y_vss
tapline nsc nsd [expr {$vdd_well_x0 + 0.4}] $y_vdd [expr {$vdd_well_x1 - 0.4}] $y_vdd
sd XM_TAIL d $y_vdd 0

# Take the cap's bottom plate to VSS beside the plate, clear of capm.
set x_plate [expr {$cap_x + 0.2 + $w_cap + 0.55}]
via2 $x_plate $y_vss
track $y_vss $x_plate [expr {$vss_x0 + 0.35}]
via1 [expr {$vss_x0 + 0.35}] $y_vss

# Bring the top plate out on metal4 at the left, where the last resistor ends.
# The metal3 landing must stay 1.2 um from the bottom plate.
via1 1.7 $y_res
via2 0.9 $y_res
via3 0.9 [expr {$y_res + 0.7}]
rect metal3 0.5 [expr {$y_res - 0.3}] 1.3 [expr {$y_res + 1.0}]
rect metal4 0.7 [expr {$y_res + 0.4}] [expr {$cap_x + 0.6}] [expr {$y_res + 1.0}]
track $y_res 0.9 [dict get $riser FILT]
dict lappend stops FILT $y_res

# feed BOTH to the first resistor under the cap
via1 1.7 0.175
track 0.175 1.7 [dict get $riser BOTH]
dict lappend stops BOTH 0.175

# drop the risers
dict for {net ys} $stops {
    drop [dict get $riser $net] {*}$ys
}

# label the ports
label_at VDD metal1 [expr {$vdd_well_x0 + 1.5}] $y_vdd
label_at VSS metal1 [expr {$vss_x0 + 1.5}] $y_vss
label_at EN metal2 [pin_x XM_RSTN3 g] $line(C)
label_at VBP metal2 [pin_x XM_TAIL g] $line(D)
label_at VBN metal2 [pin_x XM_SINK1 g] $line(B)
label_at VREF metal2 [pin_x XM_REP2 g] $line(D)
label_at CMP metal2 [pin_x XM_PGN1 g] $line(B)
label_at RDY metal2 [pin_x XM_RSTN1 g] $line(D)
label_at OK metal2 [pin_x XM_PGN2 g] $line(A)
label_at LOWB metal2 [pin_x XM_RSTN4 g] $line(F)
label_at PG metal3 [dict get $riser PG] [expr {($y_nout + $y_pout) / 2.0}]
label_at RST_N metal3 [dict get $riser RST_N] [expr {($y_nout + $y_pout) / 2.0}]

# write
write_cell
