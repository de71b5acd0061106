trip: falling and rising trip on a slow ramp
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u
.param t_bottom={40u + (vdd - 1.5)/1k} t_end={40u + 2*(vdd - 1.5)/1k}

* wake at the corner supply, then down to 1.50 V and back at 1 V/ms
vdd vdd 0 pwl(0 {vdd} 40u {vdd} {t_bottom} 1.5 {t_end} {vdd})
.tran 20n {t_end}

.control
set num_threads=1
save v(vdd) v(xdut.cmp)
run
let level = v(vdd)[0]
let t_bottom = 40u + (level - 1.5)/1k

* trips at the comparator output's mid-supply crossings
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let t_fall = 0
let t_rise = 0
meas tran t_fall when cmp_mid=0 fall=1 td=40u
meas tran t_rise when cmp_mid=0 rise=1 td=$&t_bottom
let vtrip_fall = 0
let vtrip_rise = 0
if t_fall > 0
  let vtrip_fall = level - (t_fall - 40u)*1k
end
if t_rise > 0
  let vtrip_rise = 1.5 + (t_rise - t_bottom)*1k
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
