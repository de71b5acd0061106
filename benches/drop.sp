drop: reset assertion on a fast supply drop
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u

* find the trip on a slow dip, hold 1.8 V for the release, then 1 V/us down to 1.2 V
vdd vdd 0 pwl(0 1.8 40u 1.8 340u 1.5 640u 1.8 820u 1.8 820.6u 1.2 830u 1.2)

.control
set num_threads=1
save v(vdd) v(rst_n) v(xdut.cmp) v(xdut.ok)
tran 20n 830u

* falling trip of this deck
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let t_trip = 0
meas tran t_trip when cmp_mid=0 fall=1 td=40u
let vtrip = 1.8 - (t_trip - 40u)*1k

* reset must be released before the drop
let rst_ratio = v(rst_n)/v(vdd)
let released = 0
meas tran released find rst_ratio at=819u

* from VDD at the trip less 50 mV to RST_N low
let t_cross = 820u + (1.8 - (vtrip - 0.05))/1e6
let rst_low = rst_ratio - 0.1
let cmp_low = v(xdut.cmp)/v(vdd) - 0.5
let ok_low = v(xdut.ok)/v(vdd) - 0.5
let t_rst_low = 0
let t_cmp_low = 0
let t_ok_low = 0
meas tran t_rst_low when rst_low=0 fall=1 td=819u
meas tran t_cmp_low when cmp_low=0 fall=1 td=819u
meas tran t_ok_low when ok_low=0 fall=1 td=819u

* failing figure when the trip, the release or the assertion is missing
let delay_us = (t_rst_low - t_cross)*1e6
if t_trip = 0 or released < 0.9 or t_rst_low = 0
  let delay_us = 1000
end
let cmp_us = (t_cmp_low - t_cross)*1e6
let ok_us = (t_ok_low - t_cross)*1e6
echo "delay_us = $&delay_us"
echo "cmp_fall_us = $&cmp_us"
echo "ok_fall_us = $&ok_us"
echo "released_frac = $&released"
.endc
.end
