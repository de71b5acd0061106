collapse: supply collapse and return
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u
.param floor_v=0 rest=1u fall=0

* A fall of 0 takes the edges at 1 V/us, any other value is the time of each edge.
.param edge={fall > 0 ? fall : (vdd - floor_v)/1meg}
.param t_fall=180u t_bottom={t_fall + edge}
.param t_top={t_bottom + rest + edge} t_end={t_top + 180u}

* release reset at the corner supply, fall to floor_v, rest, return and hold for the next release
* ngspice reads floor as its function, so the bottom is floor_v.
vdd vdd 0 pwl(0 {vdd} {t_fall} {vdd} {t_bottom} {floor_v} {t_bottom + rest} {floor_v} {t_top} {vdd} {t_end} {vdd})
* Step near 40 ns through the fall and the return, because longer steps move the assertion on the
* 1 V/us fall by up to 45 mV. Each corner of these flat sources is a breakpoint. Elsewhere steps
* reach 1 us, and Gear keeps the fast PG edge from ringing into the sequencer's flops.
vgrid_fall grid_fall 0 pwl(0n 0 40n 0 80n 0 120n 0 160n 0 200n 0 240n 0 280n 0 320n 0 360n 0 400n 0 440n 0 480n 0
+ 520n 0 560n 0 600n 0 640n 0 680n 0 720n 0 760n 0 800n 0 840n 0 880n 0 920n 0 960n 0
+ 1000n 0 1040n 0 1080n 0 1120n 0 1160n 0 1200n 0 1240n 0 1280n 0 1320n 0 1360n 0 1400n 0
+ 1440n 0 1480n 0 1520n 0 1560n 0 1600n 0 1640n 0 1680n 0 1720n 0 1760n 0 1800n 0 1840n 0
+ 1880n 0 1920n 0 1960n 0 2000n 0 2040n 0 2080n 0 2120n 0 2160n 0 2200n 0) td={t_fall}
vgrid_return grid_return 0 pwl(0n 0 40n 0 80n 0 120n 0 160n 0 200n 0 240n 0 280n 0 320n 0 360n 0 400n 0 440n 0 480n 0
+ 520n 0 560n 0 600n 0 640n 0 680n 0 720n 0 760n 0 800n 0 840n 0 880n 0 920n 0 960n 0
+ 1000n 0 1040n 0 1080n 0 1120n 0 1160n 0 1200n 0 1240n 0 1280n 0 1320n 0 1360n 0 1400n 0
+ 1440n 0 1480n 0 1520n 0 1560n 0 1600n 0 1640n 0 1680n 0 1720n 0 1760n 0 1800n 0 1840n 0
+ 1880n 0 1920n 0 1960n 0 2000n 0 2040n 0 2080n 0 2120n 0 2160n 0 2200n 0) td={t_bottom + rest}
.option method=gear
.tran 20n {t_end} 0 1u

.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(por_n) v(xdut.cmp) v(xdut.ok) v(xdut.pg)
run
let level = v(vdd)[0]
let lowest = vecmin(v(vdd))
let t_fall = 180u

* bottom of the fall, where VDD first comes within 1 mV of its lowest
let near_bottom = lowest + 1m
let t_bottom = t_fall
meas tran t_bottom when v(vdd)=$&near_bottom fall=1 td=$&t_fall

* check reset released before the fall
let rst_ratio = v(rst_n)/(v(vdd) + 1u)
let t_check = t_fall - 1u
let released = 0
meas tran released find rst_ratio at=$&t_check

* find VDD where RST_N and POR_N first fall below 10 % of VDD on the way down
let rst_low = v(rst_n) - 0.1*v(vdd)
let por_low = v(por_n) - 0.1*v(vdd)
let t_rst_low = 0
let t_por_low = 0
meas tran t_rst_low when rst_low=0 fall=1 td=$&t_fall to=$&t_bottom
meas tran t_por_low when por_low=0 fall=1 td=$&t_fall to=$&t_bottom
let assert_v = 0
let por_low_v = 0
if t_rst_low > 0
  meas tran assert_v find v(vdd) at=$&t_rst_low
end
if t_por_low > 0
  meas tran por_low_v find v(vdd) at=$&t_por_low
end

* flag RST_N below 10 % of VDD at any point from the fall on
let below = v(rst_n) lt 0.1*v(vdd)
let after_fall = time ge t_fall
let asserted = vecmax(below*after_fall)

* open the return window at the bottom, or where VDD is back at 0.8 V
let t_from = t_bottom
if lowest < 0.8
  meas tran t_from when v(vdd)=0.8 rise=1 td=$&t_bottom
end

* take the last of the CMP, OK and POR_N rises in that window as the release reference
* Rises are taken from 0.8 V on only, because near 0 V the sign of each signal less VDD/2
* flips on numerical noise. A CMP that never fell leaves OK or POR_N as the reference.
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let ok_mid = v(xdut.ok) - 0.5*v(vdd)
let por_mid = v(por_n) - 0.5*v(vdd)
let t_cmp_rise = 0
let t_ok_rise = 0
let t_por_rise = 0
meas tran t_cmp_rise when cmp_mid=0 rise=last td=$&t_from
meas tran t_ok_rise when ok_mid=0 rise=last td=$&t_from
meas tran t_por_rise when por_mid=0 rise=last td=$&t_from
let t_release = t_cmp_rise
if t_ok_rise > t_release
  let t_release = t_ok_rise
end
if t_por_rise > t_release
  let t_release = t_por_rise
end

* find the highest RST_N/VDD on the return up to the reference
let return_frac = 1
if t_release > 0
  let return_max = 1
  meas tran return_max max rst_ratio from=$&t_from to=$&t_release
  let return_frac = return_max
end
if return_frac < 0
  let return_frac = 0
end

* count clock rising edges at 10 % of VDD from the reference to RST_N rising
* The count starts at PG's rise where that comes later, because an edge inside the wake filter's
* 4 us reaches no flop, and where the edges fall against the filter depends on the clock's phase.
let rst_mid = v(rst_n) - 0.5*v(vdd)
let pg_mid = v(xdut.pg) - 0.5*v(vdd)
let t_rst_rise = 0
let t_pg_rise = 0
if t_release > 0
  meas tran t_rst_rise when rst_mid=0 rise=1 td=$&t_release
  meas tran t_pg_rise when pg_mid=0 rise=last td=$&t_from
end
let t_count = t_release
if t_pg_rise > t_count and t_pg_rise < t_rst_rise
  let t_count = t_pg_rise
end
let clock_high = v(clk) gt 0.1*v(vdd)
let points = length(clock_high)
let rising = (clock_high[1,points-1] - clock_high[0,points-2]) gt 0
let after_release = time[1,points-1] gt t_count
let before_rst = time[1,points-1] lt t_rst_rise
let release_edges = mean(rising*after_release*before_rst)*(points-1)
if t_release = 0 or t_rst_rise <= t_release
  let release_edges = 0
end

* print failing figures when reset was not released before the fall
if released < 0.9
  let assert_v = 0
  let return_frac = 1
  let release_edges = 0
  let asserted = 0
end
echo "released_frac = $&released"
echo "assert_v = $&assert_v"
echo "asserted = $&asserted"
echo "return_frac = $&return_frac"
echo "release_edges = $&release_edges"
echo "por_low_v = $&por_low_v"

* write the waveform for the datasheet
wrdata collapse_wave.txt v(vdd) v(xdut.cmp) v(por_n) v(rst_n)
.endc
.end
