Sampler tracking time constant and on-resistance against input level, real DAC and comparator load

* SUPPLIES, REFERENCE AND CLOCK
.param ramp=100n
VVDDA VDDA 0 PWL(0 0 {ramp} {vdd})
VVDDD VDDD 0 PWL(0 0 {ramp} {vdd})
VVREF VREF_SRC 0 PWL(0 0 {ramp} {vref})
RVREF VREF_SRC VREF 50
VCLK CLK_SRC 0 PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n)
RCLK CLK_SRC CLK 50

* INPUT STAIRCASE
* One level every 220 ns from 700 ns, when VBOOST has settled. Each level is held 160 ns
* (eight time constants at 20 ns), then steps by 10 mV, P side up and N side down.
* The coarse scan (fine = 0) runs 41 levels 25 mV apart, the fine scan (fine = 1) ten
* levels 5 mV apart on either side of centre.
.param fine=0 centre=0.5 t0=700n dwell=220n hold=160n
.func stair(t) {floor(max(t - t0, 0)/dwell)}
.func phase(t) {max(t - t0, 0) - dwell*stair(t)}
.func level(k) {fine*(centre - 25m + 5m*k + 5m*u(k - 4.5)) + (1 - fine)*25m*k}
.func edge(x) {min(max(x/1n, 0), 1)}
.func source_p(t) {level(stair(t)) + (level(stair(t) - 1) + 10m - level(stair(t)))*(1 - edge(phase(t)))*u(stair(t) - 0.5) + 10m*edge(phase(t) - hold)}
BINP INP_SRC 0 V = {source_p(time)}
BINN INN_SRC 0 V = {1 - source_p(time)}
RINP INP_SRC INP 1k
RINN INN_SRC INN 1k

* LOGIC LEVELS THROUGH KIT BUFFERS
XBUF_SAMPLE VDDD 0 0 VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2
XBUF_HIGH VDDD 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__buf_2
XBUF_LOW 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2

* BLOCKS
* DAC at mid, comparator in conversion and idle, as while the converter tracks.
* reset released from power-up
XBOOST VDDA 0 CLK HIGH VBOOST sar_boost
XSAMPLER VDDA 0 VBOOST INP INN TOPP TOPN SAMPLE sar_sampler
XDAC VREF VDDA 0 TOPP TOPN
+ HIGH HIGH HIGH HIGH HIGH LOW LOW LOW LOW LOW
+ HIGH HIGH HIGH HIGH HIGH LOW LOW LOW LOW LOW sar_cdac
XCOMP VDDA 0 TOPP TOPN VCM LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ CMPP CMPN sar_comp
XVCM VREF VDDA 0 VCM 0 sar_vcm
XLOAD_P CMPP 0 0 VDDD VDDD CMPP_IN sky130_fd_sc_hd__buf_2
XLOAD_N CMPN 0 0 VDDD VDDD CMPN_IN sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(INP_SRC) v(INN_SRC) v(INP) v(INN) v(TOPP) v(TOPN)
let k = 0
let j = 0
let level_centre = 0
let tau_worst = 0
let level_worst = 0

* COARSE SCAN, 25 MV APART
* The resistance is the voltage across the switch over the current in the source resistor, 5 ns into the step.
let levels = 0.025*vector(41)
let taup = vector(41)
let taun = vector(41)
let ronp = vector(41)
let ronn = vector(41)
tran 0.2n 9.72u 0 0.5n
let k = 0
while k < 41
  let level_p = levels[k]
  let level_n = 1 - levels[k]
  let t_step = 700n + 220n*k + 160n
  let t_from = t_step - 10n
  let t_read = t_step + 5.5n
  let trig_p = level_p + 5m
  let targ_p = level_p + 10m*(1 - exp(-1))
  let trig_n = level_n - 5m
  let targ_n = level_n - 10m*(1 - exp(-1))
  meas tran taup_$&k trig v(INP_SRC) val=$&trig_p rise=1 td=$&t_from targ v(TOPP) val=$&targ_p rise=1 td=$&t_from
  meas tran taun_$&k trig v(INN_SRC) val=$&trig_n fall=1 td=$&t_from targ v(TOPN) val=$&targ_n fall=1 td=$&t_from
  meas tran srcp_$&k find v(INP_SRC) at=$&t_read
  meas tran inp_$&k find v(INP) at=$&t_read
  meas tran topp_$&k find v(TOPP) at=$&t_read
  meas tran srcn_$&k find v(INN_SRC) at=$&t_read
  meas tran inn_$&k find v(INN) at=$&t_read
  meas tran topn_$&k find v(TOPN) at=$&t_read
  let taup[k] = taup_$&k
  let taun[40 - k] = taun_$&k
  let ronp[k] = 1k*(inp_$&k - topp_$&k)/(srcp_$&k - inp_$&k)
  let ronn[40 - k] = 1k*(inn_$&k - topn_$&k)/(srcn_$&k - inn_$&k)
  let k = k + 1
end

* COARSE REPORT, WORSE SIDE AT EACH LEVEL
let k = 0
foreach name 0p0 0p025 0p05 0p075 0p1 0p125 0p15 0p175 0p2 0p225 0p25 0p275 0p3 0p325 0p35 0p375 0p4 0p425 0p45 0p475 0p5 0p525 0p55 0p575 0p6 0p625 0p65 0p675 0p7 0p725 0p75 0p775 0p8 0p825 0p85 0p875 0p9 0p925 0p95 0p975 1p0
  let ron_side = 1e-3*max(ronp[k], ronn[k])
  echo "ron_kohm_$name = $&ron_side"
  let tau_side = max(taup[k], taun[k])
  if tau_side > tau_worst
    let tau_worst = tau_side
    let level_worst = levels[k]
  end
  let k = k + 1
end
destroy all

* FINE SCAN, 5 MV APART AROUND THE WORST LEVEL
* The time constant peaks where both devices are near threshold, so the coarse grid
* alone can miss the peak by several percent. Both sides are identical, so the P side
* is stepped across the peak and the N side runs along.
let level_centre = level_worst
alterparam fine = 1
alterparam centre = $&level_centre
reset
tran 0.2n 2.9u 0 0.5n
while j < 10
  let level_p = level_centre - 25m + 5m*j
  if j > 4
    let level_p = level_p + 5m
  end
  let level_n = 1 - level_p
  let t_step = 700n + 220n*j + 160n
  let t_from = t_step - 10n
  let trig_p = level_p + 5m
  let targ_p = level_p + 10m*(1 - exp(-1))
  let trig_n = level_n - 5m
  let targ_n = level_n - 10m*(1 - exp(-1))
  meas tran taup_fine_$&j trig v(INP_SRC) val=$&trig_p rise=1 td=$&t_from targ v(TOPP) val=$&targ_p rise=1 td=$&t_from
  meas tran taun_fine_$&j trig v(INN_SRC) val=$&trig_n fall=1 td=$&t_from targ v(TOPN) val=$&targ_n fall=1 td=$&t_from
  if taup_fine_$&j > tau_worst
    let tau_worst = taup_fine_$&j
    let level_worst = level_p
  end
  if taun_fine_$&j > tau_worst
    let tau_worst = taun_fine_$&j
    let level_worst = level_n
  end
  let j = j + 1
end

let tau_ns = 1e9*tau_worst
let tau_worst_level_v = level_worst
echo "tau_ns = $&tau_ns"
echo "tau_worst_level_v = $&tau_worst_level_v"
.endc

.end
