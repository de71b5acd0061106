ripple: comparator output under supply ripple just above the trip
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u
.param level=1.5 ripple_on=0
.param t_level={40u + (vdd - level)/1k} t_stop={80u + (vdd - level)/1k + 20u*ripple_on}
* Step at most 1 us on the ramp and 5 ns under the ripple.
.param t_step={20n - 15n*ripple_on} t_max={ripple_on > 0.5 ? t_step : 1u}

* 1 V/ms from the corner supply to the level, settle, then 25 mV of 10 MHz ripple
vdd_ramp vdd_base 0 pwl(0 {vdd} 40u {vdd} {t_level} {level})
vdd_ripple vdd vdd_base sin(0 {0.025*ripple_on} 10meg {80u + (vdd - level)/1k})
.tran {t_step} {t_stop} 0 {t_max}

.control
set num_threads=1

* first pass: falling trip of this deck
save v(vdd) v(xdut.cmp)
run
let level = v(vdd)[0]
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let t_trip = 0
meas tran t_trip when cmp_mid=0 fall=1 td=40u
let vtrip_fall = level - (t_trip - 40u)*1k
echo "vtrip_fall = $&vtrip_fall"
let target = vtrip_fall + 0.03
let t_start = 80u + (level - target)/1k
set target = "$&target"
set t_start = "$&t_start"
set trip_found = "$&t_trip"

* second pass: settle 30 mV above it and apply the ripple
alterparam level=$target
alterparam ripple_on=1
reset
save v(vdd) v(xdut.cmp)
run
let high = (v(xdut.cmp) - 0.5*v(vdd)) gt 0
let length_all = length(high)
let steps = high[1,length_all-1] - high[0,length_all-2]
let counted = time[1,length_all-1] gt $t_start
let toggles = mean(abs(steps)*counted)*(length_all-1)
if $trip_found = 0
  let toggles = 1000
end
echo "toggles = $&toggles"
.endc
.end
