* Self-calibrating 6-bit SAR converter, top level

.subckt sar_adc VDDA VDDD VSS VREF INP INN CLK RST_N TEST TRIM_LOAD
+ TRIM_VALUE5 TRIM_VALUE4 TRIM_VALUE3 TRIM_VALUE2 TRIM_VALUE1 TRIM_VALUE0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0

* ANALOG BLOCKS
* The boost runs from CLK through its own buffers on VDDA, from power-up and during reset.
XBOOST VDDA VSS CLK VBOOST sar_boost
XSAMPLER VDDA VSS VBOOST INP INN TOPP TOPN SAMPLE sar_sampler

XDAC VREF VDDA VSS TOPP TOPN
+ PA4 PA3 PA2 PA1 PA0 PB4 PB3 PB2 PB1 PB0
+ NA4 NA3 NA2 NA1 NA0 NB4 NB3 NB2 NB1 NB0 sar_cdac

XCOMP VDDA VSS TOPP TOPN VCM CAL CLKC CLR
+ TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+ CMPP CMPN sar_comp

* The divider is off once calibration is done.
XVCM VREF VDDA VSS VCM VCM_OFF sar_vcm

* LOGIC
* The comparator's drivers sit in the control view, so the calibration bench runs it without
* the conversion path.
XCONTROL VDDD VSS CLK RST_N TEST TRIM_LOAD
+ TRIM_VALUE5 TRIM_VALUE4 TRIM_VALUE3 TRIM_VALUE2 TRIM_VALUE1 TRIM_VALUE0 CMPP CMPN
+ CAL CLKC CLR VCM_OFF
+ TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+ L_SAMPLE L_PA4 L_PA3 L_PA2 L_PA1 L_PA0 L_PB4 L_PB3 L_PB2 L_PB1 L_PB0
+ L_NA4 L_NA3 L_NA2 L_NA1 L_NA0 L_NB4 L_NB3 L_NB2 L_NB1 L_NB0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0 sar_control

* CONVERSION DRIVERS
XOUT_SAMPLE L_SAMPLE VSS VSS VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2
XOUT_PA4 L_PA4 VSS VSS VDDD VDDD PA4 sky130_fd_sc_hd__buf_2
XOUT_PA3 L_PA3 VSS VSS VDDD VDDD PA3 sky130_fd_sc_hd__buf_2
XOUT_PA2 L_PA2 VSS VSS VDDD VDDD PA2 sky130_fd_sc_hd__buf_2
XOUT_PA1 L_PA1 VSS VSS VDDD VDDD PA1 sky130_fd_sc_hd__buf_2
XOUT_PA0 L_PA0 VSS VSS VDDD VDDD PA0 sky130_fd_sc_hd__buf_2
XOUT_PB4 L_PB4 VSS VSS VDDD VDDD PB4 sky130_fd_sc_hd__buf_2
XOUT_PB3 L_PB3 VSS VSS VDDD VDDD PB3 sky130_fd_sc_hd__buf_2
XOUT_PB2 L_PB2 VSS VSS VDDD VDDD PB2 sky130_fd_sc_hd__buf_2
XOUT_PB1 L_PB1 VSS VSS VDDD VDDD PB1 sky130_fd_sc_hd__buf_2
XOUT_PB0 L_PB0 VSS VSS VDDD VDDD PB0 sky130_fd_sc_hd__buf_2
XOUT_NA4 L_NA4 VSS VSS VDDD VDDD NA4 sky130_fd_sc_hd__buf_2
XOUT_NA3 L_NA3 VSS VSS VDDD VDDD NA3 sky130_fd_sc_hd__buf_2
XOUT_NA2 L_NA2 VSS VSS VDDD VDDD NA2 sky130_fd_sc_hd__buf_2
XOUT_NA1 L_NA1 VSS VSS VDDD VDDD NA1 sky130_fd_sc_hd__buf_2
XOUT_NA0 L_NA0 VSS VSS VDDD VDDD NA0 sky130_fd_sc_hd__buf_2
XOUT_NB4 L_NB4 VSS VSS VDDD VDDD NB4 sky130_fd_sc_hd__buf_2
XOUT_NB3 L_NB3 VSS VSS VDDD VDDD NB3 sky130_fd_sc_hd__buf_2
XOUT_NB2 L_NB2 VSS VSS VDDD VDDD NB2 sky130_fd_sc_hd__buf_2
XOUT_NB1 L_NB1 VSS VSS VDDD VDDD NB1 sky130_fd_sc_hd__buf_2
XOUT_NB0 L_NB0 VSS VSS VDDD VDDD NB0 sky130_fd_sc_hd__buf_2

.ends sar_adc

.subckt sar_control VDDD VSS CLK RST_N TEST TRIM_LOAD
+ TRIM_VALUE5 TRIM_VALUE4 TRIM_VALUE3 TRIM_VALUE2 TRIM_VALUE1 TRIM_VALUE0 CMPP CMPN
+ CAL CLKC CLR VCM_OFF
+ TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+ L_SAMPLE L_PA4 L_PA3 L_PA2 L_PA1 L_PA0 L_PB4 L_PB3 L_PB2 L_PB1 L_PB0
+ L_NA4 L_NA3 L_NA2 L_NA1 L_NA0 L_NB4 L_NB3 L_NB2 L_NB1 L_NB0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0

* INPUT CELLS
XIN_CLK CLK VSS VSS VDDD VDDD CLK_IN sky130_fd_sc_hd__buf_2
XIN_RST RST_N VSS VSS VDDD VDDD RST_N_IN sky130_fd_sc_hd__buf_2
XIN_TEST TEST VSS VSS VDDD VDDD TEST_IN sky130_fd_sc_hd__buf_2
XIN_LOAD TRIM_LOAD VSS VSS VDDD VDDD TRIM_LOAD_IN sky130_fd_sc_hd__buf_2
XIN_TV5 TRIM_VALUE5 VSS VSS VDDD VDDD TRIM_VALUE5_IN sky130_fd_sc_hd__buf_2
XIN_TV4 TRIM_VALUE4 VSS VSS VDDD VDDD TRIM_VALUE4_IN sky130_fd_sc_hd__buf_2
XIN_TV3 TRIM_VALUE3 VSS VSS VDDD VDDD TRIM_VALUE3_IN sky130_fd_sc_hd__buf_2
XIN_TV2 TRIM_VALUE2 VSS VSS VDDD VDDD TRIM_VALUE2_IN sky130_fd_sc_hd__buf_2
XIN_TV1 TRIM_VALUE1 VSS VSS VDDD VDDD TRIM_VALUE1_IN sky130_fd_sc_hd__buf_2
XIN_TV0 TRIM_VALUE0 VSS VSS VDDD VDDD TRIM_VALUE0_IN sky130_fd_sc_hd__buf_2

* comparator outputs, equally loaded
XIN_CMPP CMPP VSS VSS VDDD VDDD CMPP_IN sky130_fd_sc_hd__buf_2
XIN_CMPN CMPN VSS VSS VDDD VDDD CMPN_IN sky130_fd_sc_hd__buf_2

* LOGIC CORE
* Bridge thresholds at 30 and 70 % of the supply. A level between them reads as unknown, which
* the co-simulation ignores, so the benches count captures of cmp_p outside the logic levels.
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* An assumed flop clock-to-output of 400 ps, lumped on every output. The gate-level run of the
* synthesised logic is still to give the real figure.
.model logic_core d_cosim simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=400p

ABRIDGE_IN [TRIM_VALUE5_IN TRIM_VALUE4_IN TRIM_VALUE3_IN TRIM_VALUE2_IN TRIM_VALUE1_IN TRIM_VALUE0_IN
+ TRIM_LOAD_IN TEST_IN CMPP_IN RST_N_IN CLK_IN]
+ [D_TV5 D_TV4 D_TV3 D_TV2 D_TV1 D_TV0 D_LOAD D_TEST D_CMPP D_RST_N D_CLK] logic_in

* vectors are listed most significant bit first
ALOGIC [D_TV5 D_TV4 D_TV3 D_TV2 D_TV1 D_TV0 D_LOAD D_TEST D_CMPP D_RST_N D_CLK]
+ [D_NB4 D_NB3 D_NB2 D_NB1 D_NB0 D_NA4 D_NA3 D_NA2 D_NA1 D_NA0
+  D_PB4 D_PB3 D_PB2 D_PB1 D_PB0 D_PA4 D_PA3 D_PA2 D_PA1 D_PA0
+  D_CLR D_CLKC D_CAL D_SAMPLE
+  TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0 CAL_DONE VALID
+  CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+  D_TN4 D_TN3 D_TN2 D_TN1 D_TN0 D_TP4 D_TP3 D_TP2 D_TP1 D_TP0] logic_core

ABRIDGE_OUT [D_SAMPLE D_CAL D_CLKC D_CLR
+ D_PA4 D_PA3 D_PA2 D_PA1 D_PA0 D_PB4 D_PB3 D_PB2 D_PB1 D_PB0
+ D_NA4 D_NA3 D_NA2 D_NA1 D_NA0 D_NB4 D_NB3 D_NB2 D_NB1 D_NB0
+ D_TP4 D_TP3 D_TP2 D_TP1 D_TP0 D_TN4 D_TN3 D_TN2 D_TN1 D_TN0 CAL_DONE]
+ [L_SAMPLE L_CAL L_CLKC L_CLR
+ L_PA4 L_PA3 L_PA2 L_PA1 L_PA0 L_PB4 L_PB3 L_PB2 L_PB1 L_PB0
+ L_NA4 L_NA3 L_NA2 L_NA1 L_NA0 L_NB4 L_NB3 L_NB2 L_NB1 L_NB0
+ L_TP4 L_TP3 L_TP2 L_TP1 L_TP0 L_TN4 L_TN3 L_TN2 L_TN1 L_TN0 L_CAL_DONE] logic_out

* COMPARATOR DRIVERS
XOUT_CAL L_CAL VSS VSS VDDD VDDD CAL sky130_fd_sc_hd__buf_2
XOUT_CLKC L_CLKC VSS VSS VDDD VDDD CLKC sky130_fd_sc_hd__buf_2
XOUT_CLR L_CLR VSS VSS VDDD VDDD CLR sky130_fd_sc_hd__buf_2
XOUT_VCM_OFF L_CAL_DONE VSS VSS VDDD VDDD VCM_OFF sky130_fd_sc_hd__buf_2
XOUT_TP4 L_TP4 VSS VSS VDDD VDDD TRIMP4 sky130_fd_sc_hd__buf_2
XOUT_TP3 L_TP3 VSS VSS VDDD VDDD TRIMP3 sky130_fd_sc_hd__buf_2
XOUT_TP2 L_TP2 VSS VSS VDDD VDDD TRIMP2 sky130_fd_sc_hd__buf_2
XOUT_TP1 L_TP1 VSS VSS VDDD VDDD TRIMP1 sky130_fd_sc_hd__buf_2
XOUT_TP0 L_TP0 VSS VSS VDDD VDDD TRIMP0 sky130_fd_sc_hd__buf_2
XOUT_TN4 L_TN4 VSS VSS VDDD VDDD TRIMN4 sky130_fd_sc_hd__buf_2
XOUT_TN3 L_TN3 VSS VSS VDDD VDDD TRIMN3 sky130_fd_sc_hd__buf_2
XOUT_TN2 L_TN2 VSS VSS VDDD VDDD TRIMN2 sky130_fd_sc_hd__buf_2
XOUT_TN1 L_TN1 VSS VSS VDDD VDDD TRIMN1 sky130_fd_sc_hd__buf_2
XOUT_TN0 L_TN0 VSS VSS VDDD VDDD TRIMN0 sky130_fd_sc_hd__buf_2

.ends sar_control
