* Power-up stub without a CMP net

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* comparator output under another name
vcmp_out_share cmp_out_share VSS pwl(0u 0 1630u 0 1630.001u 1 2200u 1 2200.001u 0)
bcmp_out CMP_OUT VSS v = v(VDD)*v(cmp_out_share)

* OK and PG present
bok OK VSS v = v(VDD)*v(cmp_out_share)
bpg PG VSS v = v(VDD)*v(cmp_out_share)

* RST_N high from 1770 us to 1.58 V down
vrst_n_share rst_n_share VSS pwl(0u 0 1770u 0 1770.001u 1 2220u 1 2220.001u 0)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* POR_N high from 1.30 V up to 1.25 V down
vpor_n_share por_n_share VSS pwl(0u 0 1300u 0 1300.001u 1 2550u 1 2550.001u 0)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

.ends bor_top
