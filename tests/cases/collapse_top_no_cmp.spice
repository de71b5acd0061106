* Collapse stub without a CMP net

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* comparator output under another name
vcmp_out_share cmp_out_share VSS pwl(0u 1 180.2u 1 180.201u 0 184.43u 0 184.431u 1)
bcmp_out CMP_OUT VSS v = v(VDD)*v(cmp_out_share)

* POR_N low from 1.30 V down to 1.35 V up
vpor_n_share por_n_share VSS pwl(0u 1 180.5u 1 180.501u 0 184.15u 0 184.151u 1)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

* OK with POR_N
bok OK VSS v = v(VDD)*v(por_n_share)

* RST_N low from 1.20 V down, high at 300 us
vrst_n_share rst_n_share VSS pwl(0u 1 180.6u 1 180.601u 0 300u 0 300.001u 1)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* PG low throughout
bpg PG VSS v = 0

.ends bor_top
