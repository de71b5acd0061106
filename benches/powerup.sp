powerup: ramp up from a discharged macro, hold, and a slow ramp down
.include spice/bor_top.spice
.include benches/fixture.spice
.param rate=1k en_high=1
.param en_at={1n+1-en_high} en_off={2-en_high} vref_v=0.4 clk_at=2u
.param t_top={vdd/rate} t_hold={t_top + 200u} t_end={t_hold + (vdd - 0.9)/1k}

* up from 0 V at rate, hold for the release, down at 1 V/ms to 0.9 V
* EN follows VDD, or stays low throughout with en_high=0. EN starts at 1 ns, because the
* fixture's EN source warns of a repeated time point when it starts at 0.
vdd vdd 0 pwl(0 0 {t_top} {vdd} {t_hold} {vdd} {t_end} 0.9)
* Integrate with Gear, because trapezoidal steps longer than about 20 ns ring across the fast PG
* edge and can flip the sequencer's flops.
.option method=gear
.tran 20n {t_end} 0 1u

.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(por_n) v(xdut.cmp) v(xdut.ok) v(xdut.pg)
run

* find the ramp's corners from the level and the end
let level = vecmax(v(vdd))
let points = length(time)
let t_end = time[points-1]
let t_hold = t_end - (level - 0.9)*1m
let t_top = t_hold - 200u
let rate = level/t_top
let up_from = 0.8/rate

* find the falling trip on the way down
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let t_trip = 0
meas tran t_trip when cmp_mid=0 fall=1 td=$&t_hold
let vtrip_fall = level - (t_trip - t_hold)*1k
if t_trip = 0
  let vtrip_fall = 0
end

* find the highest RST_N/VDD on the way up, from 0.8 V to that trip
let rst_ratio = v(rst_n)/(v(vdd) + 1u)
let rst_frac = 1
if vtrip_fall > 0.8
  let up_to = vtrip_fall/rate
  let rst_up = 1
  meas tran rst_up max rst_ratio from=$&up_from to=$&up_to
  let rst_frac = rst_up
end
if rst_frac < 0
  let rst_frac = 0
end

* find POR_N's last rise on the way up or in the hold, and its first fall on the way down
* Rises are taken from 0.8 V on only, because near 0 V the sign of POR_N or CMP less VDD/2
* flips on numerical noise.
let por_mid = v(por_n) - 0.5*v(vdd)
let t_por_rise = 0
let t_por_fall = 0
meas tran t_por_rise when por_mid=0 rise=last td=$&up_from to=$&t_hold
meas tran t_por_fall when por_mid=0 fall=1 td=$&t_hold
let por_rise_v = t_por_rise*rate
if por_rise_v > level
  let por_rise_v = level
end
let por_fall_v = level - (t_por_fall - t_hold)*1k
if t_por_fall = 0
  let por_fall_v = 0
end
let por_hyst_mv = (por_rise_v - por_fall_v)*1000
if t_por_rise = 0 or t_por_fall = 0
  let por_hyst_mv = 0
end

* find the highest POR_N/VDD on the way up, from 0.8 V to 20 mV below its rise
* The highest ratio can lie at the window's end, where POR_N nears its rise. Take that end by
* interpolation as well, because the last step inside the window may stop up to 1 us short.
let por_ratio = v(por_n)/(v(vdd) + 1u)
let por_frac = 1
if por_rise_v > 0.82
  let por_to = (por_rise_v - 0.02)/rate
  let por_up = 1
  let por_end = 1
  meas tran por_up max por_ratio from=$&up_from to=$&por_to
  meas tran por_end find por_ratio at=$&por_to
  let por_frac = por_up
  if por_end > por_frac
    let por_frac = por_end
  end
end
if por_frac < 0
  let por_frac = 0
end

* take the last of the CMP, OK and POR_N rises from 0.8 V to the ramp down as the release
* reference. CMP can come up with VDD below 0.8 V, and then OK or POR_N is the reference.
let ok_mid = v(xdut.ok) - 0.5*v(vdd)
let t_cmp_rise = 0
let t_ok_rise = 0
meas tran t_cmp_rise when cmp_mid=0 rise=last td=$&up_from to=$&t_hold
meas tran t_ok_rise when ok_mid=0 rise=last td=$&up_from to=$&t_hold
let t_release = t_cmp_rise
if t_ok_rise > t_release
  let t_release = t_ok_rise
end
if t_por_rise > t_release
  let t_release = t_por_rise
end

* count clock rising edges at 10 % of VDD from there to RST_N rising
* The count starts at PG's rise where that comes later, because an edge inside the wake filter's
* 4 us reaches no flop, and where the edges fall against the filter depends on the clock's phase.
let rst_mid = v(rst_n) - 0.5*v(vdd)
let pg_mid = v(xdut.pg) - 0.5*v(vdd)
let t_rst_rise = 0
let t_pg_rise = 0
if t_release > 0
  meas tran t_rst_rise when rst_mid=0 rise=1 td=$&t_release
  meas tran t_pg_rise when pg_mid=0 rise=last td=$&up_from to=$&t_hold
end
let t_count = t_release
if t_pg_rise > t_count and t_pg_rise < t_rst_rise
  let t_count = t_pg_rise
end
let clock_high = v(clk) gt 0.1*v(vdd)
let rising = (clock_high[1,points-1] - clock_high[0,points-2]) gt 0
let after_release = time[1,points-1] gt t_count
let before_rst = time[1,points-1] lt t_rst_rise
let release_edges = mean(rising*after_release*before_rst)*(points-1)
if t_release = 0 or t_rst_rise <= t_release
  let release_edges = 0
end

echo "vtrip_fall = $&vtrip_fall"
echo "rst_frac = $&rst_frac"
echo "por_rise_v = $&por_rise_v"
echo "por_fall_v = $&por_fall_v"
echo "por_hyst_mv = $&por_hyst_mv"
echo "por_frac = $&por_frac"
echo "release_edges = $&release_edges"
.endc
.end
