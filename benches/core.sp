core: static input-referred hysteresis of the comparator core
* slow rate in V/s
.param vinn=0.4 en_at=1u settle=30u slow=20
.param pass=1 slow_rate={slow} rate={pass > 2.5 ? slow_rate : (pass > 1.5 ? 200 : 2k)}
.param r_lo=0.38 r_hi=0.42 f_hi=0.42 f_lo=0.38 v_rest=0.38
.param t1={settle + 5u} t2={t1 + (r_hi - r_lo)/rate} t3={t2 + 1u} t4={t3 + 5u}
.param t5={t4 + (f_hi - f_lo)/rate} t6={t5 + 2u}

* core under test, biased by the macro's reference and loaded by the clamp
xbias vdd 0 en vbp vbn bor_bias
xdut vdd 0 en inp inn vbp out bor_cmp
xclamp vdd 0 en vbp vbn inn out 0 vdd ok pg rst_n bor_clamp

vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 {en_at} 0 {en_at + 20n} {vdd})
ren en_s en 10k
vinn inn_s 0 {vinn}
rinn inn_s inn 10k

* park below both trips while the bias starts, then up through one window and down through the other
vinp inp_s 0 pwl(0 {v_rest} {settle} {v_rest} {settle + 1u} {r_lo} {t1} {r_lo} {t2} {r_hi} {t3} {f_hi}
+ {t4} {f_hi} {t5} {f_lo} {t6} {f_lo})
rinp inp_s inp 10k
.tran 50n {t6} 0 200n

.control
set num_threads=1

* pass 1: 2 mV/us from 0.38 to 0.42 V and back
* passes 2 and 3: 0.2 mV/us, then the slow rate, each through a window that starts ahead of
* the static trip and ends just past the last pass's trip, which a ramp always delays
* Once a pass misses a trip the windows stay as they are, so the figures print as zero.
set found = 1
foreach pass 1 2 3
  if $pass > 1 and $found = 1
    let ahead = 0.012
    let beyond = 0.001
    if $pass = 3
      let ahead = 0.004
      let beyond = 0.0004
    end
    let r_lo = rise_v - ahead
    let r_hi = rise_v + beyond
    let f_hi = fall_v + ahead
    let f_lo = fall_v - beyond
    set r_lo = "$&r_lo"
    set r_hi = "$&r_hi"
    set f_hi = "$&f_hi"
    set f_lo = "$&f_lo"
    alterparam r_lo=$r_lo
    alterparam r_hi=$r_hi
    alterparam f_hi=$f_hi
    alterparam f_lo=$f_lo
    alterparam pass=$pass
    reset
  end
  save v(inp) v(out) v(vdd)
  run
  let out_mid = v(out) - 0.5*v(vdd)
  let rise_v = 0
  let fall_v = 0
  meas tran rise_v find v(inp) when out_mid=0 cross=1 td=35u
  meas tran fall_v find v(inp) when out_mid=0 cross=2 td=35u
  if rise_v = 0 or fall_v = 0
    set found = 0
  end
  echo "pass $pass: rising $&rise_v V, falling $&fall_v V"
end

let hyst_mv = (rise_v - fall_v)*1000
if $found = 0
  let hyst_mv = 0
end
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hyst_mv = $&hyst_mv"
.endc
.end
