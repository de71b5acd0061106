* Drop stub whose CMP also falls on the fast drop, at 1.58 V, after a slow-dip trip at 1.60 V

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP high above 1.60 V until 300 us, then above 1.58 V
bcmp cmp VSS v = v(VDD) > (time < 300u ? 1.6 : 1.58) ? v(VDD) : 0
bok ok VSS v = v(VDD)

* RST_N as in the known stub
bset set VSS v = (time > 100u && v(VDD) > 1.555) ? 1 : 0
rset set share 1meg
cset share VSS 0.5p
brst_n RST_N VSS v = v(VDD)*v(share)

bpor_n POR_N VSS v = v(VDD)

.ends bor_top
