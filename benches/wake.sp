wake: enable from power-down at a fixed supply
.include spice/bor_top.spice
.include benches/fixture.spice
.param en_at=10u en_off=1 vref_v=0.4 clk_at=2u

vdd vdd 0 {vdd}

* reference current probe, one bias unit copying VBP
xprobe iprobe xdut.vbp vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
vprobe iprobe 0 0.9

.control
set num_threads=1
save v(vdd) v(rst_n) v(xdut.cmp) v(xdut.pg) i(vprobe)
* Hold steps at 20 ns, because longer steps move the bias start-up by up to 40 ns.
tran 20n 70u 0 20n

* comparator valid: last rise of its output
let cmp_mid = v(xdut.cmp) - 0.5*v(vdd)
let t_valid = 0
meas tran t_valid when cmp_mid=0 rise=last td=10u
let valid_us = (t_valid - 10u)*1e6
meas tran cmp_end find v(xdut.cmp) at=70u
if t_valid = 0 or cmp_end < 0.9*v(vdd)[0]
  let valid_us = 1000
end

* highest RST_N/VDD from EN rising until then
let rst_ratio = v(rst_n)/v(vdd)
let rst_frac = 1
if t_valid > 10u
  meas tran rst_frac max rst_ratio from=10u to=$&t_valid
end

* highest PG/VDD from EN rising to the end, for a supply held below the trip
let pg_ratio = v(xdut.pg)/v(vdd)
meas tran pg_frac max pg_ratio from=10u to=70u

* reference current within 10 % of its final value
let probe = i(vprobe)
meas tran final avg probe from=60u to=70u
let band_low = probe - 0.9*final
let band_high = probe - 1.1*final
let t_bias_low = 10u
let t_bias_high = 10u
meas tran t_bias_low when band_low=0 cross=last td=10u
meas tran t_bias_high when band_high=0 cross=last td=10u
let t_bias = t_bias_low
if t_bias_high > t_bias
  let t_bias = t_bias_high
end
let bias_us = (t_bias - 10u)*1e6
let iref_na = final*1e9
if abs(final) < 1n
  let bias_us = 1000
end

echo "valid_us = $&valid_us"
echo "pg_frac = $&pg_frac"
echo "rst_frac = $&rst_frac"
echo "bias_us = $&bias_us"
echo "iref_na = $&iref_na"

* waveform for the datasheet
wrdata wake_wave.txt v(xdut.cmp) v(xdut.pg) v(rst_n) i(vprobe)
.endc
.end
