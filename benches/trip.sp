trip: falling and rising trip on a slow ramp
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u

* wake at 1.8 V, then 1.80 to 1.50 to 1.80 V at 1 V/ms
vdd vdd 0 pwl(0 1.8 40u 1.8 340u 1.5 640u 1.8)

.control
set num_threads=1
save v(vdd) v(xdut.cmp)
tran 20n 640u

* trips at the comparator output's mid-supply crossings
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let t_fall = 0
let t_rise = 0
meas tran t_fall when cmp_mid=0 fall=1 td=40u
meas tran t_rise when cmp_mid=0 rise=1 td=340u
let vtrip_fall = 0
let vtrip_rise = 0
if t_fall > 0
  let vtrip_fall = 1.8 - (t_fall - 40u)*1k
end
if t_rise > 0
  let vtrip_rise = 1.5 + (t_rise - 340u)*1k
end
let hyst_mv = (vtrip_rise - vtrip_fall)*1000
if t_fall = 0 or t_rise = 0
  let hyst_mv = 0
end

* count output edges over both ramps
let high = cmp_mid gt 0
let length_all = length(high)
let steps = high[1,length_all-1] - high[0,length_all-2]
let late = time[1,length_all-1] gt 40u
let edges = mean(abs(steps)*late)*(length_all-1)

echo "vtrip_fall = $&vtrip_fall"
echo "vtrip_rise = $&vtrip_rise"
echo "hyst_mv = $&hyst_mv"
echo "edges = $&edges"
.endc
.end
