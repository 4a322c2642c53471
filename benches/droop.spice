Top-plate droop: hold for 1 us while the input moves to the far rail

* Sampler, DAC and comparator as in the converter. The logic's outputs are driven here by kit
* buffers from bench sources: the DAC rests at mid, the comparator is idle in precharge with
* its multiplexer in conversion mode, so only leakage moves the held plates.

* SUPPLIES AND REFERENCE
.param ramp=100n
VVDDA VDDA 0 PWL(0 0 {ramp} {vdd})
VVDDD VDDD 0 PWL(0 0 {ramp} {vdd})
VVREF VREF_SRC 0 PWL(0 0 {ramp} {vref})
RVREF VREF_SRC VREF 50
VCLK CLK_SRC 0 PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n)
RCLK CLK_SRC CLK 50

* HOLD SEQUENCE
* Hold A samples +30.7 LSB at 1.0 us and swings the input to -32 LSB at 1.02 us.
* Hold B samples -30.7 LSB at 3.1 us and swings the input to +32 LSB at 3.12 us.
* The held value is read 19 ns after the sampling edge, once the sampler's staged turn-off
* has finished at every corner (12.6 ns at ss_cold), and again 1 us later.
.param near=0.48 far=0.5
VSAMPLE SAMPLE_SRC 0 PWL(0 0 {ramp} {vdd} 1u {vdd} 1.001u 0 2.1u 0 2.101u {vdd} 3.1u {vdd} 3.101u 0)
VINP INP_SRC 0 PWL(0 {0.5+near} 1.02u {0.5+near} 1.025u {0.5-far} 2.05u {0.5-far} 2.055u {0.5-near}
+ 3.12u {0.5-near} 3.125u {0.5+far})
VINN INN_SRC 0 PWL(0 {0.5-near} 1.02u {0.5-near} 1.025u {0.5+far} 2.05u {0.5+far} 2.055u {0.5+near}
+ 3.12u {0.5+near} 3.125u {0.5-far})
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* LOGIC LEVELS THROUGH KIT BUFFERS
XBUF_SAMPLE SAMPLE_SRC 0 0 VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2
XBUF_HIGH VDDD 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__buf_2
XBUF_LOW 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2

* BLOCKS
* reset released from power-up
XBOOST VDDA 0 CLK HIGH VBOOST sar_boost
XSAMPLER VDDA 0 VBOOST INP INN TOPP TOPN SAMPLE sar_sampler
XDAC VREF VDDA 0 TOPP TOPN
+ HIGH HIGH HIGH HIGH HIGH LOW LOW LOW LOW LOW
+ HIGH HIGH HIGH HIGH HIGH LOW LOW LOW LOW LOW sar_cdac
XCOMP VDDA 0 TOPP TOPN VCM LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ CMPP CMPN sar_comp
XVCM VREF VDDA 0 VCM 0 sar_vcm
XLOAD_P CMPP 0 0 VDDD VDDD CMPP_IN sky130_fd_sc_hd__buf_2
XLOAD_N CMPN 0 0 VDDD VDDD CMPN_IN sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(TOPP) v(TOPN) v(INP_SRC) v(INN_SRC) v(VREF_SRC)
tran 0.5n 4.2u

let lsb = 2 * v(VREF_SRC)[length(v(VREF_SRC)) - 1] / 64
let top_diff = v(TOPP) - v(TOPN)
let input_diff = v(INP_SRC) - v(INN_SRC)

* hold A
meas tran track_a find input_diff at=0.99u
meas tran held_a find top_diff at=1.019u
meas tran end_a find top_diff at=2.019u

* hold B
meas tran track_b find input_diff at=3.09u
meas tran held_b find top_diff at=3.119u
meas tran end_b find top_diff at=4.119u

let droop_a_lsb = abs(end_a - held_a) / lsb
let droop_b_lsb = abs(end_b - held_b) / lsb
let pedestal_a_lsb = (held_a - track_a) / lsb
let pedestal_b_lsb = (held_b - track_b) / lsb
let droop_lsb = droop_a_lsb * (droop_a_lsb ge droop_b_lsb) + droop_b_lsb * (droop_b_lsb gt droop_a_lsb)
let pedestal_a_abs = abs(pedestal_a_lsb)
let pedestal_b_abs = abs(pedestal_b_lsb)
let pedestal_lsb = pedestal_a_abs * (pedestal_a_abs ge pedestal_b_abs) + pedestal_b_abs * (pedestal_b_abs gt pedestal_a_abs)
print droop_a_lsb droop_b_lsb pedestal_a_lsb pedestal_b_lsb
print droop_lsb pedestal_lsb
.endc

.end
