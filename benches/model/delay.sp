model: decision delay of the core at the input
.param overdrive=0.01 step_at=40u

* core under test, biased by the macro's reference and loaded by the clamp
xbias vdd 0 en vbp vbn bor_bias
xcore vdd 0 en inp inn vbp out bor_cmp
xclamp vdd 0 en vbp vbn inn out 0 vdd ok pg rst_n bor_clamp

vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 1u 0 1.02u {vdd})
ren en_s en 10k
vinn inn_s 0 0.4
rinn inn_s inn 10k

* above the falling trip, then a 10 ns step to the same overdrive below it
vinp inp_s 0 pwl(0 {vfall + overdrive} {step_at} {vfall + overdrive} {step_at + 10n} {vfall - overdrive})
rinp inp_s inp 10k
binp_mid inp_mid 0 v = v(inp) - {vfall}
.tran 10n {step_at + 20u} 0 100n

.control
set num_threads=1
save v(inp_mid) v(out) v(vdd)
run
let out_mid = v(out) - 0.5*v(vdd)
let t_input = 0
let t_output = 0
meas tran t_input when v(inp_mid)=0 fall=1 td=35u
meas tran t_output when out_mid=0 fall=1 td=35u
let high_before = v(out)[length(v(out))/3] / v(vdd)[0]
echo "high_before = $&high_before"
echo "t_input = $&t_input"
echo "t_output = $&t_output"
.endc
.end
