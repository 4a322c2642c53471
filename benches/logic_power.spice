logic_power: routed sar_logic on kit cells with its wire loads, through calibration and two conversions at 1 MS/s

.include logic_power_header.spice
.include logic_power_cells.spice

* SUPPLIES
* The core has a supply of its own, so that its power is apart from the kit buffers around it.
VLOGIC VLOGIC 0 PWL(0 0 100n {vdd})
VDDD VDDD 0 PWL(0 0 100n {vdd})

* CLOCK, RESET AND DECISIONS
* cmp_p is high for one cycle in three and changes 10 ns after clk falls, so every frame sees both
* decisions.
VCLK CLK_SRC 0 PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n)
RCLK CLK_SRC CLK 50

* Reset is released 28.5 ns after a rising clock edge, as in the converter's benches. At ss_cold a
* release 3.5 ns after the edge still lands inside that edge at the synchroniser and is taken one
* cycle earlier than in the RTL's run.
VRST RST_SRC 0 PWL(0 0 245n 0 246n {vdd})
RRST RST_SRC RST_N 50
VCMP CMP_SRC 0 PULSE(0 {vdd} 72n 1n 1n 61.5n 187.5n)
RCMP CMP_SRC CMPP 50

* INPUT CELLS
XIN_CLK CLK 0 0 VDDD VDDD CLK_IN sky130_fd_sc_hd__buf_2
XIN_RST RST_N 0 0 VDDD VDDD RST_N_IN sky130_fd_sc_hd__buf_2
XIN_CMPP CMPP 0 0 VDDD VDDD CMPP_IN sky130_fd_sc_hd__buf_2
XIN_TEST 0 0 0 VDDD VDDD TEST_IN sky130_fd_sc_hd__buf_2
XIN_LOAD 0 0 0 VDDD VDDD TRIM_LOAD_IN sky130_fd_sc_hd__buf_2
XIN_TV5 0 0 0 VDDD VDDD TV5 sky130_fd_sc_hd__buf_2
XIN_TV4 0 0 0 VDDD VDDD TV4 sky130_fd_sc_hd__buf_2
XIN_TV3 0 0 0 VDDD VDDD TV3 sky130_fd_sc_hd__buf_2
XIN_TV2 0 0 0 VDDD VDDD TV2 sky130_fd_sc_hd__buf_2
XIN_TV1 0 0 0 VDDD VDDD TV1 sky130_fd_sc_hd__buf_2
XIN_TV0 0 0 0 VDDD VDDD TV0 sky130_fd_sc_hd__buf_2

* LOGIC
XLOGIC CLK_IN RST_N_IN CMPP_IN TEST_IN TRIM_LOAD_IN TV5 TV4 TV3 TV2 TV1 TV0
+ L_SAMPLE L_CAL L_COMP_ENABLE L_CLR L_PA4 L_PA3 L_PA2 L_PA1 L_PA0 L_PB4 L_PB3 L_PB2 L_PB1 L_PB0
+ L_NA4 L_NA3 L_NA2 L_NA1 L_NA0 L_NB4 L_NB3 L_NB2 L_NB1 L_NB0
+ L_TP4 L_TP3 L_TP2 L_TP1 L_TP0 L_TN4 L_TN3 L_TN2 L_TN1 L_TN0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID L_CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0 VLOGIC 0 sar_logic

* OUTPUT DRIVERS
* The same kit buffers as the converter's top level, each loaded by 10 fF (estimate) for the
* block input and wire beyond it.
.subckt driver in out vddd
XBUF in 0 0 vddd vddd out sky130_fd_sc_hd__buf_2
CLOAD out 0 10f
.ends driver

XOUT_SAMPLE L_SAMPLE SAMPLE VDDD driver
XOUT_CAL L_CAL CAL VDDD driver
XOUT_CLR L_CLR CLR VDDD driver
XOUT_VCM_OFF L_CAL_DONE CAL_DONE VDDD driver
XOUT_PA4 L_PA4 PA4 VDDD driver
XOUT_PA3 L_PA3 PA3 VDDD driver
XOUT_PA2 L_PA2 PA2 VDDD driver
XOUT_PA1 L_PA1 PA1 VDDD driver
XOUT_PA0 L_PA0 PA0 VDDD driver
XOUT_PB4 L_PB4 PB4 VDDD driver
XOUT_PB3 L_PB3 PB3 VDDD driver
XOUT_PB2 L_PB2 PB2 VDDD driver
XOUT_PB1 L_PB1 PB1 VDDD driver
XOUT_PB0 L_PB0 PB0 VDDD driver
XOUT_NA4 L_NA4 NA4 VDDD driver
XOUT_NA3 L_NA3 NA3 VDDD driver
XOUT_NA2 L_NA2 NA2 VDDD driver
XOUT_NA1 L_NA1 NA1 VDDD driver
XOUT_NA0 L_NA0 NA0 VDDD driver
XOUT_NB4 L_NB4 NB4 VDDD driver
XOUT_NB3 L_NB3 NB3 VDDD driver
XOUT_NB2 L_NB2 NB2 VDDD driver
XOUT_NB1 L_NB1 NB1 VDDD driver
XOUT_NB0 L_NB0 NB0 VDDD driver
XOUT_TP4 L_TP4 TRIMP4 VDDD driver
XOUT_TP3 L_TP3 TRIMP3 VDDD driver
XOUT_TP2 L_TP2 TRIMP2 VDDD driver
XOUT_TP1 L_TP1 TRIMP1 VDDD driver
XOUT_TP0 L_TP0 TRIMP0 VDDD driver
XOUT_TN4 L_TN4 TRIMN4 VDDD driver
XOUT_TN3 L_TN3 TRIMN3 VDDD driver
XOUT_TN2 L_TN2 TRIMN2 VDDD driver
XOUT_TN1 L_TN1 TRIMN1 VDDD driver
XOUT_TN0 L_TN0 TRIMN0 VDDD driver

* COMPARATOR CLOCK GATE
* As in the control view, on the buffered clock pin, loaded by 20 fF (estimate) for the
* comparator's tail and reset gates and their wire.
XCLK_INV CLK_IN 0 0 VDDD VDDD CLK_B sky130_fd_sc_hd__clkinv_2
XCLK_GATE CLK_B L_COMP_ENABLE 0 0 VDDD VDDD CLKC sky130_fd_sc_hd__dlclkp_4
CCLKC CLKC 0 20f

* RESULT LOADS
* The receiver's registers and wire on the result word, 10 fF each (estimate).
CCODE5 CODE5 0 10f
CCODE4 CODE4 0 10f
CCODE3 CODE3 0 10f
CCODE2 CODE2 0 10f
CCODE1 CODE1 0 10f
CCODE0 CODE0 0 10f
CVALID VALID 0 10f
CTW5 TRIM_WORD5 0 10f
CTW4 TRIM_WORD4 0 10f
CTW3 TRIM_WORD3 0 10f
CTW2 TRIM_WORD2 0 10f
CTW1 TRIM_WORD1 0 10f
CTW0 TRIM_WORD0 0 10f

* MEASURES
* With reset released at 246 ns, frames start at 1030.5 ns and every microsecond after. Two are
* averaged, because the routed cells and their wire loads cost about 2.5 minutes of CPU for every
* 1 us simulated.
* The step is held to 0.5 ns, because with steps of 1 ns a kit flop can follow its D input while
* the clock is still high, and the step counter jumps.
.save i(vlogic) i(vddd) v(valid) v(cal_done)
.option klu
.tran 1n 3.05u 0 0.5n

.control
set num_threads=1
run
meas tran logic_current avg i(vlogic) from=1030.5n to=3030.5n
meas tran driver_current avg i(vddd) from=1030.5n to=3030.5n
meas tran cal_done_v find v(cal_done) at=1025n
meas tran valid_first when v(valid)=0.6 rise=1 from=1030.5n
meas tran valid_last when v(valid)=0.6 rise=2 from=1030.5n
echo "logic_current_a: $&logic_current"
echo "driver_current_a: $&driver_current"
echo "cal_done_v: $&cal_done_v"
echo "valid_first_s: $&valid_first"
echo "valid_last_s: $&valid_last"
.endc
.end
