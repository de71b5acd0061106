okfall: OK's fall on a fast supply drop
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u
.param t_bottom={40u + (vdd - 1.1)/1k} t_back={t_bottom + (vdd - 1.1)/10k}
.param t_drop={t_back + 200u} t_low={t_drop + (vdd - 0.9)/1meg} t_end={t_low + 20u}

* find OK's falling threshold on a slow dip to 1.1 V, return at 10 V/ms and hold the supply
* while OK rises and reset is released, then fall at 1 V/us to 0.9 V
* The dip ends at 1.1 V because OK's threshold lies as low as 1.21 V (ff_hot).
vdd vdd 0 pwl(0 {vdd} 40u {vdd} {t_bottom} 1.1 {t_back} {vdd} {t_drop} {vdd} {t_low} 0.9 {t_end} 0.9)
.tran 20n {t_end} 0 1u

.control
set num_threads=1
save v(vdd) v(rst_n) v(xdut.ok)
run
let level = v(vdd)[0]
let t_bottom = 40u + (level - 1.1)/1k
let t_drop = t_bottom + (level - 1.1)/10k + 200u
let t_check = t_drop - 1u
let ok_ratio = v(xdut.ok)/v(vdd)
let rst_ratio = v(rst_n)/v(vdd)
let ok_mid = v(xdut.ok) - 0.5*v(vdd)

* check OK high before the dip
meas tran ok_start find ok_ratio at=39u

* find OK's threshold on the way down
let t_ok_thr = 0
meas tran t_ok_thr when ok_mid=0 fall=1 from=40u to=$&t_bottom
let ok_thr_v = level - (t_ok_thr - 40u)*1k
if t_ok_thr = 0
  let ok_thr_v = 0
end

* check OK high and reset released before the drop
meas tran ok_back find ok_ratio at=$&t_check
meas tran released find rst_ratio at=$&t_check

* time OK's fall from VDD passing its threshold
let t_cross = t_drop + (level - ok_thr_v)/1meg
let t_ok_low = 0
meas tran t_ok_low when ok_mid=0 fall=1 td=$&t_check
let ok_us = (t_ok_low - t_cross)*1e6

* fail a missing threshold, release or edge
if t_ok_thr = 0 or ok_start < 0.9 or ok_back < 0.9 or released < 0.9 or t_ok_low = 0
  let ok_us = 1000
end
echo "ok_thr_v = $&ok_thr_v"
echo "t_cross = $&t_cross"
echo "ok_start_frac = $&ok_start"
echo "ok_back_frac = $&ok_back"
echo "released_frac = $&released"
echo "ok_fall_us = $&ok_us"
.endc
.end
