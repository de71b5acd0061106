model: divider ratio at codes 3, 4 and 5
.param code=4 vblock=1.6
.param bit2={floor(code/4)} bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}

* divider alone near the trip, EN and trim pins through 10 kOhm
xdiv vdd 0 en trim2 trim1 trim0 vtap bor_div
vdd vdd 0 {vblock}
ven en_s 0 {vblock}
ren en_s en 10k
vtrim2 trim2_s 0 {bit2*vblock}
rtrim2 trim2_s trim2 10k
vtrim1 trim1_s 0 {bit1*vblock}
rtrim1 trim1_s trim1 10k
vtrim0 trim0_s 0 {bit0*vblock}
rtrim0 trim0_s trim0 10k
.tran 100n 20u 0 1u

.control
set num_threads=1

* ratio settled at the end of a transient, since a failed operating point passes silently
foreach code 3 4 5
  alterparam code=$code
  reset
  save v(vtap) v(vdd)
  run
  let ratio = v(vtap)[length(v(vtap))-1] / v(vdd)[length(v(vdd))-1]
  echo "ratio_code$code = $&ratio"
end
.endc
.end
