* Droop stub with known events

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* RST_N high from 150 us, 0.95 just after the droop, and low at 100 us before it
vrst_n_share rst_n_share VSS pwl(0u 0 100u 0 100.001u 1 110u 1 110.001u 0 150u 0 150.001u 1 181u 1 181.001u 0.95 182u 0.95 182.001u 1)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* POR_N at VDD less 0.76 V, so at 0.90 of VDD at a 1.66 V floor
bpor_n POR_N VSS v = v(VDD)*(v(VDD) - 0.76)

.ends bor_top
