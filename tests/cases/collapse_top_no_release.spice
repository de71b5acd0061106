* Collapse stub whose CMP and POR_N never rise again

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP low from 1.60 V down
vcmp_share cmp_share VSS pwl(0u 1 180.2u 1 180.201u 0)
bcmp CMP VSS v = v(VDD)*v(cmp_share)

* POR_N low from 1.30 V down
vpor_n_share por_n_share VSS pwl(0u 1 180.5u 1 180.501u 0)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

* OK with POR_N
bok OK VSS v = v(VDD)*v(por_n_share)

* RST_N low from 1.20 V down
vrst_n_share rst_n_share VSS pwl(0u 1 180.6u 1 180.601u 0)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* PG low throughout
bpg PG VSS v = 0

.ends bor_top
