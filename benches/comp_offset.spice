Comparator offset: power-up calibration, then flip points with the calibrated and with zero trim

.include circuits/sar_adc.spice
.include benches/stimulus.spice

* TEST MODE AND TRIM LOAD
VTEST TEST_SRC 0 PWL(0 0 {ramp} {vdd})
RTEST TEST_SRC TEST 50

* Zero trim is loaded at the clock edge at 2155.5 ns, between the two searches.
VLOAD LOAD_SRC 0 PWL(0 0 2130n 0 2131n {vdd} 2170n {vdd} 2171n 0)
RLOAD LOAD_SRC TRIM_LOAD 50

* BISECTION SERVO
* Test mode decides once a cycle, from the cycle after cal_done. In a 3.5 ns window after each
* capture edge the servo moves the differential input against the decision just taken, by 24 mV
* after the first decision and by half as much after each further one. Twelve decisions bracket
* the flip point to 0.023 mV anywhere within 48 mV of zero. Search 1 (calibrated trim) decides
* in cycles 22 to 33, search 2 (zero trim, its own servo from zero) in cycles 34 to 45.
.param cycle=62.5n window=3.5n step0=24m cservo=1p
.param search1=1460n search2=2210n span=650n
VGATE GATE 0 PULSE(0 1 32n 0.5n 0.5n 3n {cycle})
VPHASE PHASE 0 PWL(0 0 2157n 0 2158n 1)
BSTEP STEP 0 V = (time > {search1} && time < {search1 + span}) ?
+ {step0}*pow(0.5, floor((time - {search1})/{cycle})) :
+ (time > {search2} && time < {search2 + span}) ? {step0}*pow(0.5, floor((time - {search2})/{cycle})) : 0
BDIRECTION DIRECTION 0 V = -v(STEP)*v(GATE)*tanh((v(xadc.cmpp) - {vdd/2})/50m)
BSERVO1 0 SERVO1 I = {cservo/window}*v(DIRECTION)*(1 - v(PHASE))
BSERVO2 0 SERVO2 I = {cservo/window}*v(DIRECTION)*v(PHASE)
CSERVO1 SERVO1 0 {cservo}
CSERVO2 SERVO2 0 {cservo}
RSERVO1 SERVO1 0 1T
RSERVO2 SERVO2 0 1T
.ic v(SERVO1)=0 v(SERVO2)=0

* input at 0.5 V common mode through 1 kOhm per side
BDIFF DIFF 0 V = v(SERVO1)*(1 - v(PHASE)) + v(SERVO2)*v(PHASE)
BINP INP_SRC 0 V = 0.5 + v(DIFF)/2
BINN INN_SRC 0 V = 0.5 - v(DIFF)/2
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

* Decisions near the flip point need the tighter relative tolerance to stay monotonic in the input.
option reltol=1e-4

save v(RST_SRC) v(LOAD_SRC) v(VDDA) v(xadc.clk_in) v(xadc.cmpp_in) v(xadc.clkc)
+ v(xadc.topp) v(xadc.topn) v(xadc.vcm) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
tran 0.25n 2.91u 0 10n
linearize v(RST_SRC) v(LOAD_SRC) v(VDDA) v(xadc.clk_in) v(xadc.cmpp_in) v(xadc.clkc)
+ v(xadc.topp) v(xadc.topn) v(xadc.vcm) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
set wr_singlescale
set wr_vecnames
wrdata comp_offset.dat v(RST_SRC) v(LOAD_SRC) v(VDDA) v(xadc.clk_in) v(xadc.cmpp_in) v(xadc.clkc)
+ v(xadc.topp) v(xadc.topn) v(xadc.vcm) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
.endc

.end
