# Supply monitor schematic writer
#
# Types out xschem/bor_por.sch from the device table below, because the monitor's two
# resistor strings are 84 identical units. Run from the project root: tclsh scripts/bor_por_sch.tcl

set out [file join [file dirname [info script]] .. xschem bor_por.sch]

# devices: name, model, W, L, drain, gate, source, body, reason
set devices {
    M_NA     nfet_01v8     0.42 8    NA    NA    VSS   VSS  {reference diode, about 4 nA}
    M_NB     nfet_01v8     1.68 8    H     NA    RB    VSS  {4x the diode: n UT ln 4 across RB}
    M_PA     pfet_01v8_lvt 0.42 8    NA    H     VDD   VDD  {LVT mirror, runs from 0.9 V}
    M_PB     pfet_01v8_lvt 0.42 8    H     H     VDD   VDD  {mirror diode}
    M_KICK   nfet_01v8     0.42 1    H     KICK  VSS   VSS  {pulls the mirror gates low until the loop runs}
    M_KICKCLR nfet_01v8    0.42 1    KICK  NA    VSS   VSS  {empties KICK once the loop runs}
    M_DROP   pfet_01v8     0.42 7.14 A1    A1    VDD   VDD  {regular-VT drop below VDD}
    M_DROPSINK nfet_01v8   0.42 8    A1    NA    VSS   VSS  {reference copy}
    M_LIFT   pfet_01v8_lvt 0.42 20   VSS   A1    G1    G1   {LVT follower in its own well: G1 = VDD - 0.47 V, flat with temperature}
    M_LIFTSRC pfet_01v8_lvt 0.42 8   G1    H     VDD   VDD  {reference copy}
    M_SHIFT  nfet_01v8     0.42 6.32 VDD   G1    GS    VSS  {follower, one NMOS threshold below G1}
    M_SHIFTSINK nfet_01v8  0.42 8    GS    NA    VSS   VSS  {reference copy}
    M_READ   nfet_01v8     3.36 1    W     GS    VSS   VSS  {reader: second NMOS threshold}
    M_LOAD   pfet_01v8_lvt 0.42 8    W     H     VDD   VDD  {reference copy against the reader}
    M_HYST   pfet_01v8_lvt 0.42 16   W     H     WH    VDD  {half a copy more while LOWB is low: hysteresis}
    M_HYSTSW pfet_01v8_lvt 0.42 4    WH    LOWB  VDD   VDD  {L=4: low leakage at 125 C}
    M_ALIVE  pfet_01v8_lvt 0.42 16   Q     H     VDD   VDD  {Q high only while the reference runs}
    M_ALIVEOFF nfet_01v8   0.42 1    Q     VSS   VSS   VSS  {off-state leak keeps Q low without a reference}
    M_FALL   nfet_01v8_lvt 2    1    KF    VSS   D     VSS  {conducts once a fast fall takes D an LVT threshold below VSS}
    M_FALLLOAD pfet_01v8_lvt 0.42 8  KF    H     VDD   VDD  {reference copy holds KF high}
    M_KFBP   pfet_01v8_lvt 0.42 4    KFB   KF    VDD   VDD  {L=4: low leakage at 125 C}
    M_KFBN   nfet_01v8     0.42 0.5  KFB   KF    VSS   VSS  {KF inverter}
    M_FALLW  pfet_01v8_lvt 0.42 4    W     KF    VDD   VDD  {forces W high during a fast fall}
    M_FALLGS nfet_01v8     0.42 0.5  GS    KFB   VSS   VSS  {turns the reader off during a fast fall}
    M_ST1    pfet_01v8_lvt 0.42 1    SP    W     VDD   VDD  {Schmitt input stack, LVT for 0.8 V}
    M_ST2    pfet_01v8_lvt 0.42 1    WB    W     SP    VDD  {Schmitt input stack}
    M_ST3    pfet_01v8     0.42 1    VSS   WB    SP    VDD  {Schmitt feedback}
    M_ST4    nfet_01v8     0.42 1    WB    W     SN    VSS  {Schmitt input stack}
    M_ST5    nfet_01v8     0.42 1    SN    W     VSS   VSS  {Schmitt input stack}
    M_ST6    nfet_01v8     0.42 1    SN    WB    VDD   VSS  {Schmitt feedback}
    M_YN1    nfet_01v8     0.42 0.5  Y     WB    Y1    VSS  {NAND3 stack}
    M_YN2    nfet_01v8     0.42 0.5  Y1    Q     Y2    VSS  {NAND3 stack}
    M_YN3    nfet_01v8     0.42 0.5  Y2    KF    VSS   VSS  {NAND3 stack}
    M_YP1    pfet_01v8_lvt 0.42 4    Y     WB    VDD   VDD  {L=4: low leakage at 125 C}
    M_YP2    pfet_01v8_lvt 0.42 4    Y     Q     VDD   VDD  {L=4: low leakage at 125 C}
    M_YP3    pfet_01v8_lvt 0.42 1    Y     KF    VDD   VDD  {L=1: the fast fall's path to LOWB}
    M_OUTP   pfet_01v8     0.84 0.35 LOWB  Y     VDD   VDD  {drives the clamp's three LOWB inputs}
    M_OUTN   nfet_01v8     0.84 0.35 LOWB  Y     VSS   VSS  {drives the clamp's three LOWB inputs}
    M_PORBP  pfet_01v8_lvt 0.42 4    PORB  LOWB  VDD   VDD  {L=4: low leakage at 125 C}
    M_PORBN  nfet_01v8     0.42 0.35 PORB  LOWB  VSS   VSS  {POR_N buffer}
    M_PORP   pfet_01v8     2    0.35 POR_N PORB  VDD   VDD  {drives a buf_4 input and 50 fF of wire}
    M_PORN   nfet_01v8     1    0.35 POR_N PORB  VSS   VSS  {drives a buf_4 input and 50 fF of wire}
}

# MIM capacitors: name, W = L, top plate, bottom plate, reason
set capacitors {
    C_KICK  6  KICK VDD {couples the rising rail onto KICK}
    C_W     3  W    VDD {W starts high on a fast rise}
    C_Y     3  Y    VDD {Y starts high on a fast rise}
    C_FALL  20 D    VDD {0.8 pF: a 1 V/us fall pulls D below VSS}
}

# resistor strings: prefix, units, top node, reason
set strings {
    R_B 60 RB {1 of 60, 10.9 MOhm in all: sets about 4 nA}
    R_D 24 D  {1 of 24, 4.4 MOhm in all: D recovers in 3.5 us}
}

set mosfet_attributes {nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

set lines {}
set label 0
proc pin {x y flip net} {
    global lines label
    incr label
    lappend lines "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$label lab=$net}"
}
proc note {x y text} {
    global lines
    lappend lines "T {$text} $x $y 0 0 0.15 0.15 {}"
}

# header and ports
lappend lines "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
lappend lines "T {written by scripts/bor_por_sch.tcl, do not edit} -400 -700 0 0 0.3 0.3 {}"
set y -600
foreach {port kind} {VDD iopin VSS iopin LOWB opin POR_N opin} {
    lappend lines "C {devices/$kind.sym} -400 $y 0 0 {name=p[incr ports] lab=$port}"
    incr y 20
}

# transistors, six a row
set index 0
foreach {name model w l drain gate source body reason} $devices {
    set x [expr {($index % 6) * 340}]
    set y [expr {($index / 6) * 260}]
    set symbol [string map {nfet_ nfet3_ pfet_ pfet3_} $model]
    lappend lines "C {sky130_fd_pr/$symbol.sym} $x $y 0 0 {name=$name W=$w L=$l body=$body $mosfet_attributes model=$model spiceprefix=X}"
    if {[string match nfet* $model]} {
        pin [expr {$x + 20}] [expr {$y - 30}] 1 $drain
        pin [expr {$x + 20}] [expr {$y + 30}] 1 $source
    } else {
        pin [expr {$x + 20}] [expr {$y - 30}] 1 $source
        pin [expr {$x + 20}] [expr {$y + 30}] 1 $drain
    }
    pin [expr {$x - 20}] $y 0 $gate
    note [expr {$x - 20}] [expr {$y + 45}] "$w/$l: $reason"
    incr index
}

# capacitors
set y [expr {(($index + 5) / 6) * 260 + 100}]
set x 0
foreach {name side top bottom reason} $capacitors {
    lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$side L=$side MF=1 spiceprefix=X}"
    pin $x [expr {$y - 30}] 1 $top
    pin $x [expr {$y + 30}] 1 $bottom
    note [expr {$x - 20}] [expr {$y + 45}] "${side}x$side MIM: $reason"
    incr x 340
}

# resistor strings, twelve a row
foreach {prefix count top reason} $strings {
    incr y 260
    for {set unit 1} {$unit <= $count} {incr unit} {
        set x [expr {(($unit - 1) % 12) * 340}]
        set row_y [expr {$y + (($unit - 1) / 12) * 260}]
        set upper [expr {$unit == 1 ? $top : "$prefix[expr {$unit - 1}]"}]
        set lower [expr {$unit == $count ? "VSS" : "$prefix$unit"}]
        lappend lines "C {sky130_fd_pr/res_high_po_0p35.sym} $x $row_y 0 0 {name=$prefix$unit L=180 model=res_high_po_0p35 spiceprefix=X mult=1}"
        pin $x [expr {$row_y - 30}] 1 $upper
        pin [expr {$x - 20}] $row_y 0 VSS
        pin $x [expr {$row_y + 30}] 1 $lower
        note [expr {$x - 20}] [expr {$row_y + 45}] "0.35/180, $reason"
    }
    set y [expr {$y + (($count - 1) / 12) * 260}]
}

set file [open $out w]
puts $file [join $lines \n]
close $file
puts "wrote $out: [expr {[llength $devices] / 9}] transistors, [expr {[llength $capacitors] / 5}] capacitors, resistor strings of [lindex $strings 1] and [lindex $strings 5]"
