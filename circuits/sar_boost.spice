.subckt sar_boost VDD VSS CLK VBOOST

* CLOCK BUFFERS ON VDD
xclk1 CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__inv_1
xclk2 clk_b VSS VSS VDD VDD clk_a sky130_fd_sc_hd__inv_1

* LEVEL DETECTORS
* Each sense PMOS charges its node while CLK is high, and the flop reads the node at the
* falling edge. The far detector is 2.5 times stronger, so it trips below the final one
* at every corner and hands the last part of the lift to the small pump.
xsense_final sense_final VDD VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; final level VDD + 0.36 V at ff_hot, + 0.57 V at tt
xreset_final sense_final clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears the node while CLK is low
xread_final_n read_final sense_final VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar current
xread_final_p read_final sense_final VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar current
xflop_final clk_b read_final VSS VSS VDD VDD low_final sky130_fd_sc_hd__dfxtp_1
xsense_far sense_far VDD VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2.5 times the final detector
xreset_far sense_far clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears the node while CLK is low
xread_far_n read_far sense_far VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar current
xread_far_p read_far sense_far VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar current
xflop_far clk_b read_far VSS VSS VDD VDD low_far sky130_fd_sc_hd__dfxtp_1

* PUMP ENABLES
* A flop changes at the falling edge of CLK, while the gated phase is low, so a pump
* phase is never cut short.
xgate_small clk_a low_final VSS VSS VDD VDD phase_small_b sky130_fd_sc_hd__nand2_1
xgate_big clk_a low_far VSS VSS VDD VDD phase_big_b sky130_fd_sc_hd__nand2_1
xphase_small phase_small_b VSS VSS VDD VDD phase_small sky130_fd_sc_hd__inv_1
xphase_big phase_big_b VSS VSS VDD VDD phase_big sky130_fd_sc_hd__inv_1

* SMALL PUMP
* Keeps VBOOST at the final level against the sampler's gate charge.
xsmall phase_small phase_small_b VDD VSS VBOOST sar_boost_pump_small

* BIG PUMP
* Lifts VBOOST from VDD at power-up and stops short of the final level.
xbig phase_big phase_big_b VDD VSS VBOOST sar_boost_pump_big

* CLAMP
* Backstop only. The detectors regulate.
xclamp VDD VDD VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so it wastes little at the regulated level

* RESERVOIR
* Tied to VDD, so VBOOST rises with the supply ramp and the pump lifts only the last 0.4 V.
xreservoir1 VBOOST VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.5 pF, with xreservoir2 holds the sampling-edge dip near 25 mV
xreservoir2 VBOOST VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.5 pF

.ends sar_boost

.subckt sar_boost_pump_big PHASE PHASE_B VDD VSS VBOOST

* LEVEL SHIFTER
* Its falling outputs lead and its rising outputs lag, so after the inverters below each
* switch opens before the other one closes.
xshift_n1 pre_b PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; overpowers the pull-up at ss_cold
xshift_n2 transfer_b PHASE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; overpowers the pull-up at ss_cold
xshift_p1 pre_b transfer_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, loses the fight
xshift_p2 transfer_b pre_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, loses the fight
xpre_n pre_off pre_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_p pre_off pre_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtransfer_n transfer_off transfer_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtransfer_p transfer_off transfer_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BOTTOM PLATE DRIVER
* Rises only once the transfer switch is closed, and slowly, so the flying node stays
* near VBOOST instead of jumping to twice VDD.
xbottom_n bottom transfer_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom_p bottom transfer_off VDD VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; 5 ns edge, so the flying node stays near VBOOST

* SWITCHES AND FLYING CAPACITOR
xprecharge flying pre_off VDD VBOOST sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; refills the flying capacitor within 3 ns
xtransfer flying transfer_off VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties the flying capacitor within 3 ns
xflying flying bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 290 fF, sized for the start-up lift

.ends sar_boost_pump_big

.subckt sar_boost_pump_small PHASE PHASE_B VDD VSS VBOOST

* LEVEL SHIFTER
xshift_n1 pre_b PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; overpowers the pull-up at ss_cold
xshift_n2 transfer_b PHASE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; overpowers the pull-up at ss_cold
xshift_p1 pre_b transfer_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, loses the fight
xshift_p2 transfer_b pre_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, loses the fight
xpre_n pre_off pre_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_p pre_off pre_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtransfer_n transfer_off transfer_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtransfer_p transfer_off transfer_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BOTTOM PLATE DRIVER
xbottom_n bottom transfer_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbottom_p bottom transfer_off VDD VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5 ns edge, so the flying node stays near VBOOST

* SWITCHES AND FLYING CAPACITOR
xprecharge flying pre_off VDD VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; refills the flying capacitor within 3 ns
xtransfer flying transfer_off VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; empties the flying capacitor within 3 ns
xflying flying bottom sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 ; 85 fF, outruns the sampler and the detectors at ff_hot

.ends sar_boost_pump_small
