* Collapse stub whose RST_N is low only on the way down

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP high throughout
vcmp_share cmp_share VSS dc 1
bcmp CMP VSS v = v(VDD)*v(cmp_share)

* POR_N high throughout
vpor_n_share por_n_share VSS dc 1
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

* OK with POR_N
bok OK VSS v = v(VDD)*v(por_n_share)

* RST_N low from 1.20 to 1.00 V down
vrst_n_share rst_n_share VSS pwl(0u 1 180.6u 1 180.601u 0 180.8u 0 180.801u 1)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* PG low throughout
bpg PG VSS v = 0

.ends bor_top
