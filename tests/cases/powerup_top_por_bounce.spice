* Power-up stub whose POR_N rises twice on the way up

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP high from 1.63 V up to 1.60 V down
vcmp_share cmp_share VSS pwl(0u 0 1630u 0 1630.001u 1 2200u 1 2200.001u 0)
bcmp CMP VSS v = v(VDD)*v(cmp_share)

* OK and PG with CMP
bok OK VSS v = v(VDD)*v(cmp_share)
bpg PG VSS v = v(VDD)*v(cmp_share)

* RST_N 0.25 from 1.0 to 1.1 V up, high from 1770 us to 1.58 V down
vrst_n_share rst_n_share VSS pwl(0u 0 1000u 0 1000.001u 0.25 1100u 0.25 1100.001u 0 1770u 0 1770.001u 1 2220u 1 2220.001u 0)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* POR_N high from 0.9 to 1.0 V and from 1.30 V up to 1.25 V down
vpor_n_share por_n_share VSS pwl(0u 0 900u 0 900.001u 1 1000u 1 1000.001u 0 1300u 0 1300.001u 1 2550u 1 2550.001u 0)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

.ends bor_top
