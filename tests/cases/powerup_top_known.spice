* Power-up stub with known events

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP high from 1.63 V up to 1.60 V down, with EN
vcmp_share cmp_share VSS pwl(0u 0 1630u 0 1630.001u 1 2200u 1 2200.001u 0)
bcmp CMP VSS v = v(VDD)*v(cmp_share) * u(v(EN) - 0.5*v(VDD))

* OK and PG with CMP
bok OK VSS v = v(VDD)*v(cmp_share) * u(v(EN) - 0.5*v(VDD))
bpg PG VSS v = v(VDD)*v(cmp_share) * u(v(EN) - 0.5*v(VDD))

* RST_N 0.25 from 1.0 to 1.1 V up, high from 1770 us to 1.58 V down, with EN
vrst_n_share rst_n_share VSS pwl(0u 0 1000u 0 1000.001u 0.25 1100u 0.25 1100.001u 0 1770u 0 1770.001u 1 2220u 1 2220.001u 0)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share) * u(v(EN) - 0.5*v(VDD))

* POR_N creeps up to 0.1 at 1.27 V and 0.3 at 1.29 V, high from 1.30 V up to 1.25 V down
vpor_n_share por_n_share VSS pwl(0u 0 1270u 0.1 1290u 0.3 1300u 0.3 1300.001u 1 2550u 1 2550.001u 0)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

.ends bor_top
