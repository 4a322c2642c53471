Boosted rail on slow supply ramps, with reset held through the ramp and with reset tied high

* SUPPLIES AND REFERENCE
* held = 1 keeps reset low until 500 ns after the ramp, as the datasheet requires. held = 0
* lets RST_N rise with the supply, so the lift runs on its timer from power-up.
.param ramp=1u held=1 release={ramp + 500n}
VVDDA VDDA_SRC 0 PWL(0 0 {ramp} {vdd})
VSENSE_BOOST VDDA_SRC VDDA_BOOST 0
VSENSE_SAMPLER VDDA_SRC VDDA 0
VVDDD VDDD 0 PWL(0 0 {ramp} {vdd})
VVREF VREF_SRC 0 PWL(0 0 {ramp} {vref})
RVREF VREF_SRC VREF 50

* CLOCK AND RESET
* Both come through kit buffers on VDDD, so their levels follow the ramping supply.
VCLK CLK_SRC 0 PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n)
XBUF_CLK CLK_SRC 0 0 VDDD VDDD CLK_BUF sky130_fd_sc_hd__buf_2
RCLK CLK_BUF CLK 50
VRST RST_SRC 0 PWL(0 {vdd*(1 - held)} {release} {vdd*(1 - held)} {release + 1n} {vdd})
XBUF_RST RST_SRC 0 0 VDDD VDDD RST_BUF sky130_fd_sc_hd__buf_2
RRST RST_BUF RST_N 50

* SAMPLE AS THE LOGIC DRIVES IT
.param first={release + 1310n}
VSAMPLE SAMPLE_SRC 0 PULSE({vdd} 0 {first} 1n 1n {500n - 1n} 1u)
XBUF_SAMPLE SAMPLE_SRC 0 0 VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2
.csparam ramp={ramp}
.csparam release={release}
.csparam first={first}

* INPUTS
VINP INP_SRC 0 0.75
VINN INN_SRC 0 0.25
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* BLOCKS
XBOOST VDDA_BOOST 0 CLK RST_N VBOOST sar_boost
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
save v(VBOOST) v(VDDA) v(xboost.xpump.flying)
compose ramps values 1u 10u 1u 10u
compose helds values 1 1 0 0
let index = 0

* FOUR CASES
* Each figure is read against the mean over the fifth loaded frame. From release, the time
* is the last instant at which VBOOST is more than 20 mV below that mean. With reset tied
* high it is counted from the end of the ramp instead.
while index < 4
  let ramp_now = ramps[index]
  let held_now = helds[index]
  alterparam ramp = $&ramp_now
  alterparam held = $&held_now
  reset
  let stop_time = first + 4.6u
  tran 0.2n $&stop_time 0 2n

  let frame_start = first - 500n + 4u
  let frame_end = frame_start + 1u
  meas tran boost_mean avg v(VBOOST) from=$&frame_start to=$&frame_end
  meas tran vdd_level avg v(VDDA) from=$&frame_start to=$&frame_end
  meas tran level_at_release find v(VBOOST) at=$&release
  let t = time
  let below = (v(VBOOST) lt boost_mean - 20m)*(t lt frame_end)
  let last_below = vecmax(below*t)
  let lift = boost_mean - vdd_level
  let flying_max = vecmax(v(xboost.xpump.flying))
  let from_release = 1e9*(last_below - release)
  let from_ramp = 1e9*(last_below - ramp)

  if index = 0
    echo "held_1us_rearm_ns = $&from_release"
    echo "held_1us_lift_v = $&lift"
    echo "held_1us_flying_max_v = $&flying_max"
  end
  if index = 1
    echo "held_10us_rearm_ns = $&from_release"
    echo "held_10us_lift_v = $&lift"
    echo "held_10us_flying_max_v = $&flying_max"
  end
  if index = 2
    echo "free_1us_settle_ns = $&from_ramp"
    echo "free_1us_level_at_release_v = $&level_at_release"
    echo "free_1us_flying_max_v = $&flying_max"
  end
  if index = 3
    echo "free_10us_settle_ns = $&from_ramp"
    echo "free_10us_level_at_release_v = $&level_at_release"
    echo "free_10us_flying_max_v = $&flying_max"
  end
  let index = index + 1
end
.endc

.end
