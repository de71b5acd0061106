* Collapse stub with the ports of the top before POR_N

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N

* CMP low from 1.60 V down to 1.63 V up
vcmp_share cmp_share VSS pwl(0u 1 180.2u 1 180.201u 0 184.43u 0 184.431u 1)
bcmp CMP VSS v = v(VDD)*v(cmp_share)

* RST_N low from 1.20 V down, high at 300 us
vrst_n_share rst_n_share VSS pwl(0u 1 180.6u 1 180.601u 0 300u 0 300.001u 1)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

.ends bor_top
