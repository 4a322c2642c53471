Full-scale DAC gain on the held top plates, with the sampler and comparator as the plates' load

* The blocks are those of the converter. Bench sources drive the logic levels through kit
* buffers: after a zero differential sample, every weight of one side moves down and every
* weight of the other side up, which is the full-scale step of 31 LSB.

* SUPPLIES AND REFERENCE
.param ramp=100n
VVDDA VDDA 0 PWL(0 0 {ramp} {vdd})
VVDDD VDDD 0 PWL(0 0 {ramp} {vdd})
VVREF VREF_SRC 0 PWL(0 0 {ramp} {vref})
RVREF VREF_SRC VREF 50
VCLK CLK_SRC 0 PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n)
RCLK CLK_SRC CLK 50

* HOLD SEQUENCE
* Hold A samples at 1.0 us and moves P down and N up at 1.05 us. Hold B samples at 1.6 us and
* moves P up and N down at 1.65 us. The DAC returns to mid while the sampler tracks.
VSAMPLE SAMPLE_SRC 0 PWL(0 0 {ramp} {vdd} 1u {vdd} 1.001u 0 1.3u 0 1.301u {vdd} 1.6u {vdd} 1.601u 0)
VPA PA_SRC 0 PWL(0 0 {ramp} {vdd} 1.05u {vdd} 1.051u 0 1.3u 0 1.301u {vdd})
VPB PB_SRC 0 PWL(0 0 1.65u 0 1.651u {vdd})
VNA NA_SRC 0 PWL(0 0 {ramp} {vdd} 1.65u {vdd} 1.651u 0)
VNB NB_SRC 0 PWL(0 0 1.05u 0 1.051u {vdd} 1.3u {vdd} 1.301u 0)

* zero differential input at the common mode, through 1 kOhm per side
VINP INP_SRC 0 PWL(0 0 {ramp} 0.5)
VINN INN_SRC 0 PWL(0 0 {ramp} 0.5)
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* LOGIC LEVELS THROUGH KIT BUFFERS
XBUF_SAMPLE SAMPLE_SRC 0 0 VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2
XBUF_PA PA_SRC 0 0 VDDD VDDD PA sky130_fd_sc_hd__buf_4
XBUF_PB PB_SRC 0 0 VDDD VDDD PB sky130_fd_sc_hd__buf_4
XBUF_NA NA_SRC 0 0 VDDD VDDD NA sky130_fd_sc_hd__buf_4
XBUF_NB NB_SRC 0 0 VDDD VDDD NB sky130_fd_sc_hd__buf_4
XBUF_LOW 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2

* BLOCKS
* reset released from power-up
XBOOST VDDA 0 CLK VDDD VBOOST sar_boost
XSAMPLER VDDA 0 VBOOST INP INN TOPP TOPN SAMPLE sar_sampler
XDAC VREF VDDA 0 TOPP TOPN PA PA PA PA PA PB PB PB PB PB NA NA NA NA NA NB NB NB NB NB sar_cdac
XCOMP VDDA 0 TOPP TOPN VCM LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ CMPP CMPN sar_comp
XVCM VREF VDDA 0 VCM 0 sar_vcm
XLOAD_P CMPP 0 0 VDDD VDDD CMPP_IN sky130_fd_sc_hd__buf_2
XLOAD_N CMPN 0 0 VDDD VDDD CMPN_IN sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(TOPP) v(TOPN) v(VREF_SRC)
tran 0.5n 1.72u 0 2n

* The full step is read 60 ns after the DAC moves, when the 16 Cu trial has settled at every
* corner and the plates have drooped by less than 0.01 LSB.
let lsb = 2 * v(VREF_SRC)[length(v(VREF_SRC)) - 1] / 64
let top_diff = v(TOPP) - v(TOPN)
meas tran held_a find top_diff at=1.045u
meas tran moved_a find top_diff at=1.11u
meas tran held_b find top_diff at=1.645u
meas tran moved_b find top_diff at=1.71u

let full_down_lsb = (held_a - moved_a) / lsb
let full_up_lsb = (moved_b - held_b) / lsb
let gain_error_down_lsb = full_down_lsb - 31
let gain_error_up_lsb = full_up_lsb - 31
let error_down_abs = abs(gain_error_down_lsb)
let error_up_abs = abs(gain_error_up_lsb)
let gain_error_lsb = gain_error_down_lsb * (error_down_abs ge error_up_abs) + gain_error_up_lsb * (error_up_abs gt error_down_abs)
print full_down_lsb full_up_lsb gain_error_down_lsb gain_error_up_lsb
print gain_error_lsb
.endc

.end
