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
* instead of across it.
vclk_unit clk_unit 0 pwl(0n 0 1n 0.0625 2n 0.125 3n 0.1875 4n 0.25 5n 0.3125 6n 0.375 7n 0.4375
+ 8n 0.5 9n 0.5625 10n 0.625 11n 0.6875 12n 0.75 13n 0.8125 14n 0.875 15n 0.9375 16n 1
+ 15625n 1 15626n 0.9375 15627n 0.875 15628n 0.8125 15629n 0.75 15630n 0.6875 15631n 0.625
+ 15632n 0.5625 15633n 0.5 15634n 0.4375 15635n 0.375 15636n 0.3125 15637n 0.25 15638n 0.1875
+ 15639n 0.125 15640n 0.0625 15641n 0 31.25u 0) r=0 td={clk_at}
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
