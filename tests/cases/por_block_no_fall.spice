* Monitor stub that never asserts on the way down

.subckt bor_por VDD VSS LOWB POR_N

* POR_N high from 1.30 V up and to the end
vpor_n_share por_n_share VSS pwl(0u 0 1300u 0 1300.001u 1)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)
blowb LOWB VSS v = v(VDD)*v(por_n_share)

* known supply current
imon VDD VSS 30n

.ends bor_por

* LOWB load, ports only
.subckt bor_clamp VDD VSS EN VBP VBN VREF CMP RDY LOWB OK PG RST_N
rlowb LOWB VSS 1g
.ends bor_clamp
