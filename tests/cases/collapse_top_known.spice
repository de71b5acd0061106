* Collapse stub with known events

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP low from 1.60 V down to 1.63 V up
vcmp_share cmp_share VSS pwl(0u 1 180.2u 1 180.201u 0 184.43u 0 184.431u 1)
bcmp CMP VSS v = v(VDD)*v(cmp_share)

* POR_N low from 1.30 V down to 1.35 V up
vpor_n_share por_n_share VSS pwl(0u 1 180.5u 1 180.501u 0 184.15u 0 184.151u 1)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

* OK with POR_N
bok OK VSS v = v(VDD)*v(por_n_share)

* RST_N low from 1.20 V down, 0.3 from 1.0 to 1.1 V up, high at 300 us
vrst_n_share rst_n_share VSS pwl(0u 1 180.6u 1 180.601u 0 183.8u 0 183.801u 0.3 183.9u 0.3 183.901u 0 300u 0 300.001u 1)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* PG low throughout
bpg PG VSS v = 0

.ends bor_top
