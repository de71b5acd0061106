trip: static falling and rising trips
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u
.param fast=5k slow=25 pass=1
.param slow_rate={slow} rate={pass > 2.5 ? slow_rate : (pass > 1.5 ? 200 : 2k)}
.param f_hi=1.70 f_lo=1.50 r_lo=1.50 r_hi=1.75
.param t1={40u + (vdd - f_hi)/fast} t2={t1 + (f_hi - f_lo)/rate} t3={t2 + 0.02/fast}
.param t4={t3 + (r_lo - f_lo + 0.02)/fast} t5={t4 + (r_hi - r_lo)/rate} t6={t5 + 5u}

* wake at the corner supply, then through a window round each trip at the pass's rate
vdd vdd 0 pwl(0 {vdd} 40u {vdd} {t1} {f_hi} {t2} {f_lo} {t3} {f_lo - 0.02} {t4} {r_lo} {t5} {r_hi}
+ {t6} {r_hi})
.tran 100n {t6} 0 1u

.control
set num_threads=1

* pass 1: rough trips at 2 V/ms from 1.70 down to 1.50 V and from 1.50 up to 1.75 V
* passes 2 and 3: 0.2 V/ms, then the slow rate, each through a window that starts past the
* static trip and ends just beyond the last pass's trip, which a ramp always delays
* Once a pass misses a trip the windows stay as they are, so the figures print as zero.
set found = 1
foreach pass 1 2 3
  if $pass > 1 and $found = 1
    let ahead = 0.04
    let beyond = 0.005
    if $pass = 3
      let ahead = 0.012
      let beyond = 0.003
    end
    let f_hi = fall_v + ahead
    let f_lo = fall_v - beyond
    let r_lo = rise_v - ahead
    let r_hi = rise_v + beyond
    if f_hi > $vdd_start
      let f_hi = $vdd_start
    end
    if r_lo < f_lo - 0.019
      let r_lo = f_lo - 0.019
    end
    set f_hi = "$&f_hi"
    set f_lo = "$&f_lo"
    set r_lo = "$&r_lo"
    set r_hi = "$&r_hi"
    alterparam f_hi=$f_hi
    alterparam f_lo=$f_lo
    alterparam r_lo=$r_lo
    alterparam r_hi=$r_hi
    alterparam pass=$pass
    reset
  end
  save v(vdd) v(xdut.cmp)
  run
  if $pass = 1
    let vdd_start = v(vdd)[0]
    set vdd_start = "$&vdd_start"
  end
  let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
  let fall_v = 0
  let rise_v = 0
  meas tran fall_v find v(vdd) when cmp_mid=0 fall=1 td=40u
  meas tran rise_v find v(vdd) when cmp_mid=0 rise=1 td=40u
  if fall_v = 0 or rise_v = 0
    set found = 0
  end
  echo "pass $pass: falling $&fall_v V, rising $&rise_v V"
end

* static trips from the last pass
let vtrip_fall = fall_v
let vtrip_rise = rise_v
let hyst_mv = (vtrip_rise - vtrip_fall)*1000
* A missing trip prints figures that fail every trip row, the rising one too.
if $found = 0
  let vtrip_fall = 0
  let vtrip_rise = 10
  let hyst_mv = 0
end

* output edges over both windows of the last pass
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
