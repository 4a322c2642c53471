Whole converter with the routed logic on kit cells: calibration, two conversions, logic clock-to-output delays

.include build/gate_level/sar_adc_gates.spice
.include build/gate_level/sar_logic_cells.spice
.include benches/stimulus.spice

* STEPPED INPUT
* Two code centres on both signs, changed 200 ns after the first sampling edge.
.param lsb={2*vref/64} cm=0.5
.param vd0={(40-31.5)*lsb} vd1={(21-31.5)*lsb}
VINP INP_SRC 0 PWL(0 {cm+vd0/2} 2.1u {cm+vd0/2} 2.105u {cm+vd1/2})
VINN INN_SRC 0 PWL(0 {cm-vd0/2} 2.1u {cm-vd0/2} 2.105u {cm-vd1/2})
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* CONVERTER
XADC VDDA VDDD 0 VREF INP INN CLK RST_N 0 0 0 0 0 0 0 0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0 sar_adc

* RESULT LOADS
* The receiver's registers and wire, 10 fF on each result bit (estimate).
CCODE5 CODE5 0 10f
CCODE4 CODE4 0 10f
CCODE3 CODE3 0 10f
CCODE2 CODE2 0 10f
CCODE1 CODE1 0 10f
CCODE0 CODE0 0 10f
CVALID VALID 0 10f
CTW4 TRIM_WORD4 0 10f

* First trim unit of the sign decision, on whichever side won.
BTRIM TRIM_FIRST 0 V = max(v(xadc.xcontrol.l_tp4), v(xadc.xcontrol.l_tn4))

* First trial of a frame: PA4 falls for a positive sign and NA4 for a negative one.
BTRIAL TRIAL 0 V = min(v(xadc.l_pa4), v(xadc.l_na4))

.control
set num_threads=1
option klu
save v(xadc.xcontrol.clk_in) v(xadc.l_sample) v(xadc.xcontrol.l_cal) v(xadc.clkc) v(xadc.xcontrol.l_clr) v(TRIAL)
+ v(CAL_DONE) v(TRIM_FIRST) v(VALID) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VDDA)

* The step is held to 0.25 ns because the logic here is kit cells, not events. With steps of
* several nanoseconds after a clock edge a flop's output follows its D input while clk is high,
* and the step counter skips.
tran 0.25n 3.45u 0 0.25n

* CLOCK-TO-OUTPUT DELAYS
* Each output's first change after its event, against the clock edge within half a cycle before.
let vhalf = v(VDDA)[length(v(VDDA)) - 1] / 2
let half_cycle = 31.25e-9

meas tran t_clr when v(xadc.xcontrol.l_clr)=$&vhalf fall=1 td=621n
meas tran t_trim when v(TRIM_FIRST)=$&vhalf rise=1 td=621n
meas tran t_cal when v(xadc.xcontrol.l_cal)=$&vhalf fall=1 td=621n
meas tran t_cal_done when v(CAL_DONE)=$&vhalf rise=1 td=621n
meas tran t_sample when v(xadc.l_sample)=$&vhalf fall=1 td=$&t_cal_done
meas tran t_trial when v(TRIAL)=$&vhalf fall=1 td=$&t_sample
meas tran t_clkc when v(xadc.clkc)=$&vhalf rise=1 td=$&t_sample
meas tran t_valid when v(VALID)=$&vhalf rise=1 td=$&t_sample

let from_clr = t_clr - half_cycle
let from_trim = t_trim - half_cycle
let from_cal = t_cal - half_cycle
let from_cal_done = t_cal_done - half_cycle
let from_sample = t_sample - half_cycle
let from_trial = t_trial - half_cycle
let from_clkc = t_clkc - half_cycle
let from_valid = t_valid - half_cycle
meas tran edge_clr when v(xadc.xcontrol.clk_in)=$&vhalf rise=1 td=$&from_clr
meas tran edge_trim when v(xadc.xcontrol.clk_in)=$&vhalf rise=1 td=$&from_trim
meas tran edge_cal when v(xadc.xcontrol.clk_in)=$&vhalf rise=1 td=$&from_cal
meas tran edge_cal_done when v(xadc.xcontrol.clk_in)=$&vhalf rise=1 td=$&from_cal_done
meas tran edge_sample when v(xadc.xcontrol.clk_in)=$&vhalf rise=1 td=$&from_sample
meas tran edge_trial when v(xadc.xcontrol.clk_in)=$&vhalf rise=1 td=$&from_trial
meas tran edge_clkc when v(xadc.xcontrol.clk_in)=$&vhalf fall=1 td=$&from_clkc
meas tran edge_valid when v(xadc.xcontrol.clk_in)=$&vhalf rise=1 td=$&from_valid

let delay_clr_ns = (t_clr - edge_clr) * 1e9
let delay_trim_ns = (t_trim - edge_trim) * 1e9
let delay_cal_ns = (t_cal - edge_cal) * 1e9
let delay_cal_done_ns = (t_cal_done - edge_cal_done) * 1e9
let delay_sample_ns = (t_sample - edge_sample) * 1e9
let delay_trial_ns = (t_trial - edge_trial) * 1e9
let delay_clkc_ns = (t_clkc - edge_clkc) * 1e9
let delay_valid_ns = (t_valid - edge_valid) * 1e9
print delay_clr_ns delay_trim_ns delay_cal_ns delay_cal_done_ns
print delay_sample_ns delay_trial_ns delay_clkc_ns delay_valid_ns

* CODES
* Each conversion's code, read 5 ns after its valid strobe rises.
meas tran t_valid2 when v(VALID)=$&vhalf rise=2 td=$&t_sample
let read1 = t_valid + 5n
let read2 = t_valid2 + 5n
let code_value = 32*(v(CODE5) gt vhalf) + 16*(v(CODE4) gt vhalf) + 8*(v(CODE3) gt vhalf) + 4*(v(CODE2) gt vhalf) + 2*(v(CODE1) gt vhalf) + (v(CODE0) gt vhalf)
meas tran code_first find code_value at=$&read1
meas tran code_second find code_value at=$&read2
let frame_ns = (t_valid2 - t_valid) * 1e9
print code_first code_second frame_ns

.endc

.end
