Comparator clock path: CLK pin to CLKC through the clock gate in the control view, comparator as load

.include circuits/sar_adc.spice
.include benches/stimulus.spice

* INPUTS
* Calibration turns the comparator clock on from the fifth cycle after reset release. The plates sit
* 10 mV apart about the common mode, so the latch decides in every cycle.
VTOPP TOPP_SRC 0 0.505
VTOPN TOPN_SRC 0 0.495
RTOPP TOPP_SRC TOPP 1k
RTOPN TOPN_SRC TOPN 1k

* COMPARATOR, COMMON MODE AND LOGIC
XCOMP VDDA 0 TOPP TOPN VCM CAL CLKC CLR
+ TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0 CMPP CMPN sar_comp
XVCM VREF VDDA 0 VCM VCM_OFF sar_vcm

XCONTROL VDDD 0 CLK RST_N 0 0 0 0 0 0 0 0 CMPP CMPN
+ CAL CLKC CLR VCM_OFF
+ TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+ L_SAMPLE L_PA4 L_PA3 L_PA2 L_PA1 L_PA0 L_PB4 L_PB3 L_PB2 L_PB1 L_PB0
+ L_NA4 L_NA3 L_NA2 L_NA1 L_NA0 L_NB4 L_NB3 L_NB2 L_NB1 L_NB0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0 sar_control

.control
set num_threads=1
option klu
save v(CLK) v(CLKC) v(VDDD)
tran 0.05n 1.2u 0 0.1n

* CLOCK PATH
* Each CLKC edge against the CLK edge within half a cycle before it, from the second pulse on.
let vhalf = v(VDDD)[length(v(VDDD)) - 1] / 2
let half_cycle = 31.25e-9

meas tran t_clkc_rise when v(CLKC)=$&vhalf rise=2
meas tran t_clkc_fall when v(CLKC)=$&vhalf fall=2
let from_rise = t_clkc_rise - half_cycle
let from_fall = t_clkc_fall - half_cycle
meas tran edge_clk_fall when v(CLK)=$&vhalf fall=1 td=$&from_rise
meas tran edge_clk_rise when v(CLK)=$&vhalf rise=1 td=$&from_fall

let clock_path_rise_ns = (t_clkc_rise - edge_clk_fall) * 1e9
let clock_path_fall_ns = (t_clkc_fall - edge_clk_rise) * 1e9
print clock_path_rise_ns clock_path_fall_ns
.endc

.end
