Whole converter on transistors: coherent record of 64 conversions near Nyquist

.include circuits/sar_adc.spice
.include benches/stimulus.spice

* COHERENT SINE
* 31 cycles in 64 conversions at 1 MS/s; 31 is prime, so every code phase is visited once.
* 0.98 of full scale about the 0.5 V common mode, through 1 kOhm per side. The first frame
* after calibration samples at 1905.5 ns.
.param fin={31/64*1e6} swing={0.98*vref/2}
VINP INP_SRC 0 SIN(0.5 {swing} {fin} 0 0 17)
VINN INN_SRC 0 SIN(0.5 {-swing} {fin} 0 0 17)
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* CONVERTER
XADC VDDA VDDD 0 VREF INP INN CLK RST_N 0 0 0 0 0 0 0 0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0 sar_adc

* OUTPUT PROBES
.model probe_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
APROBE [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0]
+ [PCODE5 PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 VALID_LEVEL CAL_DONE_LEVEL
+ PTRIM5 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0] probe_out
BCODE CODE_VALUE 0 V = 32*v(PCODE5) + 16*v(PCODE4) + 8*v(PCODE3) + 4*v(PCODE2) + 2*v(PCODE1) + v(PCODE0)

.control
set num_threads=1

* Default relative tolerance, as in adc_step.
save v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL)
tran 0.25n 65.5u 0 10n
linearize v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL)
set wr_singlescale
set wr_vecnames
wrdata nyquist.dat v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL)
.endc

.end
