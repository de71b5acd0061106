* Collapse stub for a dip to 0.9 V with a 20 us rest

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP low from 1.60 V down to 1.63 V up
vcmp_share cmp_share VSS pwl(0u 1 180.2u 1 180.201u 0 201.63u 0 201.631u 1)
bcmp CMP VSS v = v(VDD)*v(cmp_share)

* POR_N low from 1.25 V down to 1.28 V up
vpor_n_share por_n_share VSS pwl(0u 1 180.55u 1 180.551u 0 201.28u 0 201.281u 1)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

* OK with POR_N
bok OK VSS v = v(VDD)*v(por_n_share)

* RST_N low from 1.50 V down, 0.2 at 190 us, 0.35 from 1.0 to 1.1 V up, high at 320 us
vrst_n_share rst_n_share VSS pwl(0u 1 180.3u 1 180.301u 0 190u 0 190.001u 0.2 191u 0.2 191.001u 0 201u 0 201.001u 0.35 201.1u 0.35 201.101u 0 320u 0 320.001u 1)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* PG low throughout
bpg PG VSS v = 0

.ends bor_top
