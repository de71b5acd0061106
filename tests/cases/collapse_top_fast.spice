* Collapse stub with known events on 0.3 us edges from 1.8 V to 0 V and back
* VDD falls from 180 us to 180.3 us and rises from 181.3 us to 181.6 us.

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* CMP low from 1.50 V down to 1.20 V up
vcmp_share cmp_share VSS pwl(0u 1 180.05u 1 180.0501u 0 181.5u 0 181.501u 1)
bcmp CMP VSS v = v(VDD)*v(cmp_share)

* POR_N low from 0.90 V down to 1.02 V up
vpor_n_share por_n_share VSS pwl(0u 1 180.15u 1 180.1501u 0 181.47u 0 181.471u 1)
bpor_n POR_N VSS v = v(VDD)*v(por_n_share)

* OK with POR_N
bok OK VSS v = v(VDD)*v(por_n_share)

* RST_N low from 1.20 V down, 0.25 from 0.84 to 0.96 V up, high at 300 us
vrst_n_share rst_n_share VSS pwl(0u 1 180.1u 1 180.1001u 0 181.44u 0 181.441u 0.25 181.46u 0.25 181.461u 0 300u 0 300.001u 1)
brst_n RST_N VSS v = v(VDD)*v(rst_n_share)

* PG low throughout
bpg PG VSS v = 0

.ends bor_top
