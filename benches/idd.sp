idd: supply current enabled and in power-down
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=300u vref_v=0.4 clk_at=2u

vdd vdd 0 {vdd}

.control
set num_threads=1
save v(vdd) i(vdd) v(rst_n)
* Step at most 200 ns, because 1 us steps raised the means by up to 0.2 %.
tran 20n 420u 0 200n

* means over two whole clock periods, released and in power-down
let idd = -i(vdd)
meas tran active avg idd from=200u to=262.5u
meas tran pd avg idd from=350u to=412.5u
meas tran released find v(rst_n) at=200u
let active_ua = active*1e6
let pd_na = pd*1e9
let released_frac = released/v(vdd)[0]
if released_frac < 0.9
  let active_ua = 1000
end
echo "active_ua = $&active_ua"
echo "pd_na = $&pd_na"
echo "released_frac = $&released_frac"
.endc
.end
