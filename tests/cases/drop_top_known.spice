* Drop stub with known events

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP high above 1.60 V, OK high
bcmp cmp VSS v = v(VDD) > 1.6 ? v(VDD) : 0
bok ok VSS v = v(VDD)

* RST_N released from 100 us while VDD is above 1.555 V, through 1 Meg and 0.5 pF, so it falls
* below 10 % of VDD 1.151 us after VDD passes 1.555 V, 1.146 us after 1.55 V on a 1 V/us fall
bset set VSS v = (time > 100u && v(VDD) > 1.555) ? 1 : 0
rset set share 1meg
cset share VSS 0.5p
brst_n RST_N VSS v = v(VDD)*v(share)

bpor_n POR_N VSS v = v(VDD)

.ends bor_top
