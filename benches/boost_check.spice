Boosted rail: start-up, level, ripple and power with the sampler as its load

* SUPPLIES, REFERENCE AND CLOCK
* As in the converter decks: supplies ramp over 100 ns and the clock starts at 30 ns.
.param ramp=100n
VVDDA VDDA_SRC 0 PWL(0 0 {ramp} {vdd})
VSENSE_BOOST VDDA_SRC VDDA_BOOST 0
VSENSE_SAMPLER VDDA_SRC VDDA 0
VVDDD VDDD 0 PWL(0 0 {ramp} {vdd})
VVREF VREF_SRC 0 PWL(0 0 {ramp} {vref})
RVREF VREF_SRC VREF 50
VCLK CLK_SRC 0 PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n)
RCLK CLK_SRC CLK 50

* SAMPLE AT 1 MS/S, THEN TRACKING ONLY
* SAMPLE is high for 8 of 16 clock cycles from the first clock edge, so the pump starts
* under load. From 6.03 us it stays high, and the rail rises to its unloaded level.
VSAMPLE SAMPLE_SRC 0 PWL(0 0 30n 0 31n {vdd} 530n {vdd} 531n 0
+ 1030n 0 1031n {vdd} 1530n {vdd} 1531n 0 2030n 0 2031n {vdd} 2530n {vdd} 2531n 0
+ 3030n 0 3031n {vdd} 3530n {vdd} 3531n 0 4030n 0 4031n {vdd} 4530n {vdd} 4531n 0
+ 5030n 0 5031n {vdd} 5530n {vdd} 5531n 0 6030n 0 6031n {vdd})
XBUF_SAMPLE SAMPLE_SRC 0 0 VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2

* INPUTS
VINP INP_SRC 0 0.75
VINN INN_SRC 0 0.25
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* BLOCKS
* Reset is released with the supply, so the lift runs on its timer from power-up.
XBOOST VDDA_BOOST 0 CLK HIGH VBOOST sar_boost
XSAMPLER VDDA 0 VBOOST INP INN TOPP TOPN SAMPLE sar_sampler
XDAC VREF VDDA 0 TOPP TOPN
+ HIGH HIGH HIGH HIGH HIGH LOW LOW LOW LOW LOW
+ HIGH HIGH HIGH HIGH HIGH LOW LOW LOW LOW LOW sar_cdac
XCOMP VDDA 0 TOPP TOPN VCM LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ CMPP CMPN sar_comp
XVCM VREF VDDA 0 VCM 0 sar_vcm
XBUF_HIGH VDDD 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__buf_2
XBUF_LOW 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2
XLOAD_P CMPP 0 0 VDDD VDDD CMPP_IN sky130_fd_sc_hd__buf_2
XLOAD_N CMPN 0 0 VDDD VDDD CMPN_IN sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(VBOOST) v(VDDA) i(VSENSE_BOOST) i(VSENSE_SAMPLER) v(xboost.xpump.flying)
tran 0.2n 9u 0 2n

* LEVEL AND RIPPLE OVER THE LAST LOADED FRAME
meas tran boost_mean avg v(VBOOST) from=5.03u to=6.03u
meas tran boost_low min v(VBOOST) from=5.03u to=6.03u
meas tran boost_high max v(VBOOST) from=5.03u to=6.03u
meas tran vdd_level avg v(VDDA) from=5.03u to=6.03u
let level_v = boost_mean
let lift_v = boost_mean - vdd_level
let ripple_mv = 1e3*(boost_high - boost_low)

* SETTLING
* The last instant before the unloaded tail at which VBOOST is more than 20 mV off its mean.
let t = time
let outside = (abs(v(VBOOST) - boost_mean) gt 20m)*(t lt 6.03u)
let outside_time = outside*t
let settle_ns = 1e9*vecmax(outside_time)

* HIGHEST LEVELS, UNLOADED TAIL INCLUDED
let max_v = vecmax(v(VBOOST))
let flying_max_v = vecmax(v(xboost.xpump.flying))

* POWER OVER THE LAST LOADED FRAME
meas tran boost_charge integ i(VSENSE_BOOST) from=5.03u to=6.03u
meas tran sampler_charge integ i(VSENSE_SAMPLER) from=5.03u to=6.03u
let boost_power_uw = 1e6*vdd_level*boost_charge/1u
let sampler_vdd_power_uw = 1e6*vdd_level*sampler_charge/1u

echo "level_v = $&level_v"
echo "lift_v = $&lift_v"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle_ns"
echo "max_v = $&max_v"
echo "flying_max_v = $&flying_max_v"
echo "boost_power_uw = $&boost_power_uw"
.endc

.end
