* Power-up stub for a 10 V/ms ramp

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP high from 1.63 V up to 1.60 V down
vcmp_share cmp_share VSS pwl(0u 0 163u 0 163.001u 1 580u 1 580.001u 0)
bcmp CMP VSS v = v(VDD)*v(cmp_share) * u(v(EN) - 0.5*v(VDD))

* OK and PG with CMP
bok OK VSS v = v(VDD)*v(cmp_share) * u(v(EN) - 0.5*v(VDD))
bpg PG VSS v = v(VDD)*v(cmp_share) * u(v(EN) - 0.5*v(VDD))

* RST_N 0.1 from 0.9 to 1.0 V up, high from 240 us to 1.58 V down
vrst_n_share rst_n_share VSS pwl(0u 0 90u 0 90.001u 0.1 100u 0.1 100.001u 0 240u 0 240.001u 1 600u 1 600.001u 0)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share) * u(v(EN) - 0.5*v(VDD))

* POR_N 0.3 from 1.0 to 1.1 V up, high from 1.40 V up to 1.36 V down
vpor_n_share por_n_share VSS pwl(0u 0 100u 0 100.001u 0.3 110u 0.3 110.001u 0 140u 0 140.001u 1 820u 1 820.001u 0)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

.ends bor_top
