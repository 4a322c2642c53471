.subckt sar_boost VDD VSS CLK RST_N VBOOST

* CLOCK AND RESET BUFFERS ON VDD
xclk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__inv_1
xreset RST_N VSS VSS VDD VDD reset sky130_fd_sc_hd__inv_1

* START-UP TIMER
* Reset empties the timer, which drops the lift and closes the hold switch, so the rail
* is lifted again after every release and not only at power-up. After release the node
* crosses the inverter threshold 150 to 300 ns later. With reset tied high it starts with
* the supply instead, and a supply that ramps much slower than 100 ns then gets a smaller
* lift, which the pump finishes within a few microseconds.
xtimer_r1 VDD timer_1 VSS sky130_fd_pr__res_high_po_0p35 l=90 ; 270 kOhm in all
xtimer_r2 timer_1 timer_2 VSS sky130_fd_pr__res_high_po_0p35 l=90
xtimer_r3 timer_2 timer VSS sky130_fd_pr__res_high_po_0p35 l=90
xtimer_c timer VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, 220 ns with the resistor
xtimer_clear timer reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size, drops the lift within one clock cycle of reset at ss_cold
xtimer_inv1 timer VSS VSS VDD VDD early_b sky130_fd_sc_hd__inv_1
xtimer_inv2 early_b VSS VSS VDD VDD lift sky130_fd_sc_hd__inv_1
xtimer_inv3 lift VSS VSS VDD VDD lift_b sky130_fd_sc_hd__inv_1

* HOLD SWITCH
* Ties VBOOST to VDD until the lift. Its gate is shifted to VBOOST, so it is fully off after.
xhold_n1 hold_gate lift_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; overpowers the pull-up at ss_cold
xhold_n2 hold_gate_b lift VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; overpowers the pull-up at ss_cold
xhold_p1 hold_gate hold_gate_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, loses the fight
xhold_p2 hold_gate_b hold_gate VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, loses the fight
xhold VDD hold_gate VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; standard Vt, since an LVT device leaks 100 nA once off at ff_hot

* LIFT DRIVER
* The gate of the lift device falls slowly, so the hold switch is off before the plate
* moves, and the plate is then held hard on VDD as part of the reservoir.
xlift_gate_p lift_gate lift VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlift_gate_n lift_gate lift VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow pull-down
xlift_p lift_plate lift_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 ns with the lift capacitor, so it serves the sampling-edge dip
xlift_n lift_plate lift_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the plate down through the supply ramp

* RESERVOIR
* Both parts end on VDD in operation. The lift part starts on VSS, and moving it to VDD
* lifts VBOOST by VDD times its share of the rail's capacitance.
xreservoir1 VBOOST VDD sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 ; 1.39 pF, 4 pF in all holds the sampling-edge dip near 20 mV at ff_hot
xreservoir2 VBOOST VDD sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 ; 1.39 pF
xreservoir_lift VBOOST lift_plate sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75 ; 1.25 pF, lands the lift on the pump's loaded level

* PUMP
xpump clk_b lift_plate VDD VSS VBOOST sar_boost_pump

.ends sar_boost

.subckt sar_boost_pump PHASE ENABLE VDD VSS VBOOST

* BOTTOM PLATE DRIVER
* The plate stays down until ENABLE is high, so the flying node is off the rail during the lift.
xdrive_na bottom_b PHASE drive_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_nb drive_mid ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_pa bottom_b PHASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_pb bottom_b ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbottom_n bottom bottom_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 3 ns edge
xbottom_p bottom bottom_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 3 ns edge

* TRANSFER GATE
* Low only while PHASE is high and the bottom plate is nearly up, so the flying node is
* already lifted to VBOOST when it is connected and the rail does not dip.
xtransfer_pa transfer_gate PHASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtransfer_pb transfer_gate bottom VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; strong, high threshold on the plate
xtransfer_na transfer_gate bottom transfer_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, high threshold on the plate
xtransfer_nb transfer_mid PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRECHARGE GATE
* Low only while PHASE is low and the bottom plate is nearly down.
xprecharge_pa precharge_mid PHASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprecharge_pb precharge_gate_b bottom precharge_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, low threshold on the plate
xprecharge_na precharge_gate_b PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprecharge_nb precharge_gate_b bottom VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; strong, low threshold on the plate
xprecharge_n precharge_gate precharge_gate_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprecharge_p precharge_gate precharge_gate_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCHES AND CAPACITORS
* The switch gates swing only to VDD. Off, each switch then sees the lift, 0.33 to 0.43 V,
* as its gate drive, so both are standard Vt and leak about 1 nA at ff_hot.
* The flying node also carries about twice the flying capacitance to VSS, so a full VDD step
* on the bottom plate lifts it by a third of VDD. The charge per cycle then falls to zero as
* VBOOST approaches 1.33 VDD, which bounds VBOOST and the flying node without a clamp.
xprecharge flying precharge_gate VDD flying sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; own n-well on the flying node, so no body effect at ss_cold
xtransfer flying transfer_gate VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflying flying bottom sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 ; 65 fF, 50 mV below the open-circuit level at the sampler's load
xdivider flying VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 ; 125 fF, with the switches' junctions twice the flying capacitor

.ends sar_boost_pump
