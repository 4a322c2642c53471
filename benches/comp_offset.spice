Comparator offset: power-up calibration, then flip points with the calibrated and with zero trim

.include circuits/sar_adc.spice

* SUPPLIES AND REFERENCE
.param ramp=100n
VVDDA VDDA 0 PWL(0 0 {ramp} {vdd})
VVDDD VDDD 0 PWL(0 0 {ramp} {vdd})
VVREF VREF_SRC 0 PWL(0 0 {ramp} {vref})
RVREF VREF_SRC VREF 50

* CLOCK, RESET AND TEST MODE
VCLK CLK_SRC 0 PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n)
RCLK CLK_SRC CLK 50
VRST RST_SRC 0 PWL(0 0 620n 0 621n {vdd})
RRST RST_SRC RST_N 50
VTEST TEST_SRC 0 PWL(0 0 {ramp} {vdd})
RTEST TEST_SRC TEST 50

* Zero trim is loaded over the clock edges at 3.343 and 3.406 us.
VLOAD LOAD_SRC 0 PWL(0 0 3.30u 0 3.301u {vdd} 3.42u {vdd} 3.421u 0)
RLOAD LOAD_SRC TRIM_LOAD 50

* OFFSET SERVO
* Test mode decides once a cycle. Each decision steps the differential input against itself by
* a step that starts at 6 mV and shrinks by 18 % a cycle, so the input settles on the flip point
* within 28 cycles, to 0.03 mV, and reaches 33 mV from where it starts. Search windows 1.5 to
* 3.25 us (calibrated trim) and 3.5 to 5.25 us (zero trim).
.param cycle=62.5n step0=6m decay=315n cservo=1p
.param search1=1.5u search2=3.5u span=1.75u
BSTEP STEP 0 V = (time > {search1} && time < {search1 + span}) ? {step0}*exp(-(time - {search1})/{decay}) :
+ (time > {search2} && time < {search2 + span}) ? {step0}*exp(-(time - {search2})/{decay}) : 0
BSERVO 0 SERVO I = {-cservo/cycle} * v(STEP) * tanh((v(xadc.cmpp) - {vdd/2})/50m)
CSERVO SERVO 0 {cservo}
RSERVO SERVO 0 1T
.ic v(SERVO)=0

* input at 0.5 V common mode through 1 kOhm per side
BINP INP_SRC 0 V = 0.5 + v(SERVO)/2
BINN INN_SRC 0 V = 0.5 - v(SERVO)/2
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* CONVERTER
XADC VDDA VDDD 0 VREF INP INN CLK RST_N TEST TRIM_LOAD 0 0 0 0 0 0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0 sar_adc

* OUTPUT PROBES
.model probe_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
APROBE [CAL_DONE TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0]
+ [CAL_DONE_LEVEL PTRIM5 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0] probe_out
BTRIM TRIM_VALUE 0 V = 32*v(PTRIM5) + 16*v(PTRIM4) + 8*v(PTRIM3) + 4*v(PTRIM2) + 2*v(PTRIM1) + v(PTRIM0)

.control
set num_threads=1

* Decisions near the flip point need the tighter tolerances to stay monotonic in the input.
option trtol=1 reltol=1e-4

save v(RST_SRC) v(LOAD_SRC) v(VDDA) v(xadc.clk_in) v(xadc.cmpp_in) v(xadc.clkc)
+ v(xadc.topp) v(xadc.topn) v(xadc.vcm) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
tran 0.25n 5.3u 0 2n
linearize v(RST_SRC) v(LOAD_SRC) v(VDDA) v(xadc.clk_in) v(xadc.cmpp_in) v(xadc.clkc)
+ v(xadc.topp) v(xadc.topn) v(xadc.vcm) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
set wr_singlescale
set wr_vecnames
wrdata comp_offset.dat v(RST_SRC) v(LOAD_SRC) v(VDDA) v(xadc.clk_in) v(xadc.cmpp_in) v(xadc.clkc)
+ v(xadc.topp) v(xadc.topn) v(xadc.vcm) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
.endc

.end
