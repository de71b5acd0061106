* Power-up stub whose OK rises after CMP

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP up at 1.63 V, OK and PG at 1.66 V, an edge at 1658.25 us between them
vcmp_share cmp_share VSS pwl(0u 0 1630u 0 1630.001u 1 2200u 1 2200.001u 0)
bcmp CMP VSS v = v(VDD)*v(cmp_share)
vok_share ok_share VSS pwl(0u 0 1660u 0 1660.001u 1 2200u 1 2200.001u 0)
bok OK VSS v = v(VDD)*v(ok_share)
vpg_share pg_share VSS pwl(0u 0 1660u 0 1660.001u 1 2200u 1 2200.001u 0)
bpg PG VSS v = v(VDD)*v(pg_share)

* RST_N and POR_N
vrst_n_share rst_n_share VSS pwl(0u 0 1800u 0 1800.001u 1 2220u 1 2220.001u 0)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)
vpor_n_share por_n_share VSS pwl(0u 0 1300u 0 1300.001u 1 2550u 1 2550.001u 0)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

.ends bor_top
