Sampler pedestal against level on the converter's own top-plate load, for the converter model

.include @HEADER@
.include @NETLIST@
.include @KIT@

* SUPPLIES, REFERENCE AND CLOCK
VVDDA VDDA 0 PWL(0 0 100n {vdd})
VVDDD VDDD 0 PWL(0 0 100n {vdd})
VVREF VREF_SRC 0 PWL(0 0 100n {vref})
RVREF VREF_SRC VREF 50
VCLK CLK_SRC 0 PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n)
RCLK CLK_SRC CLK 50

* SAMPLING EDGES AND LEVELS
* Nine edges 250 ns apart from 900 ns, each after 200 ns of tracking, with the P side at 0 to
* 1 V in steps of 0.125 V and the N side mirrored. The levels move 40 ns into each hold, after
* the plates have been read, so no step couples through the open switches into a reading.
VSAMPLE SAMPLE_SRC 0 PWL(0 {vdd} 900n {vdd} 901n 0 950n 0 951n {vdd} 1150n {vdd} 1151n 0 1200n 0
+ 1201n {vdd} 1400n {vdd} 1401n 0 1450n 0 1451n {vdd} 1650n {vdd} 1651n 0 1700n 0
+ 1701n {vdd} 1900n {vdd} 1901n 0 1950n 0 1951n {vdd} 2150n {vdd} 2151n 0 2200n 0
+ 2201n {vdd} 2400n {vdd} 2401n 0 2450n 0 2451n {vdd} 2650n {vdd} 2651n 0 2700n 0
+ 2701n {vdd} 2900n {vdd} 2901n 0)
VINP INP_SRC 0 PWL(0 0 940n 0 941n 0.125 1190n 0.125 1191n 0.25 1440n 0.25 1441n 0.375
+ 1690n 0.375 1691n 0.5 1940n 0.5 1941n 0.625 2190n 0.625 2191n 0.75 2440n 0.75 2441n 0.875
+ 2690n 0.875 2691n 1)
VINN INN_SRC 0 PWL(0 1 940n 1 941n 0.875 1190n 0.875 1191n 0.75 1440n 0.75 1441n 0.625
+ 1690n 0.625 1691n 0.5 1940n 0.5 1941n 0.375 2190n 0.375 2191n 0.25 2440n 0.25 2441n 0.125
+ 2690n 0.125 2691n 0)
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* LOGIC LEVELS THROUGH KIT BUFFERS
XBUF_SAMPLE SAMPLE_SRC 0 0 VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2
XBUF_HIGH VDDD 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__buf_2
XBUF_LOW 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2

* BLOCKS
* DAC at mid and the comparator idle, as at the sampling edge of a conversion.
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

* Each plate is read 2 ns before its edge and held 30 ns after it, as in sampler_hold.
option reltol=1e-4
save v(TOPP) v(TOPN)
tran 0.5n 2940n 850n 1n
let k = 0
while k < 9
  let t_before = 898n + k*250n
  let t_after = 930n + k*250n
  meas tran p_before_$&k find v(TOPP) at=$&t_before
  meas tran p_after_$&k find v(TOPP) at=$&t_after
  meas tran n_before_$&k find v(TOPN) at=$&t_before
  meas tran n_after_$&k find v(TOPN) at=$&t_after
  let level_p = p_before_$&k
  let level_n = n_before_$&k
  let step_p = p_after_$&k - p_before_$&k
  let step_n = n_after_$&k - n_before_$&k
  echo "pedestal $&k $&level_p $&step_p $&level_n $&step_n"
  let k = k + 1
end
.endc

.end
