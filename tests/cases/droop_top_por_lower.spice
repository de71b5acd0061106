* Droop stub with POR_N lower than RST_N

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* RST_N high from 150 us at 0.8 just after the droop
vrst_n_share rst_n_share VSS pwl(0u 0 150u 0 150.001u 1 181u 1 181.001u 0.8 182u 0.8 182.001u 1)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* POR_N with a dip to 0.5 at the end of the window
vpor_n_share por_n_share VSS pwl(0u 1 279u 1 279.001u 0.5 279.5u 0.5 279.501u 1)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

.ends bor_top
