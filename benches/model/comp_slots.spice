Comparator flip points against trim code, one decision a slot, for the converter model

.include @HEADER@
.include @NETLIST@
.include @KIT@

* SUPPLIES AND COMMON MODE
vsup vdd 0 pwl(0 0 10n {vdd})
vrefsrc vref_src 0 pwl(0 0 10n {vref})
rref vref_src vref 50
xvcm vref vdd 0 vcm 0 sar_vcm

* SLOTS
* Each 62.5 ns slot sets its differential input and trim word 32.5 ns before the comparator
* clock rises, then evaluates for 31 ns. The sources come from the generated file.
.include @SLOTS@
rsrcp inp_src topp 1k
rsrcn inn_src topn 1k

* INPUT LOAD
* The DAC at mid, as the plates see it in conversion.
xhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xlow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xdac vref vdd 0 topp topn high high high high high low low low low low
+ high high high high high low low low low low sar_cdac

* COMPARATOR AND ITS LOAD
xbclk clk_src 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xbtp4 tp4_src 0 0 vdd vdd tp4 sky130_fd_sc_hd__buf_2
xbtp3 tp3_src 0 0 vdd vdd tp3 sky130_fd_sc_hd__buf_2
xbtp2 tp2_src 0 0 vdd vdd tp2 sky130_fd_sc_hd__buf_2
xbtp1 tp1_src 0 0 vdd vdd tp1 sky130_fd_sc_hd__buf_2
xbtp0 tp0_src 0 0 vdd vdd tp0 sky130_fd_sc_hd__buf_2
xbtn4 tn4_src 0 0 vdd vdd tn4 sky130_fd_sc_hd__buf_2
xbtn3 tn3_src 0 0 vdd vdd tn3 sky130_fd_sc_hd__buf_2
xbtn2 tn2_src 0 0 vdd vdd tn2 sky130_fd_sc_hd__buf_2
xbtn1 tn1_src 0 0 vdd vdd tn1 sky130_fd_sc_hd__buf_2
xbtn0 tn0_src 0 0 vdd vdd tn0 sky130_fd_sc_hd__buf_2
xdut vdd 0 topp topn vcm low clkc low tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 cmpp cmpn sar_comp
xbufp cmpp 0 0 vdd vdd cmpp_out sky130_fd_sc_hd__buf_2
xbufn cmpn 0 0 vdd vdd cmpn_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* The latch outputs are read within a few mV of the flip point, which needs the tighter
* relative tolerance. The step must stay at 0.5 ns or less, because at tt 1 ns and 2 ns moved
* readings near the flip point by up to 1 mV and made them depend on the decision before.
option reltol=1e-4
save v(vdd) v(xdut.xp) v(xdut.xn)
tran 0.1n @STOP@ 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata comp_slots.dat v(vdd) v(xdut.xp) v(xdut.xn)
.endc

.end
