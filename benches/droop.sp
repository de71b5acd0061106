droop: no reset on a fast droop that stays above the window
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u
.param start_v=0 floor_v=1.66 rate=10meg fall=0 rest=0.3u

* A start_v of 0 starts from the corner supply. A fall of 0 takes the edges at rate, any other
* value is the time of each edge.
.param top_v={start_v > 0 ? start_v : vdd}
.param edge={fall > 0 ? fall : (top_v - floor_v)/rate}
.param t_droop=180u t_end={t_droop + 2*edge + rest + 100u}

* release reset at the starting level, droop to floor_v, rest, return and hold
vtop top 0 {start_v > 0 ? start_v : vdd}
vdd vdd top pwl(0 0 {t_droop} 0 {t_droop + edge} {floor_v - top_v} {t_droop + edge + rest}
+ {floor_v - top_v} {t_droop + 2*edge + rest} 0)
* Step near 40 ns for 1 us from each edge, because the monitor's fast path reads the edge's
* slope. Each corner of these flat sources is a breakpoint. Elsewhere steps reach 1 us, and Gear
* keeps the fast PG edge from ringing into the sequencer's flops.
vgrid_fall grid_fall 0 pwl(0n 0 40n 0 80n 0 120n 0 160n 0 200n 0 240n 0 280n 0 320n 0 360n 0 400n 0 440n 0 480n 0
+ 520n 0 560n 0 600n 0 640n 0 680n 0 720n 0 760n 0 800n 0 840n 0 880n 0 920n 0 960n 0
+ 1000n 0) td={t_droop}
vgrid_return grid_return 0 pwl(0n 0 40n 0 80n 0 120n 0 160n 0 200n 0 240n 0 280n 0 320n 0 360n 0 400n 0 440n 0 480n 0
+ 520n 0 560n 0 600n 0 640n 0 680n 0 720n 0 760n 0 800n 0 840n 0 880n 0 920n 0 960n 0
+ 1000n 0) td={t_droop + edge + rest}
.option method=gear
.tran 20n {t_end} 0 1u

.control
set num_threads=1
save v(vdd) v(rst_n) v(por_n)
run
let points = length(time)
let t_end = time[points-1]
let t_droop = 180u

* check reset released before the droop
let rst_ratio = v(rst_n)/(v(vdd) + 1u)
let por_ratio = v(por_n)/(v(vdd) + 1u)
let t_check = t_droop - 1u
let released = 0
meas tran released find rst_ratio at=$&t_check

* lowest RST_N/VDD and POR_N/VDD from the droop to 100 us after the return
let rst_min = 0
let por_min = 0
meas tran rst_min min rst_ratio from=$&t_droop to=$&t_end
meas tran por_min min por_ratio from=$&t_droop to=$&t_end
let hold_min = rst_min
if por_min < hold_min
  let hold_min = por_min
end

* failing figure when reset was not released before the droop
if released < 0.9
  let hold_min = 0
end
echo "released_frac = $&released"
echo "rst_min = $&rst_min"
echo "por_min = $&por_min"
echo "hold_min = $&hold_min"
.endc
.end
