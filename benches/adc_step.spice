Whole converter: calibration and six conversions of a stepped input through 1 kOhm

.include circuits/sar_adc.spice
.include benches/stimulus.spice

* STEPPED INPUT
* Code centres (code - 31.5 LSB) on both signs, changed 200 ns after each sampling edge.
* Frame n starts at 1405.5 ns + n us and samples 500 ns later.
.param lsb={2*vref/64} cm=0.5
.param vd0={(33-31.5)*lsb} vd1={(30-31.5)*lsb} vd2={(61-31.5)*lsb}
.param vd3={(3-31.5)*lsb} vd4={(40-31.5)*lsb} vd5={(21-31.5)*lsb}
VINP INP_SRC 0 PWL(0 {cm+vd0/2} 2.1u {cm+vd0/2} 2.105u {cm+vd1/2} 3.1u {cm+vd1/2} 3.105u {cm+vd2/2}
+ 4.1u {cm+vd2/2} 4.105u {cm+vd3/2} 5.1u {cm+vd3/2} 5.105u {cm+vd4/2} 6.1u {cm+vd4/2} 6.105u {cm+vd5/2})
VINN INN_SRC 0 PWL(0 {cm-vd0/2} 2.1u {cm-vd0/2} 2.105u {cm-vd1/2} 3.1u {cm-vd1/2} 3.105u {cm-vd2/2}
+ 4.1u {cm-vd2/2} 4.105u {cm-vd3/2} 5.1u {cm-vd3/2} 5.105u {cm-vd4/2} 6.1u {cm-vd4/2} 6.105u {cm-vd5/2})
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* CONVERTER
XADC VDDA VDDD 0 VREF INP INN CLK RST_N 0 0 0 0 0 0 0 0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0 sar_adc

* OUTPUT PROBES
* The logic's outputs are event nodes, so they are brought out as levels, and each word as one
* voltage equal to its value.
.model probe_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
APROBE [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE
+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0]
+ [PCODE5 PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 VALID_LEVEL CAL_DONE_LEVEL
+ PTRIM5 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0] probe_out
BCODE CODE_VALUE 0 V = 32*v(PCODE5) + 16*v(PCODE4) + 8*v(PCODE3) + 4*v(PCODE2) + 2*v(PCODE1) + v(PCODE0)
BTRIM TRIM_VALUE 0 V = 32*v(PTRIM5) + 16*v(PTRIM4) + 8*v(PTRIM3) + 4*v(PTRIM2) + 2*v(PTRIM1) + v(PTRIM0)

* analog supply and reference power at the block pins
BPOWER POWER 0 V = v(VDDA)*(-i(VVDDA)) + v(VREF)*(-i(VVREF))

.control
set num_threads=1

* Default relative tolerance. Conversion decisions sit at least half an LSB from a flip point,
* and a calibration decision that turns the other way moves the trim word by one code, well
* inside the code-centre margin. comp_offset keeps reltol=1e-4 for its flip points.

save v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA) v(POWER)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
tran 0.25n 8u 0 10n

* power over six whole frames from the first sampling edge after calibration
let vhalf = v(VDDA)[length(v(VDDA)) - 1] / 2
meas tran t_cal_done when v(CAL_DONE_LEVEL)=0.5 rise=1
meas tran t_first_sample when v(xadc.sample)=$&vhalf fall=1 td=$&t_cal_done
let t_power_end = t_first_sample + 6u
meas tran power_avg avg v(POWER) from=$&t_first_sample to=$&t_power_end
let power_analog_uw = power_avg * 1e6
print power_analog_uw

* waveforms for the conversion measurement
linearize v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
set wr_singlescale
set wr_vecnames
wrdata adc_step.dat v(RST_SRC) v(INP_SRC) v(INN_SRC) v(VREF_SRC) v(VDDA)
+ v(xadc.xcontrol.clk_in) v(xadc.xcontrol.cmpp_in) v(xadc.clkc) v(xadc.sample)
+ v(CODE_VALUE) v(VALID_LEVEL) v(CAL_DONE_LEVEL) v(TRIM_VALUE)
.endc

.end
