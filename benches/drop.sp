drop: reset assertion on a fast supply drop
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u
.param t_bottom={40u + (vdd - 1.5)/1k} t_back={t_bottom + (vdd - 1.5)/10k}
.param floor_v=1.2 below_trip=0
.param t_drop={t_back + 180u} t_low={t_drop + (vdd - floor_v)/1meg} t_end={t_drop + 10u}

* find the trip on a slow dip from the corner supply, return, hold while reset is released,
* then fall at 1 V/us to the floor and stay there
vramp ramp 0 pwl(0 {vdd} 40u {vdd} {t_bottom} 1.5 {t_back} {vdd} {t_drop} {vdd} {t_low} {floor_v}
+ {t_end} {floor_v})

* A below_trip above 0 stops the fall that far below the falling trip that this deck finds,
* in place of floor_v. VDD is tracked while CMP is high on the slow dip and held from its fall.
ctrip trip 0 1p
rtrip trip 0 1T
btrack 0 trip i = (time < t_bottom && v(xdut.cmp) > 0.5*v(vdd)) ? 1e-4*(v(vdd) - v(trip)) : 0
bvdd vdd 0 v = (below_trip > 0 && time > t_drop) ? max(v(ramp), v(trip) - below_trip) : v(ramp)
* Step near 40 ns from the drop on, because longer steps move the reset's timing on the 1 V/us
* fall by up to 50 ns. Each corner of this flat source, repeated to the end, is a breakpoint.
* Elsewhere steps reach 1 us.
vgrid grid 0 pwl(0 0 40n 0) r=0 td={t_drop}
.tran 20n {t_end} 0 1u

.control
set num_threads=1
save v(vdd) v(rst_n) v(xdut.cmp) v(xdut.ok) v(trip)
run
let level = v(vdd)[0]
let t_drop = 40u + 1.1*(level - 1.5)/1k + 180u

* falling trip of this deck
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let t_trip = 0
meas tran t_trip when cmp_mid=0 fall=1 td=40u
let vtrip = level - (t_trip - 40u)*1k

* reset must be released before the drop
let rst_ratio = v(rst_n)/v(vdd)
let t_check = t_drop - 1u
let released = 0
meas tran released find rst_ratio at=$&t_check

* from VDD at the trip less 50 mV to RST_N low
let t_cross = t_drop + (level - (vtrip - 0.05))/1e6
let rst_low = rst_ratio - 0.1
let cmp_low = v(xdut.cmp)/v(vdd) - 0.5
let ok_low = v(xdut.ok)/v(vdd) - 0.5
let t_rst_low = 0
let t_cmp_low = 0
let t_ok_low = 0
meas tran t_rst_low when rst_low=0 fall=1 td=$&t_check
meas tran t_cmp_low when cmp_low=0 fall=1 td=$&t_check
meas tran t_ok_low when ok_low=0 fall=1 td=$&t_check

* VDD at the end, the floor that the fall reached
let points = length(time)
let floor_end = v(vdd)[points-1]
let below_mv = (vtrip - floor_end)*1000

* failing figure when the trip, the release or the assertion is missing
let delay_us = (t_rst_low - t_cross)*1e6
if t_trip = 0 or released < 0.9 or t_rst_low = 0
  let delay_us = 1000
end
let cmp_us = (t_cmp_low - t_cross)*1e6
let ok_us = (t_ok_low - t_cross)*1e6
if t_trip = 0 or released < 0.9 or t_cmp_low = 0
  let cmp_us = 1000
end
if t_ok_low = 0
  let ok_us = 1000
end
echo "delay_us = $&delay_us"
echo "cmp_fall_us = $&cmp_us"
echo "ok_fall_us = $&ok_us"
echo "released_frac = $&released"
echo "floor_end_v = $&floor_end"
echo "floor_below_mv = $&below_mv"
.endc
.end
