Whole converter on transistors: calibration and twelve stepped conversions, for the model's agreement

.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @TOP@
.include @STIMULUS@

* STEPPED INPUT
* Code centres from the generated file, changed 200 ns after each sampling edge, through
* 1 kOhm per side. Frame n starts at 1405.5 ns + n us and samples 500 ns later.
.include @STEPS@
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
BTRIM TRIM_VALUE 0 V = 32*v(PTRIM5) + 16*v(PTRIM4) + 8*v(PTRIM3) + 4*v(PTRIM2) + 2*v(PTRIM1) + v(PTRIM0)

.control
set num_threads=1

* Default relative tolerance, as in adc_step: every conversion decision sits at least half an
* LSB from a flip point.
save v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
tran 0.25n @STOP@ 0 10n
linearize v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
set wr_singlescale
set wr_vecnames
wrdata model_agree.dat v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
.endc

.end
