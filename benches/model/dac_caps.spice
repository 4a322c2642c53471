DAC halves on the held top plates, with the sampler and comparator attached, for the converter model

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

* zero differential input at the common mode, through 1 kOhm per side
VINP INP_SRC 0 PWL(0 0 100n 0.5)
VINN INN_SRC 0 PWL(0 0 100n 0.5)
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* HOLD AND HALF MOVES
* The plates are held from 1.0 us. Every 50 ns from 1.05 us one half of each side moves, as the
* trials of a conversion move them: first PA4..PA0 down with NB4..NB0 up, then PB4..PB0 up with
* NA4..NA0 down. The controls come from the generated file, through kit buffers.
.include @MOVES@

* BLOCKS
XBOOST VDDA 0 CLK HIGH VBOOST sar_boost
XSAMPLER VDDA 0 VBOOST INP INN TOPP TOPN SAMPLE sar_sampler
XDAC VREF VDDA 0 TOPP TOPN PA4 PA3 PA2 PA1 PA0 PB4 PB3 PB2 PB1 PB0
+ NA4 NA3 NA2 NA1 NA0 NB4 NB3 NB2 NB1 NB0 sar_cdac
XCOMP VDDA 0 TOPP TOPN VCM LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ CMPP CMPN sar_comp
XVCM VREF VDDA 0 VCM 0 sar_vcm
XBUF_LOW 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2
XLOAD_P CMPP 0 0 VDDD VDDD CMPP_IN sky130_fd_sc_hd__buf_2
XLOAD_N CMPN 0 0 VDDD VDDD CMPN_IN sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option reltol=1e-4
save v(TOPP) v(TOPN) v(VREF)
tran 0.5n 1560n 980n 2n
linearize v(TOPP) v(TOPN) v(VREF)
set wr_singlescale
set wr_vecnames
wrdata dac_caps.dat v(TOPP) v(TOPN) v(VREF)
.endc

.end
