* Self-calibrating 6-bit SAR converter, top level

.subckt sar_adc VDDA VDDD VSS VREF INP INN CLK RST_N TEST TRIM_LOAD
+ TRIM_VALUE5 TRIM_VALUE4 TRIM_VALUE3 TRIM_VALUE2 TRIM_VALUE1 TRIM_VALUE0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0

* ANALOG BLOCKS
* The boost takes CLK and RST_N through its own buffers on VDDA, and lifts its rail again
* after every reset release.
XBOOST VDDA VSS CLK RST_N VBOOST sar_boost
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

* COMPARATOR CLOCK GATE
* CLKC is gated here on the buffered clock pin rather than inside the routed block, so it skips
* the block's clock tree. The latch holds the enable from clk falling and is open while clk is high.
XCLK_INV CLK_IN VSS VSS VDDD VDDD CLK_B sky130_fd_sc_hd__clkinv_2 $ 0.3 ns into the gate alone
XCLK_GATE CLK_B L_COMP_ENABLE VSS VSS VDDD VDDD CLKC sky130_fd_sc_hd__dlclkp_4 $ drives the tail itself, 0.65 ns faster than the _2

* comparator outputs, equally loaded
XIN_CMPP CMPP VSS VSS VDDD VDDD CMPP_IN sky130_fd_sc_hd__buf_2
XIN_CMPN CMPN VSS VSS VDDD VDDD CMPN_IN sky130_fd_sc_hd__buf_2

* LOGIC CORE
* Bridge thresholds at 30 and 70 % of the supply. A level between them reads as unknown, which
* the co-simulation ignores, so the benches count captures of cmp_p outside the logic levels.
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* The core answers a clock edge after 100 ps, and each output group then takes the rest of the
* routed logic's delay in the gate-level run at ss_cold, less the 0.3 ns or so that the bridges
* and the clock edge add. No other corner has a measured figure (the kit's Liberty stops at 1.28 V),
* so the ss_cold delays are used at every corner as the conservative case. The trim word takes
* the trim outputs' delay and the code the valid strobe's, as neither is measured, and the
* comparator enable takes its flop's delay from the flow's timing report.
.model logic_core d_cosim simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=100p
.model logic_delay_enable d_buffer rise_delay=5.05n fall_delay=5.05n $ 5.34 ns in the flow at ss_n40C_1v28
.model logic_delay_clr d_buffer rise_delay=5.55n fall_delay=5.55n $ 5.86 ns
.model logic_delay_cal d_buffer rise_delay=5.05n fall_delay=5.05n $ 5.34 ns
.model logic_delay_sample d_buffer rise_delay=5.1n fall_delay=5.1n $ 5.38 ns
.model logic_delay_dac d_buffer rise_delay=9.05n fall_delay=9.05n $ 9.34 ns, first trial
.model logic_delay_trim d_buffer rise_delay=7.75n fall_delay=7.75n $ 8.03 ns, first trim unit
.model logic_delay_cal_done d_buffer rise_delay=4.75n fall_delay=4.75n $ 5.06 ns
.model logic_delay_result d_buffer rise_delay=5.1n fall_delay=5.1n $ 5.38 ns, valid

ABRIDGE_IN [TRIM_VALUE5_IN TRIM_VALUE4_IN TRIM_VALUE3_IN TRIM_VALUE2_IN TRIM_VALUE1_IN TRIM_VALUE0_IN
+ TRIM_LOAD_IN TEST_IN CMPP_IN RST_N_IN CLK_IN]
+ [D_TV5 D_TV4 D_TV3 D_TV2 D_TV1 D_TV0 D_LOAD D_TEST D_CMPP_PORT D_RST_N D_CLK] logic_in

* The core captures at the clock edge, but the routed logic needs cmp_p at its port 25.29 ns after
* clk falls at ss_n40C_1v28 (logic_flow's cmp_p_required_ns), 5.96 ns before clk rises. The
* decision is delayed by that much, so a later decision reaches the core after the edge and the
* old one is taken, as in the routed logic. At 1.1 V the routed logic is slower than at 1.28 V,
* so this is the least that it needs at ss_cold.
.model logic_delay_decision d_buffer rise_delay=5.96n fall_delay=5.96n
ADELAY_DECISION D_CMPP_PORT D_CMPP logic_delay_decision

* vectors are listed most significant bit first
ALOGIC [D_TV5 D_TV4 D_TV3 D_TV2 D_TV1 D_TV0 D_LOAD D_TEST D_CMPP D_RST_N D_CLK]
+ [D_NB4 D_NB3 D_NB2 D_NB1 D_NB0 D_NA4 D_NA3 D_NA2 D_NA1 D_NA0
+  D_PB4 D_PB3 D_PB2 D_PB1 D_PB0 D_PA4 D_PA3 D_PA2 D_PA1 D_PA0
+  D_CLR D_COMP_ENABLE D_CAL D_SAMPLE
+  D_TW5 D_TW4 D_TW3 D_TW2 D_TW1 D_TW0 D_CAL_DONE D_VALID
+  D_CODE5 D_CODE4 D_CODE3 D_CODE2 D_CODE1 D_CODE0
+  D_TN4 D_TN3 D_TN2 D_TN1 D_TN0 D_TP4 D_TP3 D_TP2 D_TP1 D_TP0] logic_core

* OUTPUT DELAYS
ADELAY_COMP_ENABLE D_COMP_ENABLE O_COMP_ENABLE logic_delay_enable
ADELAY_CLR D_CLR O_CLR logic_delay_clr
ADELAY_CAL D_CAL O_CAL logic_delay_cal
ADELAY_SAMPLE D_SAMPLE O_SAMPLE logic_delay_sample
ADELAY_PA4 D_PA4 O_PA4 logic_delay_dac
ADELAY_PA3 D_PA3 O_PA3 logic_delay_dac
ADELAY_PA2 D_PA2 O_PA2 logic_delay_dac
ADELAY_PA1 D_PA1 O_PA1 logic_delay_dac
ADELAY_PA0 D_PA0 O_PA0 logic_delay_dac
ADELAY_PB4 D_PB4 O_PB4 logic_delay_dac
ADELAY_PB3 D_PB3 O_PB3 logic_delay_dac
ADELAY_PB2 D_PB2 O_PB2 logic_delay_dac
ADELAY_PB1 D_PB1 O_PB1 logic_delay_dac
ADELAY_PB0 D_PB0 O_PB0 logic_delay_dac
ADELAY_NA4 D_NA4 O_NA4 logic_delay_dac
ADELAY_NA3 D_NA3 O_NA3 logic_delay_dac
ADELAY_NA2 D_NA2 O_NA2 logic_delay_dac
ADELAY_NA1 D_NA1 O_NA1 logic_delay_dac
ADELAY_NA0 D_NA0 O_NA0 logic_delay_dac
ADELAY_NB4 D_NB4 O_NB4 logic_delay_dac
ADELAY_NB3 D_NB3 O_NB3 logic_delay_dac
ADELAY_NB2 D_NB2 O_NB2 logic_delay_dac
ADELAY_NB1 D_NB1 O_NB1 logic_delay_dac
ADELAY_NB0 D_NB0 O_NB0 logic_delay_dac
ADELAY_TP4 D_TP4 O_TP4 logic_delay_trim
ADELAY_TP3 D_TP3 O_TP3 logic_delay_trim
ADELAY_TP2 D_TP2 O_TP2 logic_delay_trim
ADELAY_TP1 D_TP1 O_TP1 logic_delay_trim
ADELAY_TP0 D_TP0 O_TP0 logic_delay_trim
ADELAY_TN4 D_TN4 O_TN4 logic_delay_trim
ADELAY_TN3 D_TN3 O_TN3 logic_delay_trim
ADELAY_TN2 D_TN2 O_TN2 logic_delay_trim
ADELAY_TN1 D_TN1 O_TN1 logic_delay_trim
ADELAY_TN0 D_TN0 O_TN0 logic_delay_trim
ADELAY_TW5 D_TW5 TRIM_WORD5 logic_delay_trim
ADELAY_TW4 D_TW4 TRIM_WORD4 logic_delay_trim
ADELAY_TW3 D_TW3 TRIM_WORD3 logic_delay_trim
ADELAY_TW2 D_TW2 TRIM_WORD2 logic_delay_trim
ADELAY_TW1 D_TW1 TRIM_WORD1 logic_delay_trim
ADELAY_TW0 D_TW0 TRIM_WORD0 logic_delay_trim
ADELAY_CAL_DONE D_CAL_DONE CAL_DONE logic_delay_cal_done
ADELAY_VALID D_VALID VALID logic_delay_result
ADELAY_CODE5 D_CODE5 CODE5 logic_delay_result
ADELAY_CODE4 D_CODE4 CODE4 logic_delay_result
ADELAY_CODE3 D_CODE3 CODE3 logic_delay_result
ADELAY_CODE2 D_CODE2 CODE2 logic_delay_result
ADELAY_CODE1 D_CODE1 CODE1 logic_delay_result
ADELAY_CODE0 D_CODE0 CODE0 logic_delay_result

ABRIDGE_OUT [O_SAMPLE O_CAL O_COMP_ENABLE O_CLR
+ O_PA4 O_PA3 O_PA2 O_PA1 O_PA0 O_PB4 O_PB3 O_PB2 O_PB1 O_PB0
+ O_NA4 O_NA3 O_NA2 O_NA1 O_NA0 O_NB4 O_NB3 O_NB2 O_NB1 O_NB0
+ O_TP4 O_TP3 O_TP2 O_TP1 O_TP0 O_TN4 O_TN3 O_TN2 O_TN1 O_TN0 CAL_DONE]
+ [L_SAMPLE L_CAL L_COMP_ENABLE L_CLR
+ L_PA4 L_PA3 L_PA2 L_PA1 L_PA0 L_PB4 L_PB3 L_PB2 L_PB1 L_PB0
+ L_NA4 L_NA3 L_NA2 L_NA1 L_NA0 L_NB4 L_NB3 L_NB2 L_NB1 L_NB0
+ L_TP4 L_TP3 L_TP2 L_TP1 L_TP0 L_TN4 L_TN3 L_TN2 L_TN1 L_TN0 L_CAL_DONE] logic_out

* COMPARATOR DRIVERS
XOUT_CAL L_CAL VSS VSS VDDD VDDD CAL sky130_fd_sc_hd__buf_2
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
