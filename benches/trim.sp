trim: static falling trip at every trim code
.include spice/bor_top.spice
.include benches/fixture.spice
* Hold CLK low for the whole run. The sequencer only follows CMP, and its clock edges would
* triple the run time without moving a trip.
.param en_at=5u en_off=1 vref_v=0.4 clk_at=1
.param fast=5k slow=25 pass=1
.param slow_rate={slow} rate={pass > 2.5 ? slow_rate : (pass > 1.5 ? 200 : 2k)}
.param f_hi=1.70 f_lo=1.46
.param f_top={min(f_hi, vdd)} t1={41u + (vdd - f_top)/fast} t2={t1 + (f_top - f_lo)/rate}
.param t3={t2 + 2u}

* wake at the corner supply, then down through a window round the trip at the pass's rate
vdd vdd 0 pwl(0 {vdd} 40u {vdd} {t1} {f_top} {t2} {f_lo} {t3} {f_lo})
.tran 500n {t3} 0 1u

.control
set num_threads=1

* pass 1: rough trip at 2 V/ms from 1.70 down to 1.46 V
* passes 2 and 3: 0.2 V/ms, then the slow rate, each through a window that starts past the
* static trip and ends just beyond the last pass's trip, which a ramp always delays
foreach code 0 1 2 3 4 5 6 7
  set found = 1
  foreach pass 1 2 3
    if $pass = 1
      let f_hi = 1.70
      let f_lo = 1.46
    else
      let ahead = 0.04
      let beyond = 0.005
      if $pass = 3
        let ahead = 0.012
        let beyond = 0.003
      end
      let f_hi = fall_v + ahead
      let f_lo = fall_v - beyond
    end
    set f_hi = "$&f_hi"
    set f_lo = "$&f_lo"
    alterparam trim_code=$code
    alterparam f_hi=$f_hi
    alterparam f_lo=$f_lo
    alterparam pass=$pass
    reset
    save v(vdd) v(xdut.cmp)
    run

    let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
    let fall_v = 0
    meas tran fall_v find v(vdd) when cmp_mid=0 fall=1 td=40u
    echo "code $code, pass $pass: falling $&fall_v V"
    if fall_v = 0
      set found = 0
      break
    end
  end

  * report a code only when every pass found its trip
  if $found = 1
    echo "trip_code$code = $&fall_v"
  end
end
.endc
.end
