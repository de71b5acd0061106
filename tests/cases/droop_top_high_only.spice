* Droop stub that releases reset only above 1.9 V

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* RST_N at half of VDD below 1.9 V
brst_n RST_N VSS v = v(VDD)*(v(VDD) > 1.9 ? 1 : 0.5)

* POR_N high
bpor_n POR_N VSS v = v(VDD)

.ends bor_top
