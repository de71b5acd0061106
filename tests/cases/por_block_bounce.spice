* Monitor stub that chatters on the way up and falls twice

.subckt bor_por VDD VSS LOWB POR_N

* POR_N high from 1.20 to 1.22 V, again from 1.30 V up, low from 1.25 V down, high 1.20 to 1.10 V
vpor_n_share por_n_share VSS pwl(0u 0 1200u 0 1200.001u 1 1220u 1 1220.001u 0 1300u 0 1300.001u 1 2400u 1 2400.001u 0 2450u 0 2450.001u 1 2550u 1 2550.001u 0)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)
blowb LOWB VSS v = v(VDD)*v(por_n_share)

* known supply current
imon VDD VSS 60n

.ends bor_por

* LOWB load, ports only
.subckt bor_clamp VDD VSS EN VBP VBN VREF CMP RDY LOWB OK PG RST_N
rlowb LOWB VSS 1g
.ends bor_clamp
