model: static falling and rising trips of the macro or of its model
.param fast=5k slow=25 pass=1
.param slow_rate={slow} rate={pass > 2.5 ? slow_rate : (pass > 1.5 ? 200 : 2k)}
.param f_hi=1.70 f_lo=1.50 r_lo=1.50 r_hi=1.75
.param t1={40u + (vdd - f_hi)/fast} t2={t1 + (f_hi - f_lo)/rate} t3={t2 + 0.02/fast}
.param t4={t3 + (r_lo - f_lo + 0.02)/fast} t5={t4 + (r_hi - r_lo)/rate} t6={t5 + 5u}

* EN, reference and code 4 through 10 kOhm
ven en_s 0 pwl(0 0 5u 0 5.02u {vdd})
ren en_s en 10k
vref_s vref_s 0 0.4
rvref vref_s vref 10k
btrim2 trim2_s 0 v = v(vdd)
rtrim2 trim2_s trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* wake at the corner supply, then through a window round each trip at the pass's rate
vdd vdd 0 pwl(0 {vdd} 40u {vdd} {t1} {f_hi} {t2} {f_lo} {t3} {f_lo - 0.02} {t4} {r_lo} {t5} {r_hi}
+ {t6} {r_hi})
.tran 100n {t6} 0 1u

.control
set num_threads=1

* pass 1 at 2 V/ms, pass 2 at 0.2 V/ms and pass 3 at the slow rate, each through a window that
* starts ahead of the trip found and ends just beyond it, since a ramp always delays the trip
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
  save v(vdd) v(cmp)
  run
  let cmp_mid = v(cmp) - 0.5*v(vdd)
  let fall_v = 0
  let rise_v = 0
  meas tran fall_v find v(vdd) when cmp_mid=0 fall=1 td=40u
  meas tran rise_v find v(vdd) when cmp_mid=0 rise=1 td=40u
  if fall_v = 0 or rise_v = 0
    set found = 0
  end
  echo "pass $pass: falling $&fall_v V, rising $&rise_v V"
end

if $found = 0
  let fall_v = 0
  let rise_v = 0
end
echo "trip_fall = $&fall_v"
echo "trip_rise = $&rise_v"
.endc
.end
