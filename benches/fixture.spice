* Bench fixture for the brown-out reset macro

* macro at trim code 4
xdut vdd 0 en trim2 trim1 trim0 vref clk rst_n bor_top

* driver and load supply, a copy of VDD so that i(vdd) is the macro alone
edrv vdd_drv 0 vdd 0 1

* reference, 0.4 V through 10 kOhm
vref_src vref_s 0 {vref_v}
rvref vref_s vref 10k

* clock, 32 kHz with 15 ns edges at the driver's supply, 1 kOhm source
vclk_unit clk_unit 0 pulse(0 1 {clk_at} 15n 15n 15.61u 31.25u)
bclk clk_s 0 v = v(vdd_drv)*v(clk_unit)
rclk clk_s clk 1k

* enable and trim pins through 10 kOhm, code 4
ven_unit en_unit 0 pwl(0 0 {en_at} 0 {en_at+20n} 1 {en_off} 1 {en_off+20n} 0)
ben en_s 0 v = v(vdd_drv)*v(en_unit)
ren en_s en 10k
btrim2 trim2_s 0 v = v(vdd_drv)
rtrim2 trim2_s trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* RST_N load, hd buffer input and wire
xload rst_n 0 0 vdd_drv vdd_drv rst_load sky130_fd_sc_hd__buf_4
cwire_rst rst_n 0 50f
