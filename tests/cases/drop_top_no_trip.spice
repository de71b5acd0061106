* Drop stub whose CMP never falls

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N
bcmp cmp VSS v = v(VDD)
bok ok VSS v = v(VDD)
bset set VSS v = (time > 100u && v(VDD) > 1.555) ? 1 : 0
rset set share 1meg
cset share VSS 0.5p
brst_n RST_N VSS v = v(VDD)*v(share)
bpor_n POR_N VSS v = v(VDD)
.ends bor_top
