cdac_settle: sar_cdac trial settling, weight steps and reference current

.param vmid = {vref/2}
.param edge = 1n
.param treset = 300n

* trial edges, P side down (16 Cu first)
.param td4 = 400n
.param td3 = 525n
.param td2 = 650n
.param td1 = 775n
.param td0 = 900n
.param tdmid = 1025n

* trial edges, P side up
.param tu4 = 1150n
.param tu3 = 1275n
.param tu2 = 1400n
.param tu1 = 1525n
.param tu0 = 1650n
.param tumid = 1775n

* conversion frame with magnitude 10101 (8 and 2 rejected)
.param tframe = 1900n
.param tf4 = 2462.5n
.param tf3 = 2525n
.param tf2 = 2587.5n
.param tf1 = 2650n
.param tf0 = 2712.5n
.param tfmid = 2775n

* SUPPLIES
vvdd vdd 0 pwl(0 0 20n {vdd})
vvref vref_source 0 pwl(0 0 10n 0 {10n+edge} {vref})
rvref vref_source vref 50
vvss vss 0 0

* RESET SWITCH
* A kit LVT NMOS stands in for the sampler and sets both plates to mid level
* before the trials. Its width gives about the 40 fF of sampler capacitance
* that the dummy allows for. A PMOS is left out because at a 1.1 V supply
* its gate sits only 0.1 V above a plate near 1.0 V, and at ff_hot_lowv its
* leakage corrupts the small steps.
vmid mid_source 0 {vmid}
rmid mid_source mid 50
vreset reset_source 0 pwl(0 0 20n {vdd} {treset} {vdd} {treset+edge} 0
+ {tframe} 0 {tframe+edge} {vdd} {tframe+500n} {vdd} {tframe+500n+edge} 0)
rreset reset_source reset 50
xsnp topp reset mid vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 ad=16.24 as=16.24 pd=112.6 ps=112.6
xsnn topn reset mid vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 ad=16.24 as=16.24 pd=112.6 ps=112.6

* COMPARATOR MULTIPLEXER LOAD
cmux_p topp vss 5f $ estimate, multiplexer switch in series with the latch inputs
cmux_n topn vss 5f $ estimate, multiplexer switch in series with the latch inputs

* CONTROL SOURCES
* A controls start high and B controls low. P side down clears PA and sets
* NB, P side up sets PB and clears NA.
vpa4 pa4_source 0 pwl(0 0 20n {vdd} {td4} {vdd} {td4+edge} 0 {tdmid} 0 {tdmid+edge} {vdd}
+ {tf4} {vdd} {tf4+edge} 0 {tfmid} 0 {tfmid+edge} {vdd})
vpa3 pa3_source 0 pwl(0 0 20n {vdd} {td3} {vdd} {td3+edge} 0 {tdmid} 0 {tdmid+edge} {vdd}
+ {tf3} {vdd} {tf3+edge} 0 {tf2} 0 {tf2+edge} {vdd})
vpa2 pa2_source 0 pwl(0 0 20n {vdd} {td2} {vdd} {td2+edge} 0 {tdmid} 0 {tdmid+edge} {vdd}
+ {tf2} {vdd} {tf2+edge} 0 {tfmid} 0 {tfmid+edge} {vdd})
vpa1 pa1_source 0 pwl(0 0 20n {vdd} {td1} {vdd} {td1+edge} 0 {tdmid} 0 {tdmid+edge} {vdd}
+ {tf1} {vdd} {tf1+edge} 0 {tf0} 0 {tf0+edge} {vdd})
vpa0 pa0_source 0 pwl(0 0 20n {vdd} {td0} {vdd} {td0+edge} 0 {tdmid} 0 {tdmid+edge} {vdd}
+ {tf0} {vdd} {tf0+edge} 0 {tfmid} 0 {tfmid+edge} {vdd})

vnb4 nb4_source 0 pwl(0 0 {td4} 0 {td4+edge} {vdd} {tdmid} {vdd} {tdmid+edge} 0
+ {tf4} 0 {tf4+edge} {vdd} {tfmid} {vdd} {tfmid+edge} 0)
vnb3 nb3_source 0 pwl(0 0 {td3} 0 {td3+edge} {vdd} {tdmid} {vdd} {tdmid+edge} 0
+ {tf3} 0 {tf3+edge} {vdd} {tf2} {vdd} {tf2+edge} 0)
vnb2 nb2_source 0 pwl(0 0 {td2} 0 {td2+edge} {vdd} {tdmid} {vdd} {tdmid+edge} 0
+ {tf2} 0 {tf2+edge} {vdd} {tfmid} {vdd} {tfmid+edge} 0)
vnb1 nb1_source 0 pwl(0 0 {td1} 0 {td1+edge} {vdd} {tdmid} {vdd} {tdmid+edge} 0
+ {tf1} 0 {tf1+edge} {vdd} {tf0} {vdd} {tf0+edge} 0)
vnb0 nb0_source 0 pwl(0 0 {td0} 0 {td0+edge} {vdd} {tdmid} {vdd} {tdmid+edge} 0
+ {tf0} 0 {tf0+edge} {vdd} {tfmid} {vdd} {tfmid+edge} 0)

vpb4 pb4_source 0 pwl(0 0 {tu4} 0 {tu4+edge} {vdd} {tumid} {vdd} {tumid+edge} 0)
vpb3 pb3_source 0 pwl(0 0 {tu3} 0 {tu3+edge} {vdd} {tumid} {vdd} {tumid+edge} 0)
vpb2 pb2_source 0 pwl(0 0 {tu2} 0 {tu2+edge} {vdd} {tumid} {vdd} {tumid+edge} 0)
vpb1 pb1_source 0 pwl(0 0 {tu1} 0 {tu1+edge} {vdd} {tumid} {vdd} {tumid+edge} 0)
vpb0 pb0_source 0 pwl(0 0 {tu0} 0 {tu0+edge} {vdd} {tumid} {vdd} {tumid+edge} 0)

vna4 na4_source 0 pwl(0 0 20n {vdd} {tu4} {vdd} {tu4+edge} 0 {tumid} 0 {tumid+edge} {vdd})
vna3 na3_source 0 pwl(0 0 20n {vdd} {tu3} {vdd} {tu3+edge} 0 {tumid} 0 {tumid+edge} {vdd})
vna2 na2_source 0 pwl(0 0 20n {vdd} {tu2} {vdd} {tu2+edge} 0 {tumid} 0 {tumid+edge} {vdd})
vna1 na1_source 0 pwl(0 0 20n {vdd} {tu1} {vdd} {tu1+edge} 0 {tumid} 0 {tumid+edge} {vdd})
vna0 na0_source 0 pwl(0 0 20n {vdd} {tu0} {vdd} {tu0+edge} 0 {tumid} 0 {tumid+edge} {vdd})

* CONTROL BUFFERS
rpa4 pa4_source pa4_in 50
rpa3 pa3_source pa3_in 50
rpa2 pa2_source pa2_in 50
rpa1 pa1_source pa1_in 50
rpa0 pa0_source pa0_in 50
rpb4 pb4_source pb4_in 50
rpb3 pb3_source pb3_in 50
rpb2 pb2_source pb2_in 50
rpb1 pb1_source pb1_in 50
rpb0 pb0_source pb0_in 50
rna4 na4_source na4_in 50
rna3 na3_source na3_in 50
rna2 na2_source na2_in 50
rna1 na1_source na1_in 50
rna0 na0_source na0_in 50
rnb4 nb4_source nb4_in 50
rnb3 nb3_source nb3_in 50
rnb2 nb2_source nb2_in 50
rnb1 nb1_source nb1_in 50
rnb0 nb0_source nb0_in 50

xbpa4 pa4_in vss vss vdd vdd pa4 sky130_fd_sc_hd__buf_2
xbpa3 pa3_in vss vss vdd vdd pa3 sky130_fd_sc_hd__buf_2
xbpa2 pa2_in vss vss vdd vdd pa2 sky130_fd_sc_hd__buf_2
xbpa1 pa1_in vss vss vdd vdd pa1 sky130_fd_sc_hd__buf_2
xbpa0 pa0_in vss vss vdd vdd pa0 sky130_fd_sc_hd__buf_2
xbpb4 pb4_in vss vss vdd vdd pb4 sky130_fd_sc_hd__buf_2
xbpb3 pb3_in vss vss vdd vdd pb3 sky130_fd_sc_hd__buf_2
xbpb2 pb2_in vss vss vdd vdd pb2 sky130_fd_sc_hd__buf_2
xbpb1 pb1_in vss vss vdd vdd pb1 sky130_fd_sc_hd__buf_2
xbpb0 pb0_in vss vss vdd vdd pb0 sky130_fd_sc_hd__buf_2
xbna4 na4_in vss vss vdd vdd na4 sky130_fd_sc_hd__buf_2
xbna3 na3_in vss vss vdd vdd na3 sky130_fd_sc_hd__buf_2
xbna2 na2_in vss vss vdd vdd na2 sky130_fd_sc_hd__buf_2
xbna1 na1_in vss vss vdd vdd na1 sky130_fd_sc_hd__buf_2
xbna0 na0_in vss vss vdd vdd na0 sky130_fd_sc_hd__buf_2
xbnb4 nb4_in vss vss vdd vdd nb4 sky130_fd_sc_hd__buf_2
xbnb3 nb3_in vss vss vdd vdd nb3 sky130_fd_sc_hd__buf_2
xbnb2 nb2_in vss vss vdd vdd nb2 sky130_fd_sc_hd__buf_2
xbnb1 nb1_in vss vss vdd vdd nb1 sky130_fd_sc_hd__buf_2
xbnb0 nb0_in vss vss vdd vdd nb0 sky130_fd_sc_hd__buf_2

* DAC
xdac vref vdd vss topp topn pa4 pa3 pa2 pa1 pa0 pb4 pb3 pb2 pb1 pb0
+ na4 na3 na2 na1 na0 nb4 nb3 nb2 nb1 nb0 sar_cdac

.control
set num_threads=1
save v(topp) v(topn) v(vref) vvref#branch
tran 1n 2900n

* weight steps
* Windows follow the trial edges above. Each trial holds 125 ns, and the
* level over the 9 ns before an edge is also the settled level of the trial
* before it.
let vd = v(topp) - v(topn)
meas tran vd_start avg vd from=390n to=399n
meas tran vd_d4 avg vd from=515n to=524n
meas tran vd_d3 avg vd from=640n to=649n
meas tran vd_d2 avg vd from=765n to=774n
meas tran vd_d1 avg vd from=890n to=899n
meas tran vd_d0 avg vd from=1015n to=1024n
meas tran vd_mid avg vd from=1140n to=1149n
meas tran vd_u4 avg vd from=1265n to=1274n
meas tran vd_u3 avg vd from=1390n to=1399n
meas tran vd_u2 avg vd from=1515n to=1524n
meas tran vd_u1 avg vd from=1640n to=1649n
meas tran vd_u0 avg vd from=1765n to=1774n
meas tran vref_idle avg v(vref) from=390n to=399n
meas tran vref_charge integ vvref#branch from=1900n to=2900n

let lsb = vref_idle/32
let step_w16 = (vd_start - vd_d4)/lsb
let step_w8 = (vd_d4 - vd_d3)/lsb
let step_w4 = (vd_d3 - vd_d2)/lsb
let step_w2 = (vd_d2 - vd_d1)/lsb
let step_w1 = (vd_d1 - vd_d0)/lsb
let full_down = (vd_start - vd_d0)/lsb
let full_up = (vd_u0 - vd_mid)/lsb

* 16 Cu settling, from the middle of the control edge at the buffer input
let settle_error = abs(vd - vd_d4)
let settle_limit = 0.1*lsb
meas tran t_settled when settle_error=$&settle_limit cross=LAST from=400n to=524n
let settle = (t_settled - 400.5e-9)*1e9
let settle_error_up = abs(vd - vd_u4)
meas tran t_settled_up when settle_error_up=$&settle_limit cross=LAST from=1150n to=1274n
let settle_up = (t_settled_up - 1150.5e-9)*1e9
meas tran vref_low min v(vref) from=400n to=524n
let vref_dip = (vref_idle - vref_low)*1e3

* reference current, one 1 us frame and idle
meas tran vref_leak avg vvref#branch from=1850n to=1899n
let vref_current = -vref_charge*1e12
let vref_leakage = -vref_leak*1e6

echo "settle_ns = $&settle"
echo "settle_up_ns = $&settle_up"
echo "msb_step_lsb = $&step_w16"
echo "step_w16_lsb = $&step_w16"
echo "step_w8_lsb = $&step_w8"
echo "step_w4_lsb = $&step_w4"
echo "step_w2_lsb = $&step_w2"
echo "step_w1_lsb = $&step_w1"
let gain_error = full_down - 31
let gain_error_up = full_up - 31
echo "gain_error_lsb = $&gain_error"
echo "gain_error_up_lsb = $&gain_error_up"
echo "vref_dip_mv = $&vref_dip"
echo "vref_current_ua = $&vref_current"
echo "vref_leakage_ua = $&vref_leakage"
.endc

.end
