lowrail: reset held between 1.2 V and the falling trip
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=1u en_off=1 vref_v=0.4 clk_at=2u
.param t_peak={vdd/1k} t_end={t_peak + (vdd - 1.2)/1k}

* 0 V to the corner supply and back to 1.2 V at 1 V/ms, enabled throughout
vdd vdd 0 pwl(0 0 {t_peak} {vdd} {t_end} 1.2)
.tran 20n {t_end} 0 200n

.control
set num_threads=1
save v(vdd) v(rst_n) v(xdut.cmp) v(xdut.ok) v(xdut.pg)
run
let level = vecmax(v(vdd))
let t_peak = level*1m
let t_end = t_peak + (level - 1.2)*1m

* falling trip of this deck, on the way down
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let t_trip = 0
meas tran t_trip when cmp_mid=0 fall=1 td=$&t_peak
let vtrip = level - (t_trip - t_peak)*1k

* windows: up from 1.2 V to the trip, down from the trip less 2 mV to 1.2 V
let up_from = 1.2m
let up_to = vtrip*1m
let down_from = t_peak + (level - (vtrip - 0.002))*1m
let down_to = t_end
if t_trip = 0
  let up_to = t_peak
  let down_from = t_peak
end

* highest ratios to VDD in both windows
let rst_ratio = v(rst_n)/(v(vdd) + 1m)
let pg_ratio = v(xdut.pg)/(v(vdd) + 1m)
let cmp_ratio = v(xdut.cmp)/(v(vdd) + 1m)
meas tran rst_up max rst_ratio from=$&up_from to=$&up_to
meas tran rst_down max rst_ratio from=$&down_from to=$&down_to
meas tran pg_up max pg_ratio from=$&up_from to=$&up_to
meas tran pg_down max pg_ratio from=$&down_from to=$&down_to
meas tran cmp_up max cmp_ratio from=$&up_from to=$&up_to
meas tran cmp_down max cmp_ratio from=$&down_from to=$&down_to
let rst_frac = rst_up
let pg_frac = pg_up
let cmp_frac = cmp_up
if rst_down > rst_frac
  let rst_frac = rst_down
end
if pg_down > pg_frac
  let pg_frac = pg_down
end
if cmp_down > cmp_frac
  let cmp_frac = cmp_down
end
if t_trip = 0
  let rst_frac = 1
  let pg_frac = 1
end

* OK for good: its last rise on the way up below the trip, and its first fall on the way down
let ok_mid = v(xdut.ok) - 0.5*v(vdd)
let t_ok_rise = 0
let t_ok_fall = 0
meas tran t_ok_rise when ok_mid=0 rise=last td=0 to=$&up_to
meas tran t_ok_fall when ok_mid=0 fall=1 td=$&t_peak
let ok_rise_v = t_ok_rise*1k
let ok_fall_v = level - (t_ok_fall - t_peak)*1k
if t_ok_fall = 0
  let ok_fall_v = 0
end

* highest VDD below the trip at which CMP is still falsely high on the way up
let cmp_high = (v(xdut.cmp) - 0.5*v(vdd)) gt 0
let up_window = (time gt 0.5m) * (time lt up_to)
let cmp_false_v = vecmax(cmp_high*up_window*v(vdd))

* margin of OK's rise over it
let ok_margin_v = ok_rise_v - cmp_false_v
if t_ok_rise = 0 or t_trip = 0
  let ok_margin_v = -1
end

echo "vtrip_fall = $&vtrip"
echo "rst_frac = $&rst_frac"
echo "pg_frac = $&pg_frac"
echo "cmp_frac = $&cmp_frac"
echo "ok_rise_v = $&ok_rise_v"
echo "ok_fall_v = $&ok_fall_v"
echo "cmp_false_v = $&cmp_false_v"
echo "ok_margin_v = $&ok_margin_v"
.endc
.end
