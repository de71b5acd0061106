* Drop stub that never releases reset

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N
bcmp cmp VSS v = v(VDD) > 1.6 ? v(VDD) : 0
bok ok VSS v = v(VDD)
brst_n RST_N VSS v = 0
bpor_n POR_N VSS v = v(VDD)
.ends bor_top
