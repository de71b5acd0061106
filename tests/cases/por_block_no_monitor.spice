* Monitor stub file without the monitor


* LOWB load, ports only
.subckt bor_clamp VDD VSS EN VBP VBN VREF CMP RDY LOWB OK PG RST_N
rlowb LOWB VSS 1g
.ends bor_clamp
