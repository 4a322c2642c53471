Boosted rail after a sleep: re-arm at reset, with the sampler as its load

* SUPPLIES, REFERENCE AND CLOCK
* The supplies are up from the start. The operating point is taken with CLK stopped and
* VBOOST held at VDD by an initial condition, which is the state after a long sleep once the
* rail has leaked back. CLK resumes at 30 ns.
VVDDA VDDA_SRC 0 {vdd}
VSENSE_BOOST VDDA_SRC VDDA_BOOST 0
VSENSE_SAMPLER VDDA_SRC VDDA 0
VVDDD VDDD 0 {vdd}
VVREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
VCLK CLK_SRC 0 PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n)
RCLK CLK_SRC CLK 50
.ic v(VBOOST)={vdd}

* RESET
* Asserted 2.5 ns after the fifth rising clock edge, so the pump has run from the leaked
* state, and held for the datasheet's minimum in whole clock cycles. Release then comes
* 2.5 ns after an edge, as in the converter decks, and the logic's first frame starts
* 810 ns after release and samples 500 ns later.
.param assert=282.5n hold=1u release={assert + hold}
VRST RST_SRC 0 PWL(0 {vdd} {assert} {vdd} {assert + 1n} 0 {release} 0 {release + 1n} {vdd})
RRST RST_SRC RST_N 50

* SAMPLE AS THE LOGIC DRIVES IT
* High through reset and calibration, then 1 MS/s frames that fall at each sampling edge.
.param first={release + 1310n}
VSAMPLE SAMPLE_SRC 0 PULSE({vdd} 0 {first} 1n 1n {500n - 1n} 1u)
XBUF_SAMPLE SAMPLE_SRC 0 0 VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2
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
tran 0.2n 7.6u 0 2n

* LEVEL OVER THE FIFTH LOADED FRAME
* Frames start 810 ns after release, 500 ns before each sampling edge.
let frame_start = $&first - 500n + 4u
let frame_end = frame_start + 1u
meas tran boost_mean avg v(VBOOST) from=$&frame_start to=$&frame_end
meas tran vdd_level avg v(VDDA) from=$&frame_start to=$&frame_end
let lift_v = boost_mean - vdd_level

* RE-ARM TIME FROM RELEASE
* The rail is unloaded until the first sampling edge and rises about 20 mV above its loaded
* mean meanwhile, which only speeds the sampler. The row therefore takes the last instant at
* which VBOOST is more than 20 mV below that mean. The two-sided figure is printed beside it.
let t = time
let before_end = t lt frame_end
let below = (v(VBOOST) lt boost_mean - 20m)*before_end
let outside = (abs(v(VBOOST) - boost_mean) gt 20m)*before_end
let rearm_ns = 1e9*(vecmax(below*t) - release)
let settle_ns = 1e9*(vecmax(outside*t) - release)

* HIGHEST LEVELS, RESET AND RE-ARM INCLUDED
let max_v = vecmax(v(VBOOST))
let flying_max_v = vecmax(v(xboost.xpump.flying))

echo "lift_v = $&lift_v"
echo "rearm_ns = $&rearm_ns"
echo "settle_ns = $&settle_ns"
echo "max_v = $&max_v"
echo "flying_max_v = $&flying_max_v"
.endc

.end
