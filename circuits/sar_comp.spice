.subckt sar_comp VDD VSS TOPP TOPN VCM CAL CLKC CLR TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0 CMPP CMPN

* CALIBRATION MULTIPLEXER
* The ties to VCM are NMOS only. VCM sits at 0.5 V, so an NMOS passes it, and a PMOS tie
* would leak from a 1.0 V plate in conversion with its gate only at VDD.
xcalbn calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xcalbp calb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xmsp_n TOPP calb inp VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.8 ns into the latch input at 0.5 V, ss_cold
xmsp_p TOPP CAL inp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.8 ns into the latch input at 0.5 V, ss_cold
xmcp_n VCM CAL inp VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS tie, 0.07 nA off at ff_hot
xmsn_n TOPN calb inn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.8 ns into the latch input at 0.5 V, ss_cold
xmsn_p TOPN CAL inn VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.8 ns into the latch input at 0.5 V, ss_cold
xmcn_n VCM CAL inn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS tie, 0.07 nA off at ff_hot

* KICKBACK NEUTRALIZATION
* The input pair pulls charge from its gates when the tail falls. A late copy of CLKC pushes
* charge back through 12 fF on each input, so that VCM sags less in calibration.
xclk_late1n clk_late_b CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gate delays line up with the tail
xclk_late1p clk_late_b CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gate delays line up with the tail
xclk_late2n clk_late clk_late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gate delays line up with the tail
xclk_late2p clk_late clk_late_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gate delays line up with the tail
xneutp inp clk_late sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF, keeps the sagged flip point within 0.5 mV at ff_hot
xneutn inn clk_late sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF, keeps the sagged flip point within 0.5 mV at ff_hot

* STRONGARM LATCH
* Input pair in four fingers per side for a common-centroid layout. The cascodes keep the pair
* drains off the integration nodes, which raises the trim step per unit and lowers kickback.
* The pair is 12.6 um2 per side, over three times the area that the offset budget needs, because at a
* 0.45 V input and ss_cold the pair runs in weak inversion, and its current sets both the
* integration and the regeneration time (a 3.7 um2 pair took 33 ns at 0.5 V).
xinp1 yp inp tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12.6 um2 per side, decides within 20 ns at ss_cold
xinp2 yp inp tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12.6 um2 per side, decides within 20 ns at ss_cold
xinp3 yp inp tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12.6 um2 per side, decides within 20 ns at ss_cold
xinp4 yp inp tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12.6 um2 per side, decides within 20 ns at ss_cold
xinn1 yn inn tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12.6 um2 per side, decides within 20 ns at ss_cold
xinn2 yn inn tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12.6 um2 per side, decides within 20 ns at ss_cold
xinn3 yn inn tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12.6 um2 per side, decides within 20 ns at ss_cold
xinn4 yn inn tail VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12.6 um2 per side, decides within 20 ns at ss_cold
xcasp dp VDD yp VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=3.56 ps=3.56 $ pulls yp down sooner after the clock edge, 0.3 ns at ss_cold
xcasn dn VDD yn VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=3.56 ps=3.56 $ pulls yn down sooner after the clock edge, 0.3 ns at ss_cold
xtail tail CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the drop of 4 um, 1.1 ns faster at ss_cold
xlnp xp xn dp VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low threshold shortens integration at ss_cold
xlnn xn xp dn VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low threshold shortens integration at ss_cold
xlpp xp xn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ regenerates from 1.1 V, light output load
xlpn xn xp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ regenerates from 1.1 V, light output load
xrxp xp CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets in under 5 ns
xrxn xn CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets in under 5 ns
xrdp dp CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets in under 5 ns
xrdn dn CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets in under 5 ns

* OUTPUT SR LATCH
* Two inverters keep the NAND latch state off the latch outputs, which would otherwise
* load XP and XN differently after each decision.
xbufp1n xp_b xp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the latch output
xbufp1p xp_b xp VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ threshold near VDD/2
xbufp2n xp_d xp_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one NAND input
xbufp2p xp_d xp_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives one NAND input
xbufn1n xn_b xn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the latch output
xbufn1p xn_b xn VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ threshold near VDD/2
xbufn2n xn_d xn_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one NAND input
xbufn2p xn_d xn_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives one NAND input
xclrbn clr_b CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xclrbp clr_b CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
* CMPP gets a third input tied high, so that both sides of the latch switch alike.
xsrp_pa CMPP xp_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets CMPP in one gate delay
xsrp_pb CMPP CMPN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets CMPP in one gate delay
xsrp_pc CMPP VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the clear input of CMPN
xsrp_na CMPP xp_d srp_1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, holds only
xsrp_nb srp_1 CMPN srp_2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, holds only
xsrp_nc srp_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches the clear input of CMPN
xsrn_pa CMPN xn_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets CMPN in one gate delay
xsrn_pb CMPN CMPP VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets CMPN in one gate delay
xsrn_pc CMPN clr_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clear
xsrn_na CMPN xn_d srn_1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, holds only
xsrn_nb srn_1 CMPP srn_2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, holds only
xsrn_nc srn_2 clr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clear

* TRIM CONTROL
* A control line low forms the channel of its units, so each trim bit is inverted here.
xctp4n ctp4 TRIMP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the line against unit channel charge
xctp4p ctp4 TRIMP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xctp3n ctp3 TRIMP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the line against unit channel charge
xctp3p ctp3 TRIMP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xctp2n ctp2 TRIMP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the line against unit channel charge
xctp2p ctp2 TRIMP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xctp1n ctp1 TRIMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the line against unit channel charge
xctp1p ctp1 TRIMP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xctp0n ctp0 TRIMP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the line against unit channel charge
xctp0p ctp0 TRIMP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xctn4n ctn4 TRIMN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the line against unit channel charge
xctn4p ctn4 TRIMN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xctn3n ctn3 TRIMN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the line against unit channel charge
xctn3p ctn3 TRIMN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xctn2n ctn2 TRIMN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the line against unit channel charge
xctn2p ctn2 TRIMN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xctn1n ctn1 TRIMN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the line against unit channel charge
xctn1p ctn1 TRIMN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xctn0n ctn0 TRIMN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the line against unit channel charge
xctn0p ctn0 TRIMN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* TRIM UNITS ON DP
* Gate on the integration node, source and drain on the control line. The low threshold keeps
* the channel of an active unit while DP falls toward the latch threshold at ss_cold.
xtp4_01 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ range 31 mV at ss_cold, step 2.1 mV at ff_hot
xtp4_02 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_03 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_04 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_05 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_06 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_07 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_08 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_09 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_10 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_11 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_12 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_13 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_14 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_15 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp4_16 ctp4 dp ctp4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp3_01 ctp3 dp ctp3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit size for every bit
xtp3_02 ctp3 dp ctp3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp3_03 ctp3 dp ctp3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp3_04 ctp3 dp ctp3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp3_05 ctp3 dp ctp3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp3_06 ctp3 dp ctp3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp3_07 ctp3 dp ctp3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp3_08 ctp3 dp ctp3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp2_01 ctp2 dp ctp2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit size for every bit
xtp2_02 ctp2 dp ctp2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp2_03 ctp2 dp ctp2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp2_04 ctp2 dp ctp2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp1_01 ctp1 dp ctp1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit size for every bit
xtp1_02 ctp1 dp ctp1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp0_01 ctp0 dp ctp0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit size for every bit

* TRIM UNITS ON DN
xtn4_01 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of the DP array
xtn4_02 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_03 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_04 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_05 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_06 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_07 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_08 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_09 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_10 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_11 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_12 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_13 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_14 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_15 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn4_16 ctn4 dn ctn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn3_01 ctn3 dn ctn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of the DP array
xtn3_02 ctn3 dn ctn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn3_03 ctn3 dn ctn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn3_04 ctn3 dn ctn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn3_05 ctn3 dn ctn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn3_06 ctn3 dn ctn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn3_07 ctn3 dn ctn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn3_08 ctn3 dn ctn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn2_01 ctn2 dn ctn2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of the DP array
xtn2_02 ctn2 dn ctn2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn2_03 ctn2 dn ctn2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn2_04 ctn2 dn ctn2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn1_01 ctn1 dn ctn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of the DP array
xtn1_02 ctn1 dn ctn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtn0_01 ctn0 dn ctn0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of the DP array

.ends sar_comp
