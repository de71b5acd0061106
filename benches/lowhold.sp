lowhold: reset held at a steady low rail
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=1u en_off=1 vref_v=0.4 clk_at=2u

* 1.2, 1.3, 1.4 and 1.5 V for five clock periods each, 10 us steps between, then the corner
* supply, where reset must be released so that a dead macro cannot pass
vdd vdd 0 pwl(0 1.2 156.25u 1.2 166.25u 1.3 322.5u 1.3 332.5u 1.4 488.75u 1.4 498.75u 1.5 655u 1.5
+ 665u {vdd} 860u {vdd})
.tran 20n 860u 0 1u

.control
set num_threads=1
save v(vdd) v(rst_n) v(xdut.pg) v(xdut.ok) v(xdut.cmp)
run

* highest RST_N/VDD over all four levels
let rst_ratio = v(rst_n)/v(vdd)
let pg_ratio = v(xdut.pg)/v(vdd)
meas tran rst_frac max rst_ratio from=0 to=655u
meas tran pg_frac max pg_ratio from=0 to=655u

* release at the corner supply
meas tran released_frac find rst_ratio at=855u
if released_frac < 0.9
  let rst_frac = 1
end
echo "rst_frac = $&rst_frac"
echo "released_frac = $&released_frac"
echo "pg_frac = $&pg_frac"
.endc
.end
