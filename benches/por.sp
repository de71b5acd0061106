por: supply monitor thresholds and current
* monitor on its own supply branch, so that i(vmon) is the monitor alone
vmon vdd vdd_mon 0
xdut vdd_mon 0 lowb por_n bor_por

* LOWB load, the clamp parked with EN low
xclamp vdd 0 0 vdd 0 0 0 0 lowb ok pg rst_n bor_clamp

* POR_N load, hd buffer input and wire, from a copy of VDD
edrv vdd_drv 0 vdd 0 1
xload por_n 0 0 vdd_drv vdd_drv por_load sky130_fd_sc_hd__buf_4
cwire_por por_n 0 50f

* 0 V up to the corner supply at 1 V/ms, hold 50 us, down to 0.7 V at 1 V/ms
.param t_top={vdd/1k} t_hold={t_top + 50u} t_end={t_hold + (vdd - 0.7)/1k}
vdd vdd 0 pwl(0 0 {t_top} {vdd} {t_hold} {vdd} {t_end} 0.7)
.tran 100n {t_end} 0 100n

.control
set num_threads=1
save v(vdd) v(por_n) i(vmon)
run

* find the ramp's corners from the level and the end
let level = vecmax(v(vdd))
let points = length(time)
let t_end = time[points-1]
let t_hold = t_end - (level - 0.7)*1m
let t_top = t_hold - 50u

* find POR_N's last rise on the way up and its first fall on the way down
* Rises are taken from 0.8 V on only, because near 0 V the sign of POR_N less VDD/2 flips on
* numerical noise.
let por_mid = v(por_n) - 0.5*v(vdd)
let t_rise = 0
let t_fall = 0
meas tran t_rise when por_mid=0 rise=last td=0.8m to=$&t_hold
meas tran t_fall when por_mid=0 fall=1 td=$&t_hold
let por_rise_v = t_rise*1k
if por_rise_v > level
  let por_rise_v = level
end
let por_fall_v = level - (t_fall - t_hold)*1k
if t_fall = 0
  let por_fall_v = 0
end
let por_hyst_mv = (por_rise_v - por_fall_v)*1000
if t_rise = 0 or t_fall = 0
  let por_hyst_mv = 0
end

* take the monitor's current at the corner supply, settled, during the hold
let t_from = t_top + 20u
let idd = 1
meas tran idd avg i(vmon) from=$&t_from to=$&t_hold
let idd_na = idd*1e9
if t_rise = 0 or idd_na < 0
  let idd_na = 1000
end

echo "por_rise_v = $&por_rise_v"
echo "por_fall_v = $&por_fall_v"
echo "por_hyst_mv = $&por_hyst_mv"
echo "idd_na = $&idd_na"
.endc
.end
