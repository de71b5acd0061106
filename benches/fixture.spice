* Bench fixture for the brown-out reset macro

* macro, trim code 4 unless a bench alters trim_code
xdut vdd 0 en trim2 trim1 trim0 vref clk rst_n por_n bor_top

* driver and load supply, a copy of VDD so that i(vdd) is the macro alone
edrv vdd_drv 0 vdd 0 1

* reference, 0.4 V through 10 kOhm
vref_src vref_s 0 {vref_v}
rvref vref_s vref 10k

* clock, 32 kHz with 16 ns edges at the driver's supply, 1 kOhm source
* Each edge has a corner every 1 ns so that ngspice steps through the switching of the hd cells
* instead of across it. The pattern starts 1 us ahead of its first rising edge, so clk_at must be
* at least 1 us. ngspice sets no breakpoint at the end of the first period, and with the period
* ending on a rising edge its first step could cross the corners of that edge.
vclk_unit clk_unit 0 pwl(0 0 1000n 0 1001n 0.0625 1002n 0.125 1003n 0.1875 1004n 0.25
+ 1005n 0.3125 1006n 0.375 1007n 0.4375 1008n 0.5 1009n 0.5625 1010n 0.625 1011n 0.6875
+ 1012n 0.75 1013n 0.8125 1014n 0.875 1015n 0.9375 1016n 1 16625n 1 16626n 0.9375 16627n 0.875
+ 16628n 0.8125 16629n 0.75 16630n 0.6875 16631n 0.625 16632n 0.5625 16633n 0.5 16634n 0.4375
+ 16635n 0.375 16636n 0.3125 16637n 0.25 16638n 0.1875 16639n 0.125 16640n 0.0625 16641n 0
+ 31.25u 0) r=0 td={clk_at - 1u}
bclk clk_s 0 v = v(vdd_drv)*v(clk_unit)
rclk clk_s clk 1k

* enable and trim pins through 10 kOhm, code trim_code
.param trim_code=4
.param trim_bit2={floor(trim_code/4)} trim_bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit0={trim_code - 2*floor(trim_code/2)}
ven_unit en_unit 0 pwl(0 0 {en_at} 0 {en_at+20n} 1 {en_off} 1 {en_off+20n} 0)
ben en_s 0 v = v(vdd_drv)*v(en_unit)
ren en_s en 10k
btrim2 trim2_s 0 v = v(vdd_drv)*trim_bit2
rtrim2 trim2_s trim2 10k
btrim1 trim1_s 0 v = v(vdd_drv)*trim_bit1
rtrim1 trim1_s trim1 10k
btrim0 trim0_s 0 v = v(vdd_drv)*trim_bit0
rtrim0 trim0_s trim0 10k

* RST_N load, hd buffer input and wire
xload rst_n 0 0 vdd_drv vdd_drv rst_load sky130_fd_sc_hd__buf_4
cwire_rst rst_n 0 50f

* POR_N load, hd buffer input and wire
xload_por por_n 0 0 vdd_drv vdd_drv por_load sky130_fd_sc_hd__buf_4
cwire_por por_n 0 50f
