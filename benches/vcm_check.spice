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
.subckt vcm_tie_stand_in vcm vdd vss
xmuxpn vcm vdd latchp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmuxpp vcm vss latchp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmuxnn vcm vdd latchn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmuxnp vcm vss latchn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
clatchp latchp vss 15f ; estimate, input pair gate
clatchn latchn vss 15f ; estimate, input pair gate
.ends vcm_tie_stand_in

xtie vcm vdd 0 vcm_tie_stand_in

* WAKE AFTER A SLEEP
* Two more dividers start with the supplies up and the divider off, one with VCM at 0 V (a
* sleep of 40 ms or more) and one at 0.487 V (1 ms at the fastest drift, 13 mV/ms at ff and
* 70 C). Reset is asserted at 200 ns, and cal_done falls with it and closes the divider.
vdd_wake vddw 0 dc {vdd}
vref_wake vref_wake_drive 0 dc {vref}
rref_wake vref_wake_drive vrefw 50
voff_wake off_wake_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
xbuf_wake off_wake_src 0 0 vddw vddw offw sky130_fd_sc_hd__buf_2
xempty vrefw vddw 0 vcm_empty offw sar_vcm
xdrifted vrefw vddw 0 vcm_drifted offw sar_vcm
cwire_empty vcm_empty 0 10f ; estimate, route to the comparator
cwire_drifted vcm_drifted 0 10f ; estimate, route to the comparator
xtie_empty vcm_empty vddw 0 vcm_tie_stand_in
xtie_drifted vcm_drifted vddw 0 vcm_tie_stand_in
.ic v(vcm_empty)=0 v(vcm_drifted)=0.487

.save v(vref) v(vcm) i(vref_source) i(vdd_source) v(vcm_empty) v(vcm_drifted)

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

* RESET NEEDED AFTER A SLEEP
* The sign decision starts 5.5 clock cycles (343.75 ns) after release at the earliest, and VCM
* must be within 0.5 mV of its settled level by then. The reset must therefore last the time
* from assertion to the last instant outside that band, less 343.75 ns.
meas tran empty_final avg v(vcm_empty) from=3.5u to=4u
meas tran drifted_final avg v(vcm_drifted) from=3.5u to=4u
let t = time
let empty_outside = abs(v(vcm_empty) - empty_final) gt 0.5m
let drifted_outside = abs(v(vcm_drifted) - drifted_final) gt 0.5m
let empty_settle_ns = 1e9*(vecmax(empty_outside*t) - 200n)
let drifted_settle_ns = 1e9*(vecmax(drifted_outside*t) - 200n)
let reset_min_empty_ns = empty_settle_ns - 343.75
let reset_min_drifted_ns = drifted_settle_ns - 343.75
echo "empty_settle_ns = $&empty_settle_ns"
echo "drifted_settle_ns = $&drifted_settle_ns"
echo "reset_min_empty_ns = $&reset_min_empty_ns"
echo "reset_min_drifted_ns = $&reset_min_drifted_ns"

* RESISTOR NOISE
* The noise analysis saves nothing while the .save list above is in force.
save all
noise v(vcm) vref_source dec 10 1 10g
setplot noise2
let vcm_noise_uv = 1e6*onoise_total
echo "vcm_noise_uv = $&vcm_noise_uv"
.endc

.end
