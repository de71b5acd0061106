* Brown-out reset macro top level

.subckt bor_top VDD VSS EN TRIM2 TRIM1 TRIM0 VREF CLK RST_N POR_N

* divider and trim mux
xdiv VDD VSS EN TRIM2 TRIM1 TRIM0 VTAP bor_div

* reference current
xbias VDD VSS EN VBP VBN bor_bias

* comparator, VTAP against VREF
xcmp VDD VSS EN VTAP VREF VBP CMP bor_cmp

* starvation detector and output gates
xclamp VDD VSS EN VBP VBN VREF CMP RDY LOWB OK PG RST_N bor_clamp

* supply monitor, always on
xpor VDD VSS LOWB POR_N bor_por

* release sequencer, sky130_fd_sc_hd cells
xseq VDD VSS CLK PG RDY bor_seq

* estimated wire loads between the blocks
C_EST_VTAP VTAP VSS 10f
C_EST_VBP VBP VSS 20f
C_EST_VBN VBN VSS 10f
C_EST_CMP CMP VSS 5f
C_EST_PG PG VSS 10f
C_EST_LOWB LOWB VSS 5f

.ends bor_top
