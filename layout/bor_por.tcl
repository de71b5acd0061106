# Supply monitor layout

# sizes and pitches (um)
set l_res 180;      set res_pitch 0.83
set count_b 60;     set count_d 24
set gap 0.5
set line_pitch 0.7
set riser_pitch 1.0
set segment_gap 0.8

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

source [file join [file dirname [info script]] draw.tcl]
start_cell bor_por

# list the rows left to right: name, model, W, L, left pin, gate, right pin, device to stand under
# XM_LIFT has its body on G1, so it sits alone in a well at the left end of the PMOS row.
set lift_row [subst {
    XM_LIFT $pfet_lvt 0.42 20 VSS A1 G1 {}
}]
set pmos_row [subst {
    XM_DROP $pfet 0.42 7.14 A1 A1 VDD {}
    XM_LIFTSRC $pfet_lvt 0.42 8 G1 H VDD {}
    XM_PB $pfet_lvt 0.42 8 H H VDD {}
    XM_PA $pfet_lvt 0.42 8 NA H VDD {}
    XM_LOAD $pfet_lvt 0.42 8 W H VDD {}
    XM_HYST $pfet_lvt 0.42 16 W H WH {}
    XM_HYSTSW $pfet_lvt 0.42 4 WH LOWB VDD {}
    XM_ALIVE $pfet_lvt 0.42 16 Q H VDD {}
    XM_FALLLOAD $pfet_lvt 0.42 8 KF H VDD {}
    XM_KFBP $pfet_lvt 0.42 4 KFB KF VDD {}
    XM_FALLW $pfet_lvt 0.42 4 W KF VDD {}
    XM_ST1 $pfet_lvt 0.42 1 VDD W SP {}
    XM_ST2 $pfet_lvt 0.42 1 SP W WB {}
    XM_ST3 $pfet 0.42 1 SP WB VSS {}
    XM_YP1 $pfet_lvt 0.42 4 VDD WB Y {}
    XM_YP2 $pfet_lvt 0.42 4 Y Q VDD {}
    XM_YP3 $pfet_lvt 0.42 1 VDD KF Y {}
    XM_OUTP $pfet 0.84 0.35 VDD Y LOWB {}
    XM_PORBP $pfet_lvt 0.42 4 PORB LOWB VDD {}
    XM_PORP $pfet 2 0.35 VDD PORB POR_N {}
}]
set nmos_row [subst {
    XM_FALL $nfet_lvt 2 1 D VSS KF {}
    XM_NB $nfet 1.68 8 RB NA H {}
    XM_KICK $nfet 0.42 1 H KICK VSS {}
    XM_KICKCLR $nfet 0.42 1 VSS NA KICK {}
    XM_NA $nfet 0.42 8 NA NA VSS {}
    XM_DROPSINK $nfet 0.42 8 VSS NA A1 {}
    XM_SHIFT $nfet 0.42 6.32 VDD G1 GS {}
    XM_SHIFTSINK $nfet 0.42 8 GS NA VSS {}
    XM_READ $nfet 3.36 1 W GS VSS XM_LOAD
    XM_FALLGS $nfet 0.42 0.5 VSS KFB GS {}
    XM_ALIVEOFF $nfet 0.42 1 Q VSS VSS XM_ALIVE
    XM_KFBN $nfet 0.42 0.5 KFB KF VSS XM_KFBP
    XM_ST6 $nfet 0.42 1 VDD WB SN XM_ST1
    XM_ST4 $nfet 0.42 1 SN W WB {}
    XM_ST5 $nfet 0.42 1 VSS W SN {}
    XM_YN1 $nfet 0.42 0.5 Y WB Y1 XM_YP1
    XM_YN2 $nfet 0.42 0.5 Y1 Q Y2 {}
    XM_YN3 $nfet 0.42 0.5 Y2 KF VSS {}
    XM_OUTN $nfet 0.84 0.35 VSS Y LOWB XM_OUTP
    XM_PORBN $nfet 0.42 0.35 PORB LOWB VSS XM_PORBP
    XM_PORN $nfet 1 0.35 VSS PORB POR_N XM_PORP
}]

# Set the outline of each device left to right, under its partner where it has one.
proc lay_out {row x0 gap} {
    global cx spec
    set x $x0
    foreach {name model w l left gate right under} $row {
        set width [span $model $w $l]
        if {$under ne ""} {set x [expr {max($x, $cx($under) - $width / 2.0)}]}
        set cx($name) [expr {$x + $width / 2.0}]
        set spec($name) [list $model $w $l $left $gate $right]
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

# pin positions before the devices are placed
proc left_x {name} {
    lassign $::spec($name) model w l
    return [expr {$::cx($name) - $l / 2.0 - 0.145}]
}

proc right_x {name} {
    lassign $::spec($name) model w l
    return [expr {$::cx($name) + $l / 2.0 + 0.145}]
}

# Keep the G1 well 1.4 um from the VDD well.
set lift_well_x1 [expr {[lay_out $lift_row 0.3 $gap] + 1.0}]
set vdd_well_x0 [expr {$lift_well_x1 + 1.4}]
set vdd_well_x1 [expr {[lay_out $pmos_row [expr {$vdd_well_x0 + 0.5}] $gap] + 1.2}]
set nmos_right [lay_out $nmos_row 1.0 $gap]

# sort the pins into channels: NMOS pins below the NMOS row, gates between the rows, PMOS pins above
# Rail pins on their own side go straight to the rail, and diodes tie their gate to a pin.
# The two VSS gates need no line: XM_FALL drops to the rail from its bottom bar and XM_ALIVEOFF is tied.
# The XM_LIFT drain reaches VSS over the metal1 spine at the left edge.
set items [dict create]
set ties {}
set links {}
foreach {row kind} [list $nmos_row n $lift_row p $pmos_row p] {
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    foreach {name model w l left gate right under} $row {
        set tied ""
        if {$gate eq $left} {set tied d} elseif {$gate eq $right} {set tied s}
        if {$tied ne ""} {lappend ties $name $tied}
        if {$gate ne "VSS"} {
            dict lappend items $gate [list ${kind}gate $cx($name) $name g]
        }
        foreach net [list $left $right] end {d s} x [list [left_x $name] [right_x $name]] {
            if {$net eq $rail || $tied eq $end || $name eq "XM_LIFT" && $net eq "VSS"} continue
            dict lappend items $net [list ${kind}out $x $name $end]
        }
    }
}

# Join a net of two neighbouring pins and nothing else with metal1 across the gap.
foreach row [list $nmos_row $pmos_row] {
    set names [lmap {name model w l left gate right under} $row {set name}]
    foreach first [lrange $names 0 end-1] second [lrange $names 1 end] {
        set net [lindex $spec($first) 5]
        if {![dict exists $items $net]} continue
        set pins [lsort [lmap item [dict get $items $net] {lrange $item 2 3}]]
        if {$pins ne [lsort [list [list $first s] [list $second d]]]} continue
        lappend links $first $second
        dict unset items $net
    }
}

# fix the risers that leave the rows for the resistors and the caps
set cap_fall_x 5.0
set cap_fall_side 20
set fixed [dict create D 0.9 RB 2.6]

# Place the small caps under their nets, left to right and clear of each other and of C_FALL.
set small_caps [list XC_KICK 6 KICK XC_W 3 W XC_Y 3 Y]
set wanted {}
foreach {name side net} $small_caps {
    set xs [lmap item [dict get $items $net] {lindex $item 1}]
    lappend wanted [list $name $side $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
}
set x_free [expr {$cap_fall_x + $cap_fall_side + 1.86 + 2.0}]
foreach cap [lsort -real -index 3 $wanted] {
    lassign $cap name side net centre
    set x [expr {max($x_free, $centre - 0.2 - $side / 2.0)}]
    set cap_x($name) $x
    dict set fixed $net [expr {$x + 0.2 + $side / 2.0}]
    set x_free [expr {$x + $side + 1.86 + 2.0}]
}

# choose a riser for every net that meets more than one channel or leaves the rows
set leaving {VSS VDD D RB KICK W Y}
set risers [dict create]
dict for {net list} $items {
    set channels [lsort -unique [lmap item $list {lindex $item 0}]]
    if {[llength $channels] < 2 && $net ni $leaving} continue
    set xs [lsort -real [lmap item $list {lindex $item 1}]]
    dict set risers $net [lindex $xs [expr {[llength $xs] / 2}]]
}
set taken [dict values $fixed]
foreach {net x} [lsort -stride 2 -real -index 1 $risers] {
    if {[dict exists $fixed $net]} {
        dict set risers $net [dict get $fixed $net]
        continue
    }
    set pins [lmap item [dict get $items $net] {lindex $item 1}]
    # Step right until the riser is clear of every other riser and of its own vias.
    while 1 {
        set clear 1
        foreach other $taken {if {abs($x - $other) < $riser_pitch} {set clear 0}}
        foreach pin $pins {if {abs($x - $pin) < 0.45} {set clear 0}}
        if {$clear} break
        set x [expr {$x + 0.1}]
    }
    lappend taken $x
    dict set risers $net $x
}

# give each net a segment in every channel it meets, then stack the segments on lines
set segments [dict create]
dict for {net list} $items {
    set spans [dict create]
    foreach item $list {
        lassign $item channel x
        dict lappend spans $channel $x
    }
    dict for {channel xs} $spans {
        if {[dict exists $risers $net]} {lappend xs [dict get $risers $net]}
        dict lappend segments $channel [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}
set lines [dict create]
foreach channel {nout ngate pgate pout} {
    set ends {}
    foreach segment [lsort -real -index 1 [dict get $segments $channel]] {
        lassign $segment net x0 x1
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $segment_gap > $x0} {incr index}
        if {$index == [llength $ends]} {lappend ends $x1} else {lset ends $index $x1}
        dict set lines $channel $net [list $index $x0 $x1]
    }
    set count($channel) [llength $ends]
    puts "bor_por: $channel channel needs $count($channel) lines"
}

# set the rows and lines (y, um)
set y_res_top [expr {$res_pitch * ($count_b + $count_d - 1) + 0.35}]
set y_caps_top [expr {$y_res_top + 0.3}]
set y_cap_vdd [expr {$y_caps_top - 0.8}]
set y_land [expr {$y_caps_top + 1.8}]
set y_vss [expr {$y_land + 1.0}]
set y_nout0 [expr {$y_vss + 1.0}]
set y_ntop [expr {$y_nout0 + $line_pitch * ($count(nout) - 1) + 0.6 + 3.36}]
set y_nbar [expr {$y_ntop + 0.275}]
set y_ngate_top [expr {$y_nbar + $line_pitch * ($count(ngate) - 1)}]
set y_pbar [expr {$y_ngate_top + $line_pitch * $count(pgate)}]
set y_pbot [expr {$y_pbar + 0.32}]
set y_pout0 [expr {$y_pbot + 2.0 + 0.6}]
set y_vdd [expr {$y_pout0 + $line_pitch * ($count(pout) - 1) + 1.0}]

proc line_y {channel index} {
    switch $channel {
        nout {return [expr {$::y_nout0 + $::line_pitch * ($::count(nout) - 1 - $index)}]}
        ngate {return [expr {$::y_nbar + $::line_pitch * $index}]}
        pgate {return [expr {$::y_pbar - $::line_pitch * $index}]}
        pout {return [expr {$::y_pout0 + $::line_pitch * $index}]}
    }
}

# place the transistors, NMOS top edges and PMOS bottom edges aligned
foreach {row kind} [list $nmos_row n $lift_row p $pmos_row p] {
    foreach {name model w l left gate right under} $row {
        if {$kind eq "n"} {
            set bar [expr {$name eq "XM_FALL" ? "bottom" : "top"}]
            device $name $model $w $l $cx($name) [expr {$y_ntop - $w / 2.0}] $bar
        } else {
            device $name $model $w $l $cx($name) [expr {$y_pbot + $w / 2.0}] bottom
        }
    }
}

# stack the resistors, R_B from the bottom and R_D reversed above it
for {set i 1} {$i <= $count_b + $count_d} {incr i} {
    set name [expr {$i <= $count_b ? "XR_B$i" : "XR_D[expr {$count_b + $count_d + 1 - $i}]"}]
    set res_length [resistor $name $l_res 0 [expr {$res_pitch * ($i - 1)}]]
}

# Join them over alternate heads, so that RB, D and the VSS ends all land on the left.
# The left link between the two strings joins their VSS ends.
set head 2.1
for {set i 1} {$i < $count_b + $count_d} {incr i} {
    set y0 [expr {$res_pitch * ($i - 1) + 0.05}]
    set y1 [expr {$res_pitch * $i + 0.3}]
    set x0 [expr {$i % 2 ? $res_length - $head - 0.03 : 0.03}]
    rect metal1 $x0 $y0 [expr {$x0 + $head}] $y1
}
set y_rb 0.175
set y_d [expr {$y_res_top - 0.175}]
set y_junction [expr {$res_pitch * ($count_b - 0.5) + 0.175}]

# wire the tied gates and the links
foreach {name end} $ties {
    tie $name [expr {[string match *pfet* [lindex $spec($name) 0]] ? "bottom" : "top"}] $end
}
foreach {first second} $links {
    link $first $second [lindex $dev($first) 1]
}

# wire the pins and gates to their lines and draw the segments
set stops [dict create]
dict for {net list} $items {
    foreach item $list {
        lassign $item channel x name end
        set y [line_y $channel [lindex [dict get $lines $channel $net] 0]]
        if {$end eq "g"} {
            gate $name [expr {$channel eq "ngate" ? "top" : "bottom"}] $y
        } else {
            sd $name $end $y
        }
    }
}
dict for {channel nets} $lines {
    dict for {net segment} $nets {
        lassign $segment index x0 x1
        set y [line_y $channel $index]
        track $y $x0 $x1
        if {[dict exists $risers $net]} {dict lappend stops $net $y}
    }
}

# tie the rail pins to the rails
foreach {row rail y} [list $nmos_row VSS $y_vss $pmos_row VDD $y_vdd] {
    foreach {name model w l left gate right under} $row {
        if {$left eq $rail} {sd $name d $y 0}
        if {$right eq $rail} {sd $name s $y 0}
    }
}

# Take the gate of XM_FALL down to the VSS rail from its bottom bar.
lassign $dev(XM_FALL) x y w l poly
set bar [expr {$y - $w / 2.0 - $poly}]
mcon $x $bar
rect metal1 [expr {$x - 0.115}] $y_vss [expr {$x + 0.115}] $bar

# draw the rails and the wells
set rail_x1 [expr {max($nmos_right, $res_length) + 0.3}]
tapline psc psd -0.45 $y_vss $rail_x1 $y_vss
rect metal1 -0.6 [expr {$y_vss - 0.15}] 0.6 [expr {$y_vss + 0.15}]
tapline nsc nsd [expr {$vdd_well_x0 + 0.4}] $y_vdd [expr {$vdd_well_x1 - 0.4}] $y_vdd
tapline nsc nsd 0.4 $y_vdd [expr {$lift_well_x1 - 0.4}] $y_vdd
rect nwell 0 [expr {$y_pbot - 0.6}] $lift_well_x1 [expr {$y_vdd + 0.4}]
rect nwell $vdd_well_x0 [expr {$y_pbot - 0.6}] $vdd_well_x1 [expr {$y_vdd + 0.4}]

# Tie the XM_LIFT well to G1 through the source's stub.
sd XM_LIFT s $y_vdd 0

# Run VSS up the left edge on metal1, from the string junction to the XM_LIFT drain.
set y_lift [lindex $dev(XM_LIFT) 1]
sd XM_LIFT d $y_lift 0
rect metal1 -0.6 [expr {$y_junction - 0.3}] 0.6 [expr {$y_junction + 0.3}]
rect metal1 -0.6 [expr {$y_junction - 0.3}] -0.3 [expr {$y_lift + 0.145}]
rect metal1 -0.6 [expr {$y_lift - 0.145}] [expr {[pin_x XM_LIFT d] + 0.145}] [expr {$y_lift + 0.145}]

# Land the rail risers on the rails beside them.
foreach {net y} [list VSS $y_vss VDD $y_vdd] {
    if {![dict exists $risers $net]} continue
    set x [dict get $risers $net]
    track $y $x [expr {$x + 0.6}]
    via1 [expr {$x + 0.6}] $y
    dict lappend stops $net $y
}

# place the caps, top edges level above the resistors
set ends [dict create]
mim XC_FALL $cap_fall_side $cap_fall_side $cap_fall_x [expr {$y_caps_top - $cap_fall_side - 0.4}]
set plates [list [expr {$cap_fall_x + $cap_fall_side + 0.75}]]
foreach {name side net} $small_caps {
    mim $name $side $side $cap_x($name) [expr {$y_caps_top - $side - 0.4}]
    lappend plates [expr {$cap_x($name) + $side + 0.75}]
}

# Bring each small cap's top plate up on metal4 to its riser.
# The metal3 landings stay 1.8 um above the bottom plates, clear of Magic's MIM spacing.
foreach {name side net} $small_caps {
    set x [dict get $risers $net]
    via3 $x $y_land
    rect metal4 [expr {$x - 0.3}] [expr {$y_caps_top - 1.2}] [expr {$x + 0.3}] [expr {$y_land + 0.3}]
    dict set ends $net $y_land
}

# Bring the C_FALL top plate out on metal4 at the left to the D riser.
set y_fall [expr {$y_d - 1.0}]
via3 0.9 $y_fall
rect metal3 0.5 [expr {$y_fall - 0.3}] 1.3 [expr {$y_fall + 0.3}]
rect metal4 0.6 [expr {$y_fall - 0.3}] [expr {$cap_fall_x + 1.0}] [expr {$y_fall + 0.3}]
dict set ends D $y_fall

# Join the bottom plates to VDD on metal2, beside each top plate and clear of capm.
set x_vdd [dict get $risers VDD]
if {$x_vdd < $vdd_well_x0 + 0.7 || $x_vdd > $vdd_well_x1 - 1.5} {error "VDD riser at $x_vdd misses the VDD tap"}
rect metal2 [expr {$x_vdd - 0.2}] $y_cap_vdd [expr {$x_vdd + 0.2}] $y_land
lappend plates $x_vdd
track $y_cap_vdd [tcl::mathfunc::min {*}$plates] [tcl::mathfunc::max {*}$plates]
foreach x [lrange $plates 0 end-1] {via2 $x $y_cap_vdd}
dict lappend stops VDD $y_land

# feed the string ends: D and RB at the left heads
via1 1.7 $y_d
track $y_d 0.9 1.7
dict lappend stops D $y_d
via1 1.7 $y_rb
track $y_rb 1.7 2.6
dict lappend stops RB $y_rb

# drop the risers, those to the caps on past their last track
dict for {net ys} $stops {
    set x [dict get $risers $net]
    drop $x {*}$ys
    if {[dict exists $ends $net]} {riser $x [dict get $ends $net] [tcl::mathfunc::min {*}$ys]}
}

# label the ports
label_at VDD metal1 [expr {$vdd_well_x0 + 2.0}] $y_vdd
label_at VSS metal1 [expr {$rail_x1 - 2.0}] $y_vss
foreach net {LOWB POR_N} {
    set item [lindex [dict get $items $net] 0]
    lassign $item channel x
    label_at $net metal2 $x [line_y $channel [lindex [dict get $lines $channel $net] 0]]
}

# report the size
select top cell
lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
puts [format "bor_por: %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]

# write
write_cell
