Sampler on-resistance and plate capacitance against level, for the converter model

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

* INPUT RAMPS
* Both sides ramp across the whole range at 1 V/us from 700 ns, once VBOOST has settled, the P side
* up and the N side down. The ramps start 100 mV outside the range, so the lag has settled by the
* time they reach it. The plate current is then about 3 uA, read across the 1 kOhm sources.
VINP INP_SRC 0 PWL(0 -0.1 700n -0.1 1900n 1.1)
VINN INN_SRC 0 PWL(0 1.1 700n 1.1 1900n -0.1)
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* LOGIC LEVELS THROUGH KIT BUFFERS
XBUF_SAMPLE VDDD 0 0 VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2
XBUF_HIGH VDDD 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__buf_2
XBUF_LOW 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2

* BLOCKS
* DAC at mid and the comparator idle in conversion, as while the converter tracks.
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

* The switch drop is a few mV, so the relative tolerance must resolve well under 1 mV.
option reltol=1e-4
save v(INP_SRC) v(INP) v(TOPP) v(INN_SRC) v(INN) v(TOPN)
tran 0.5n 1900n 650n 1n
linearize v(INP_SRC) v(INP) v(TOPP) v(INN_SRC) v(INN) v(TOPN)
set wr_singlescale
set wr_vecnames
wrdata sampler_ron.dat v(INP_SRC) v(INP) v(TOPP) v(INN_SRC) v(INN) v(TOPN)
.endc

.end
