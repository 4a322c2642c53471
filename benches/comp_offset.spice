Comparator offset: power-up calibration, then flip points with the calibrated and with zero trim

.include circuits/sar_adc.spice
.include benches/stimulus.spice

* TEST MODE AND TRIM LOAD
VTEST TEST_SRC 0 PWL(0 0 {ramp} {vdd})
RTEST TEST_SRC TEST 50

* Zero trim is loaded at the clock edge at 2030.5 ns, between the two searches.
VLOAD LOAD_SRC 0 PWL(0 0 2005n 0 2006n {vdd} 2045n {vdd} 2046n 0)
RLOAD LOAD_SRC TRIM_LOAD 50

* BISECTION SERVO
* Test mode decides once a cycle, from the cycle after cal_done. In a 3.5 ns window after each
* capture edge the servo moves the differential input against the decision just taken, by the
* first step after the first decision and by half as much after each further one. Search 1
* (calibrated trim) starts with 12 mV and decides in cycles 22 to 31, which brackets the flip
* point to 0.047 mV within 24 mV of zero. Search 2 (zero trim, its own servo from zero) starts
* with 24 mV and decides in cycles 32 to 42, to the same bracket within 48 mV.
.param cycle=62.5n window=3.5n step1=12m step2=24m cservo=1p
.param search1=1460n span1=560n search2=2085n span2=600n
VGATE GATE 0 PULSE(0 1 1469.5n 0.5n 0.5n 3n {cycle})
VPHASE PHASE 0 PWL(0 0 2032n 0 2033n 1)
BSTEP STEP 0 V = (time > {search1} && time < {search1 + span1}) ?
+ {step1}*pow(0.5, floor((time - {search1})/{cycle})) :
+ (time > {search2} && time < {search2 + span2}) ? {step2}*pow(0.5, floor((time - {search2})/{cycle})) : 0
BDIRECTION DIRECTION 0 V = -v(STEP)*v(GATE)*tanh((v(CMPP) - {vdd/2})/50m)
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
RINP INP_SRC TOPP 1k
RINN INN_SRC TOPN 1k

* COMPARATOR, COMMON MODE, DAC AND LOGIC
* The logic holds the sampler in tracking and the DAC at mid through calibration and test mode,
* so the input reaches the plates through its source resistance, the DAC's controls sit on their
* mid levels, and the sampler, its rail and the conversion drivers are left out.
XCOMP VDDA 0 TOPP TOPN VCM CAL CLKC CLR
+ TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0 CMPP CMPN sar_comp
XVCM VREF VDDA 0 VCM VCM_OFF sar_vcm
XDAC VREF VDDA 0 TOPP TOPN
+ VDDD VDDD VDDD VDDD VDDD 0 0 0 0 0
+ VDDD VDDD VDDD VDDD VDDD 0 0 0 0 0 sar_cdac

XCONTROL VDDD 0 CLK RST_N TEST TRIM_LOAD 0 0 0 0 0 0 CMPP CMPN
+ CAL CLKC CLR VCM_OFF
+ TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+ L_SAMPLE L_PA4 L_PA3 L_PA2 L_PA1 L_PA0 L_PB4 L_PB3 L_PB2 L_PB1 L_PB0
+ L_NA4 L_NA3 L_NA2 L_NA1 L_NA0 L_NB4 L_NB3 L_NB2 L_NB1 L_NB0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0 sar_control

* OUTPUT PROBES
.model probe_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
APROBE [CAL_DONE TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0]
+ [CAL_DONE_LEVEL PTRIM5 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0] probe_out
BTRIM TRIM_VALUE 0 V = 32*v(PTRIM5) + 16*v(PTRIM4) + 8*v(PTRIM3) + 4*v(PTRIM2) + 2*v(PTRIM1) + v(PTRIM0)

.control
set num_threads=1

* Decisions near the flip point need the tighter relative tolerance to stay monotonic in the input.
option reltol=1e-4

save v(RST_SRC) v(LOAD_SRC) v(VDDA) v(xcontrol.clk_in) v(xcontrol.cmpp_in) v(CLKC)
+ v(TOPP) v(TOPN) v(VCM) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
tran 0.25n 2.725u 0 10n
linearize v(RST_SRC) v(LOAD_SRC) v(VDDA) v(xcontrol.clk_in) v(xcontrol.cmpp_in) v(CLKC)
+ v(TOPP) v(TOPN) v(VCM) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
set wr_singlescale
set wr_vecnames
wrdata comp_offset.dat v(RST_SRC) v(LOAD_SRC) v(VDDA) v(xcontrol.clk_in) v(xcontrol.cmpp_in) v(CLKC)
+ v(TOPP) v(TOPN) v(VCM) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
.endc

.end
