Whole converter: a sleep in mid-conversion, a reset on waking, calibration again and two conversions

.include circuits/sar_adc.spice

* SUPPLIES AND REFERENCE
.param ramp=100n
VVDDA VDDA 0 PWL(0 0 {ramp} {vdd})
VVDDD VDDD 0 PWL(0 0 {ramp} {vdd})
VVREF VREF_SRC 0 PWL(0 0 {ramp} {vref})
RVREF VREF_SRC VREF 50

* CLOCK
* Runs from power-up until it stops low in the second conversion cycle of the first frame
* (34 pulses), and resumes at wake, 4155 ns.
.param wake=4155n
VCLK_RUN CLK_SRC CLK_WAKE PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n 34)
VCLK_WAKE CLK_WAKE 0 PULSE(0 {vdd} {wake} 1n 1n 30.25n 62.5n)
RCLK CLK_SRC CLK 50

* RESET
* Power-up reset as in the other converter decks. On waking, reset is asserted 2.5 ns after the
* fifth clock edge, held for the datasheet's 1 us and released 2.5 ns after an edge.
.param assert={wake + 4*62.5n + 2.5n} release={assert + 1u}
VRST RST_SRC 0 PWL(0 0 620n 0 621n {vdd} {assert} {vdd} {assert + 1n} 0 {release} 0 {release + 1n} {vdd})
RRST RST_SRC RST_N 50
.csparam release={release}

* SLEEP
* A long sleep is compressed into 1.8 us: with the clock stopped, VBOOST is pulled back to VDD
* and VCM, whose divider is off in conversion, to ground through 1 kOhm. Both are stimulus only.
VLEAK LEAK 0 PWL(0 0 2200n 0 2201n 1 4000n 1 4001n 0)
.model leak_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
SLEAK_BOOST xadc.vboost VDDA LEAK 0 leak_switch
SLEAK_VCM xadc.vcm 0 LEAK 0 leak_switch

* INPUT
* Code centre 40 through the first frame and the first frame after waking, code centre 21 from
* 200 ns after that frame's sampling edge. The first frame after release samples 1310 ns later.
.param lsb={2*vref/64} cm=0.5
.param vd0={(40-31.5)*lsb} vd1={(21-31.5)*lsb} change={release + 1510n}
VINP INP_SRC 0 PWL(0 {cm+vd0/2} {change} {cm+vd0/2} {change + 5n} {cm+vd1/2})
VINN INN_SRC 0 PWL(0 {cm-vd0/2} {change} {cm-vd0/2} {change + 5n} {cm-vd1/2})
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
save v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA) v(xadc.vcm) v(xadc.vboost)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
tran 0.25n 8.3u 0 10n
linearize v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA) v(xadc.vcm) v(xadc.vboost)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
set wr_singlescale
set wr_vecnames
wrdata wake_reset.dat v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA) v(xadc.vcm) v(xadc.vboost)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
.endc

.end
