.subckt sar_sampler VDD VSS INP INN TOPP TOPN SAMPLE

* SAMPLE INVERTER
xmin_n sample_b SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate_n starts with gate_p
xmin_p sample_b SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate_n starts with gate_p

* MAIN GATE RAMPS
* The ramping device of each driver runs saturated, so gate_n falls and gate_p
* rises as straight lines that mirror each other. Exponential edges leave a slow
* tail in the dummies' charge, which then leaks out through the source resistor.
xmgn_n gate_n sample_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 3 ns fall at tt, 4 ns at ss_cold
xmgn_p gate_n sample_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast turn-on
xmgp_p gate_p SAMPLE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; rise mirrors the gate_n fall
xmgp_n gate_p SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast turn-on

* FINISHING GATE DELAY
* The finishing gates are timed from the main gates, not from SAMPLE, so that they
* stay on until the main ramps are over at every corner.
xrsn gate_n sense_n VSS sky130_fd_pr__res_high_po_0p35 l=30 ; 1.6 ns delay at tt with xcsn
xcsn sense_n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 53 fF, swamps the inverter input
xrsp gate_p sense_p VSS sky130_fd_pr__res_high_po_0p35 l=30 ; 1.6 ns delay at tt with xcsp
xcsp sense_p VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 53 fF, swamps the inverter input
xmfdn_n finish_drive_n sense_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; threshold near mid-supply
xmfdn_p finish_drive_n sense_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; threshold near mid-supply
xmfdp_n finish_drive_p sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; threshold near mid-supply
xmfdp_p finish_drive_p sense_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; threshold near mid-supply

* FINISHING GATE RAMPS
xrfn finish_drive_n finish_n VSS sky130_fd_pr__res_high_po_0p35 l=40 ; slow edge keeps its own injection small
xcfn finish_n VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 53 fF, ramp set by passives more than by the gate
xrfp finish_drive_p finish_p VSS sky130_fd_pr__res_high_po_0p35 l=60 ; a rising edge opens the PMOS early in its swing, so a longer ramp
xcfp finish_p VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 53 fF, ramp set by passives more than by the gate

* P SIDE SWITCH
* The dummies sit on the input side, off the plate, and take back the main
* devices' channel charge while the finishing devices still tie the plate to its
* input. Only the small finishing devices' own charge is then left on the plate.
xmmnp INP gate_n TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=41 l=0.35 ad=11.89 as=11.89 pd=82.58 ps=82.58 ; tau 19 ns at ss_cold with the finishing NMOS, 0.7 nA off at ff_hot
xmmpp INP gate_p TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=62 l=0.35 ad=17.98 as=17.98 pd=124.58 ps=124.58 ; tau 19 ns at ss_cold with the finishing PMOS
xmfnp INP finish_n TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; flushes the main residual at low levels
xmfpp INP finish_p TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; flushes the main residual at high levels
xmdnp INP gate_p INP VSS sky130_fd_pr__nfet_01v8_lvt w=41 l=0.35 ad=11.89 as=11.89 pd=82.58 ps=82.58 ; takes back the main NMOS charge
xmdpp INP gate_n INP VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; main PMOS charge, 1.3 times for its later window

* N SIDE SWITCH
xmmnn INN gate_n TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=41 l=0.35 ad=11.89 as=11.89 pd=82.58 ps=82.58 ; tau 19 ns at ss_cold with the finishing NMOS, 0.7 nA off at ff_hot
xmmpn INN gate_p TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=62 l=0.35 ad=17.98 as=17.98 pd=124.58 ps=124.58 ; tau 19 ns at ss_cold with the finishing PMOS
xmfnn INN finish_n TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; flushes the main residual at low levels
xmfpn INN finish_p TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; flushes the main residual at high levels
xmdnn INN gate_p INN VSS sky130_fd_pr__nfet_01v8_lvt w=41 l=0.35 ad=11.89 as=11.89 pd=82.58 ps=82.58 ; takes back the main NMOS charge
xmdpn INN gate_n INN VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; main PMOS charge, 1.3 times for its later window

.ends sar_sampler
