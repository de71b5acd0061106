* Collapse stub that ignores a dip to 1.5 V

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP high throughout
vcmp_share cmp_share VSS dc 1
bcmp CMP VSS v = v(VDD)*v(cmp_share)

* POR_N high throughout
vpor_n_share por_n_share VSS dc 1
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

* OK with POR_N
bok OK VSS v = v(VDD)*v(por_n_share)

* RST_N high throughout
vrst_n_share rst_n_share VSS dc 1
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* PG low throughout
bpg PG VSS v = 0

.ends bor_top
