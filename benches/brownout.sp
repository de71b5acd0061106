brownout: dip below the falling trip and release again
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=5u en_off=1 vref_v=0.4 clk_at=2u

* wake at the corner supply, dip to 1.5 V and back at 3 V/ms
vdd vdd 0 pwl(0 {vdd} 180u {vdd} {180u+(vdd-1.5)/3k} 1.5 {180u+2*(vdd-1.5)/3k} {vdd})

* Integrate with Gear, because trapezoidal steps longer than about 20 ns ring across the fast PG
* edge and can flip the sequencer's flops.
.option method=gear

.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(xdut.cmp) v(xdut.ok) v(xdut.pg) v(xdut.rdy)
tran 20n 560u 0 1u

* find the release after the dip
let t_bottom = 180u+(v(vdd)[0]-1.5)/3k
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let rst_mid = v(rst_n) - 0.5*v(vdd)
let t_cmp_rise = 0
let t_rst_rise = 0
let t_rst_first = 0
meas tran t_rst_first when rst_mid=0 rise=1 td=5u
meas tran t_cmp_rise when cmp_mid=0 rise=1 td=$&t_bottom
meas tran t_rst_rise when rst_mid=0 rise=1 td=$&t_bottom

* count clock rising edges at 10 % of VDD between the two
let clock_high = v(clk) gt 0.1*v(vdd)
let points = length(clock_high)
let rising = (clock_high[1,points-1] - clock_high[0,points-2]) gt 0
let after_cmp = time[1,points-1] gt t_cmp_rise
let before_rst = time[1,points-1] lt t_rst_rise
let release_edges = mean(rising*after_cmp*before_rst)*(points-1)
if t_rst_rise <= t_cmp_rise
  let release_edges = 0
end

* the same count from EN rising to the first release
let after_en = time[1,points-1] gt 5u
let before_first = time[1,points-1] lt t_rst_first
let enable_edges = mean(rising*after_en*before_first)*(points-1)
if t_rst_first = 0
  let enable_edges = 0
end
let t_cmp_rise_us = t_cmp_rise*1e6
let t_rst_rise_us = t_rst_rise*1e6
echo "t_cmp_rise_us = $&t_cmp_rise_us"
echo "t_rst_rise_us = $&t_rst_rise_us"
echo "release_edges = $&release_edges"
echo "enable_edges = $&enable_edges"

* waveform for the datasheet
wrdata brownout_wave.txt v(vdd) v(xdut.cmp) v(xdut.pg) v(rst_n)
.endc
.end
