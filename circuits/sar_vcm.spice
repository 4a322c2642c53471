.subckt sar_vcm VREF VSS VCM

* UPPER HALF
xru1 VREF nu1 VSS sky130_fd_pr__res_high_po_0p35 l=57 ; 8 equal segments, 417k at ff_hot
xru2 nu1 nu2 VSS sky130_fd_pr__res_high_po_0p35 l=57
xru3 nu2 nu3 VSS sky130_fd_pr__res_high_po_0p35 l=57
xru4 nu3 VCM VSS sky130_fd_pr__res_high_po_0p35 l=57

* LOWER HALF
xrl1 VCM nl1 VSS sky130_fd_pr__res_high_po_0p35 l=57
xrl2 nl1 nl2 VSS sky130_fd_pr__res_high_po_0p35 l=57
xrl3 nl2 nl3 VSS sky130_fd_pr__res_high_po_0p35 l=57
xrl4 nl3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=57

* VCM RESERVOIR
xc1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 4 x 250 fF, kickback sag under 5 mV
xc2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends sar_vcm
