* Monitor stub that never releases

.subckt bor_por VDD VSS LOWB POR_N

* POR_N low throughout
vpor_n_share por_n_share VSS 0
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)
blowb LOWB VSS v = v(VDD)*v(por_n_share)

* known supply current
imon VDD VSS 30n

.ends bor_por

* LOWB load, ports only
.subckt bor_clamp VDD VSS EN VBP VBN VREF CMP RDY LOWB OK PG RST_N
rlowb LOWB VSS 1g
.ends bor_clamp
