.subckt sar_vcm VREF VDD VSS VCM OFF

* DIVIDER SWITCHES
* OFF follows cal_done. Both ends open, so the reservoir keeps VCM near 0.5 V through conversion.
* After a long sleep VCM can have leaked to 0 V. The divider closes at reset assertion, and a
* reset of 1 us settles it within 0.5 mV before calibration's sign decision (vcm_check).
* With both switches on, VCM sits 3 to 5 mV under VREF/2.
xinv OFF VSS VSS VDD VDD on sky130_fd_sc_hd__inv_1
xtop VREF OFF top VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1 V of gate drive at ss_cold
xbottom bottom on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UPPER HALF
xru1 top nu1 VSS sky130_fd_pr__res_high_po_0p35 l=28.5 ; 8 equal segments, half the first divider for the same settling with 2 pF
xru2 nu1 nu2 VSS sky130_fd_pr__res_high_po_0p35 l=28.5
xru3 nu2 nu3 VSS sky130_fd_pr__res_high_po_0p35 l=28.5
xru4 nu3 VCM VSS sky130_fd_pr__res_high_po_0p35 l=28.5

* LOWER HALF
xrl1 VCM nl1 VSS sky130_fd_pr__res_high_po_0p35 l=28.5
xrl2 nl1 nl2 VSS sky130_fd_pr__res_high_po_0p35 l=28.5
xrl3 nl2 nl3 VSS sky130_fd_pr__res_high_po_0p35 l=28.5
xrl4 nl3 bottom VSS sky130_fd_pr__res_high_po_0p35 l=28.5

* VCM RESERVOIR
* The comparator's kick during a calibration decision lands here. With 2 pF the flip point at
* the sagged common mode stays within 0.5 mV of the one at 0.5 V at ff_hot.
xc1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 8 x 250 fF
xc2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc5 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc6 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc7 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc8 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends sar_vcm
