VCM divider settling, current and noise

* SUPPLIES
vdd_source vdd 0 pwl(0 0 50n {vdd})
vref_source vref_drive 0 dc {vref} ac 1 pwl(0 0 100n 0 101n {vref})
rref vref_drive vref 50

* DIVIDER UNDER TEST
* The divider switches off at 3 us, as it does at cal_done.
voff off 0 pwl(0 0 3u 0 3.001u {vdd})
xvcm vref vdd 0 vcm off sar_vcm
cwire vcm 0 10f ; estimate, route to the comparator

* COMPARATOR INPUTS IN CALIBRATION
* Stand-in for the multiplexer of sar_comp, both switches to VCM closed.
xmuxpn vcm vdd latchp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmuxpp vcm 0 latchp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmuxnn vcm vdd latchn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmuxnp vcm 0 latchn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
clatchp latchp 0 15f ; estimate, input pair gate
clatchn latchn 0 15f ; estimate, input pair gate

.save v(vref) v(vcm) i(vref_source) i(vdd_source)

.control
set num_threads=1

* SETTLING AND CURRENT
tran 0.5n 4u
meas tran vcm_final avg v(vcm) from=2.5u to=3u
meas tran iref_avg avg i(vref_source) from=2.5u to=3u
let half_ref = 0.5*v(vref)[length(v(vref))-1]
let settle_level = (1-exp(-1))*vcm_final
meas tran vcm_rise trig v(vref) val=$&half_ref rise=1 targ v(vcm) val=$&settle_level rise=1
meas tran iref_off avg i(vref_source) from=3.5u to=4u
meas tran idd_off avg i(vdd_source) from=3.5u to=4u
meas tran vcm_off_end find v(vcm) at=4u
let vcm_v = vcm_final
let vcm_current_ua = -1e6*iref_avg
let vcm_tau_ns = 1e9*vcm_rise
echo "vcm_v = $&vcm_v"
echo "vcm_current_ua = $&vcm_current_ua"
echo "vcm_tau_ns = $&vcm_tau_ns"
let off_current_na = -1e9*(iref_off + idd_off)
let off_drift_mv = 1e3*(vcm_off_end - vcm_final)
echo "off_current_na = $&off_current_na"
echo "off_drift_mv = $&off_drift_mv"

* RESISTOR NOISE
* The noise analysis saves nothing while the .save list above is in force.
save all
noise v(vcm) vref_source dec 10 1 10g
setplot noise2
let vcm_noise_uv = 1e6*onoise_total
echo "vcm_noise_uv = $&vcm_noise_uv"
.endc

.end
