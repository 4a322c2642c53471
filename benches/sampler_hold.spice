Sampler pedestal at the sampling edge, droop in hold and a sampled Nyquist sine

* SUPPLY AND SAMPLE CLOCK
* The sine edges are 1.125 us apart, so that each lands 22.5 degrees further along the 500 kHz sine.
vdd_source vdd 0 pwl(0 0 50n {vdd})
vsample_source sample_drive 0 pwl(0 0 50n {vdd}
+ 800n {vdd} 801n 0 1000n 0 1001n {vdd} 1800n {vdd} 1801n 0 2000n 0 2001n {vdd}
+ 2800n {vdd} 2801n 0 3000n 0 3001n {vdd} 3800n {vdd} 3801n 0 4000n 0 4001n {vdd}
+ 4800n {vdd} 4801n 0 5000n 0 5001n {vdd} 5800n {vdd} 5801n 0 6000n 0 6001n {vdd}
+ 6800n {vdd} 6801n 0 7000n 0 7001n {vdd} 7800n {vdd} 7801n 0 8000n 0 8001n {vdd}
+ 8800n {vdd} 8801n 0 9000n 0 9001n {vdd} 9800n {vdd} 9801n 0 10000n 0 10001n {vdd}
+ 10800n {vdd} 10801n 0 11000n 0 11001n {vdd} 11800n {vdd} 11801n 0 12000n 0 12001n {vdd}
+ 12800n {vdd} 12801n 0 13000n 0 13001n {vdd} 13800n {vdd} 13801n 0 14000n 0 14001n {vdd}
+ 14800n {vdd} 14801n 0 15000n 0 15001n {vdd} 15800n {vdd} 15801n 0 16000n 0 16001n {vdd}
+ 16800n {vdd} 16801n 0 17000n 0 17001n {vdd} 17800n {vdd} 17801n 0 18850n 0 18851n {vdd}
+ 19400n {vdd} 19401n 0 19600n 0 19601n {vdd} 20525n {vdd} 20526n 0 20725n 0 20726n {vdd}
+ 21650n {vdd} 21651n 0 21850n 0 21851n {vdd} 22775n {vdd} 22776n 0 22975n 0 22976n {vdd}
+ 23900n {vdd} 23901n 0 24100n 0 24101n {vdd} 25025n {vdd} 25026n 0 25225n 0 25226n {vdd}
+ 26150n {vdd} 26151n 0 26350n 0 26351n {vdd} 27275n {vdd} 27276n 0 27475n 0 27476n {vdd}
+ 28400n {vdd} 28401n 0 28600n 0 28601n {vdd} 29525n {vdd} 29526n 0 29725n 0 29726n {vdd}
+ 30650n {vdd} 30651n 0 30850n 0 30851n {vdd} 31775n {vdd} 31776n 0 31975n 0 31976n {vdd}
+ 32900n {vdd} 32901n 0 33100n 0 33101n {vdd} 34025n {vdd} 34026n 0 34225n 0 34226n {vdd}
+ 35150n {vdd} 35151n 0 35350n 0 35351n {vdd} 36275n {vdd} 36276n 0)
rsample sample_drive sample_in 100
xbuf sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
vclk_source clk_drive 0 pulse(0 {vdd} 30n 1n 1n 30.25n 62.5n)
rclk clk_drive clk 50

* INPUT LEVELS, DROOP SWAP, THEN THE SINE
vinp_level levelp 0 pwl(0 0 100n 0 101n 1.0 1100n 1.0 1101n 0.9375 2100n 0.9375 2101n 0.875
+ 3100n 0.875 3101n 0.8125 4100n 0.8125 4101n 0.75 5100n 0.75 5101n 0.6875 6100n 0.6875 6101n 0.625
+ 7100n 0.625 7101n 0.5625 8100n 0.5625 8101n 0.5 9100n 0.5 9101n 0.4375 10100n 0.4375 10101n 0.375
+ 11100n 0.375 11101n 0.3125 12100n 0.3125 12101n 0.25 13100n 0.25 13101n 0.1875 14100n 0.1875 14101n 0.125
+ 15100n 0.125 15101n 0.0625 16100n 0.0625 16101n 0.0 17100n 0.0 17101n 1.0 17820n 1.0 17821n 0.0
+ 18850n 0.0 18851n 0.5)
vinn_level leveln 0 pwl(0 0 100n 0 101n 0.0 1100n 0.0 1101n 0.0625 2100n 0.0625 2101n 0.125
+ 3100n 0.125 3101n 0.1875 4100n 0.1875 4101n 0.25 5100n 0.25 5101n 0.3125 6100n 0.3125 6101n 0.375
+ 7100n 0.375 7101n 0.4375 8100n 0.4375 8101n 0.5 9100n 0.5 9101n 0.5625 10100n 0.5625 10101n 0.625
+ 11100n 0.625 11101n 0.6875 12100n 0.6875 12101n 0.75 13100n 0.75 13101n 0.8125 14100n 0.8125 14101n 0.875
+ 15100n 0.875 15101n 0.9375 16100n 0.9375 16101n 1.0 17100n 1.0 17101n 0.0 17820n 0.0 17821n 1.0
+ 18850n 1.0 18851n 0.5)
vinp_sine srcp levelp sin(0 0.5 500k 18.9u)
vinn_sine srcn leveln sin(0 -0.5 500k 18.9u)
rinp srcp inp 1k
rinn srcn inn 1k

* SAMPLER UNDER TEST ON THE BOOSTED RAIL
vsense_sampler vdd vdd_sampler 0
vsense_boost vdd vdd_boost 0
xboost vdd_boost 0 clk vdd vboost sar_boost
xsampler vdd_sampler 0 vboost inp inn topp topn sample sar_sampler

* HELD-PLATE CAPACITANCE
* A second sampler holds with its inputs at 0.5 V, and its plates are stepped from 0.49 V
* to 0.51 V. The charge drawn over the step gives the capacitance that it hangs on each plate.
xbuf_hold 0 0 0 vdd vdd sample_low sky130_fd_sc_hd__buf_2
vprobe_input probe_input 0 0.5
rprobe_inp probe_input probe_inp 1k
rprobe_inn probe_input probe_inn 1k
vprobe_plate probe_plate 0 pwl(0 0.49 2000n 0.49 2010n 0.51)
vprobe_p probe_plate probe_topp 0
vprobe_n probe_plate probe_topn 0
xprobe vdd_sampler 0 vboost probe_inp probe_inn probe_topp probe_topn sample_low sar_sampler

* DAC STAND-IN, 32 CU OF 80 FF PER SIDE
xcdacp topp 0 sky130_fd_pr__cap_mim_m3_1 w=35.63 l=35.63
xcdacn topn 0 sky130_fd_pr__cap_mim_m3_1 w=35.63 l=35.63
cstrayp topp 0 150f ; estimate, top-plate stray
cstrayn topn 0 150f ; estimate, top-plate stray

.save v(topp) v(topn) v(sample) i(vsense_sampler) i(vsense_boost) i(vprobe_p)

.control
set num_threads=1
tran 0.2n 36.35u 0 0.5n
let lsb = 31.25m
let vdiff = v(topp) - v(topn)
let vdd_level = vecmax(v(sample))
let half = 0.5*vdd_level

* PEDESTAL PER LEVEL
* Held 30 ns after the edge, against the tracked value 2 ns before it.
let pedestal_worst = 0
let k = 0
while k < 17
  let t_before = 798n + k*1u
  let t_after = 830n + k*1u
  meas tran vd_before_$&k find vdiff at=$&t_before
  meas tran vd_after_$&k find vdiff at=$&t_after
  let pedestal = abs(vd_after_$&k - vd_before_$&k)/lsb
  if pedestal > pedestal_worst
    let pedestal_worst = pedestal
  end
  let k = k + 1
end

* DROOP OVER 1 US, 1.0 V ACROSS EACH SWITCH
* The hold starts 15 ns after the edge, once the finishing switches are off at every corner.
meas tran vd_hold_start find vdiff at=17815n
meas tran vd_hold_end find vdiff at=18815n
let droop_lsb = abs(vd_hold_end - vd_hold_start)/lsb

* SAMPLED SINE
* The nominal instant is the SAMPLE pin crossing half the supply. A fitted sine
* removes the gain and the fixed delay, and what is left is the level-dependent part.
let theta = vector(16)
let held = vector(16)
let k = 0
while k < 16
  let t_from = 19390n + k*1125n
  let t_held = 19430n + k*1125n
  meas tran t_edge_$&k when v(sample)=$&half fall=1 td=$&t_from
  meas tran vd_held_$&k find vdiff at=$&t_held
  let theta[k] = 2*pi*500k*(t_edge_$&k - 18.9u)
  let held[k] = vd_held_$&k
  let k = k + 1
end
let ideal = sin(theta)
let sine_error_lsb = vecmax(abs(held - ideal))/lsb
let s_ss = 16*mean(sin(theta)*sin(theta))
let s_cc = 16*mean(cos(theta)*cos(theta))
let s_sc = 16*mean(sin(theta)*cos(theta))
let y_s = 16*mean(held*sin(theta))
let y_c = 16*mean(held*cos(theta))
let det = s_ss*s_cc - s_sc*s_sc
let fit_a = (y_s*s_cc - y_c*s_sc)/det
let fit_b = (y_c*s_ss - y_s*s_sc)/det
let residual = held - fit_a*sin(theta) - fit_b*cos(theta)
let sine_distortion_lsb = vecmax(abs(residual))/lsb
let sine_distortion_rms_lsb = sqrt(mean(residual*residual))/lsb
let sine_gain = sqrt(fit_a*fit_a + fit_b*fit_b)
let sine_delay_ns = -1e9*atan(fit_b/fit_a)/(2*pi*500k)

* DRIVER POWER AT 1 MS/S
* Supply charge over 14 whole sine periods, scaled to one sample per us. The boost's own
* supply carries the gate charge of the drivers, so both pins count, and the held-plate
* probe sampler draws only its static current.
meas tran q_sampler integ i(vsense_sampler) from=19500n to=35250n
meas tran q_boost integ i(vsense_boost) from=19500n to=35250n
let driver_power_uw = 1e6*vdd_level*(q_sampler + q_boost)/14/1u

* HELD-PLATE CAPACITANCE OF ONE SIDE
meas tran q_plate integ i(vprobe_p) from=1990n to=2200n
let plate_cap_ff = 1e15*q_plate/20m

let pedestal_lsb = pedestal_worst
echo "pedestal_lsb = $&pedestal_lsb"
echo "droop_lsb = $&droop_lsb"
echo "sine_error_lsb = $&sine_error_lsb"
echo "sine_distortion_lsb = $&sine_distortion_lsb"
echo "sine_distortion_rms_lsb = $&sine_distortion_rms_lsb"
echo "sine_gain = $&sine_gain"
echo "sine_delay_ns = $&sine_delay_ns"
echo "driver_power_uw = $&driver_power_uw"
echo "plate_cap_ff = $&plate_cap_ff"
.endc

.end
