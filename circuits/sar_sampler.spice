.subckt sar_sampler VDD VSS VBOOST INP INN TOPP TOPN SAMPLE

* SAMPLE INVERTER
xmin_n sample_b SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives two small gates
xmin_p sample_b SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives two small gates

* LEVEL SHIFTER TO VBOOST
* Cross-coupled, so no pull-up on VBOOST is ever held partly on by a VDD-level gate.
xmls_n1 shift_b SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; overpowers the pull-up at ss_cold
xmls_n2 shift sample_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; overpowers the pull-up at ss_cold
xmls_p1 shift_b shift VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, loses the fight
xmls_p2 shift shift_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, loses the fight

* MAIN GATE RAMPS
* The ramping device of each driver runs saturated, so gate_n falls and gate_p
* rises as straight lines that mirror each other. Exponential edges leave a slow
* tail in the dummies' charge, which then leaks out through the source resistor.
xmgn_n gate_n sample_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 3 ns fall at tt
xmgn_p gate_n shift_b VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-on
xmgp_p gate_p shift VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rise mirrors the gate_n fall
xmgp_n gate_p SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast turn-on

* PMOS DUMMY GATE RAMP
* A PMOS dummy's channel charge does not depend on its high level, so its gates swing
* only to VDD and draw nothing from VBOOST. The ramp starts with gate_n's and has its slope.
xmgd_n dummy_p sample_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same fall rate as gate_n
xmgd_p dummy_p sample_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast turn-on

* P SIDE SWITCH
* Every switch is two fingers around one plate-side diffusion, so each finger carries
* half of that strip. The dummies sit on the input side, off the plate, and take back
* the main devices' channel charge.
xmmnp1 INP gate_n TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.35 ad=0.638 as=0.319 pd=4.98 ps=2.49 ; tau at ss_cold, 1 ns to spare
xmmnp2 INP gate_n TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.35 ad=0.638 as=0.319 pd=4.98 ps=2.49 ; tau at ss_cold, 1 ns to spare
xmmpp1 INP gate_p TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 ad=1.276 as=0.638 pd=9.38 ps=4.69 ; tau at high levels, ss_cold
xmmpp2 INP gate_p TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 ad=1.276 as=0.638 pd=9.38 ps=4.69 ; tau at high levels, ss_cold
xmdnp INP gate_p INP VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.35 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; takes back the main NMOS charge
xmdpp INP dummy_p INP VDD sky130_fd_pr__pfet_01v8_lvt w=11.44 l=0.35 ad=3.318 as=3.318 pd=23.46 ps=23.46 ; main PMOS charge, 1.3 times for its later window

* N SIDE SWITCH
xmmnn1 INN gate_n TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.35 ad=0.638 as=0.319 pd=4.98 ps=2.49 ; tau at ss_cold, 1 ns to spare
xmmnn2 INN gate_n TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.35 ad=0.638 as=0.319 pd=4.98 ps=2.49 ; tau at ss_cold, 1 ns to spare
xmmpn1 INN gate_p TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 ad=1.276 as=0.638 pd=9.38 ps=4.69 ; tau at high levels, ss_cold
xmmpn2 INN gate_p TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 ad=1.276 as=0.638 pd=9.38 ps=4.69 ; tau at high levels, ss_cold
xmdnn INN gate_p INN VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.35 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; takes back the main NMOS charge
xmdpn INN dummy_p INN VDD sky130_fd_pr__pfet_01v8_lvt w=11.44 l=0.35 ad=3.318 as=3.318 pd=23.46 ps=23.46 ; main PMOS charge, 1.3 times for its later window

.ends sar_sampler
