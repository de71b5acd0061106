* Power-up stub with the larger bumps first

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP falsely high from 0.9 to 1.0 V, high from 1.63 V up to 1.60 V down
vcmp_share cmp_share VSS pwl(0u 0 900u 0 900.001u 1 1000u 1 1000.001u 0 1630u 0 1630.001u 1 2200u 1 2200.001u 0)
bcmp CMP VSS v = v(VDD)*v(cmp_share)

* OK and PG with CMP
bok OK VSS v = v(VDD)*v(cmp_share)
bpg PG VSS v = v(VDD)*v(cmp_share)

* RST_N bumps 0.9 at 0.5 V, 0.4 at 0.9 V, 0.2 at 1.3 V and 0.45 at 1.61 V up
vrst_n_share rst_n_share VSS pwl(0u 0 500u 0 500.001u 0.9 600u 0.9 600.001u 0 900u 0 900.001u 0.4 1000u 0.4 1000.001u 0 1300u 0 1300.001u 0.2 1400u 0.2 1400.001u 0 1610u 0 1610.001u 0.45 1620u 0.45 1620.001u 0 1770u 0 1770.001u 1 2220u 1 2220.001u 0)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* POR_N bumps 0.35 at 0.85 V, 0.15 at 1.1 V and 0.45 at 1.285 V, high from 1.30 V up to 1.25 V down
vpor_n_share por_n_share VSS pwl(0u 0 850u 0 850.001u 0.35 950u 0.35 950.001u 0 1100u 0 1100.001u 0.15 1200u 0.15 1200.001u 0 1285u 0 1285.001u 0.45 1295u 0.45 1295.001u 0 1300u 0 1300.001u 1 2550u 1 2550.001u 0)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

.ends bor_top
