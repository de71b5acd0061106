ripple: comparator output under supply ripple just above the trip
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u
.param level=1.8 ripple_on=0

* 1 V/ms from 1.80 V to the level, settle, then 25 mV of 10 MHz ripple
vdd_ramp vdd_base 0 pwl(0 1.8 40u 1.8 {40u+(1.8-level)/1k} {level})
vdd_ripple vdd vdd_base sin(0 {0.025*ripple_on} 10meg {80u+(1.8-level)/1k})

.control
set num_threads=1

* first pass: falling trip of this deck
alterparam level=1.5
reset
save v(vdd) v(xdut.cmp)
tran 20n 340u
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let t_trip = 0
meas tran t_trip when cmp_mid=0 fall=1 td=40u
let vtrip_fall = 1.8 - (t_trip - 40u)*1k
echo "vtrip_fall = $&vtrip_fall"
let target = vtrip_fall + 0.03
let t_start = 80u + (1.8 - target)/1k
let t_stop = t_start + 20u
set target = "$&target"
set t_start = "$&t_start"
set t_stop = "$&t_stop"
set trip_found = "$&t_trip"

* second pass: settle 30 mV above it and apply the ripple
alterparam level=$target
alterparam ripple_on=1
reset
save v(vdd) v(xdut.cmp)
tran 5n $t_stop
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
