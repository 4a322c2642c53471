Sampler tracking time constant and on-resistance against input level

.param level=0

* SUPPLY AND SAMPLE CLOCK
vdd_source vdd 0 pwl(0 0 50n {vdd})
vsample_source sample_drive 0 pwl(0 0 50n {vdd})
rsample sample_drive sample_in 100
xbuf sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2

* INPUTS AT THE LEVEL, THEN A 10 MV STEP AT 450 NS
vinp_level levelp 0 pwl(0 0 50n {level})
vinn_level leveln 0 pwl(0 0 50n {1-level})
vinp_step srcp levelp pwl(0 0 450n 0 451n 10m)
vinn_step srcn leveln pwl(0 0 450n 0 451n -10m)
rinp srcp inp 1k
rinn srcn inn 1k

* SAMPLER UNDER TEST
xsampler vdd 0 inp inn topp topn sample sar_sampler

* DAC STAND-IN, 32 CU OF 80 FF PER SIDE
xcdacp topp 0 sky130_fd_pr__cap_mim_m3_1 w=35.63 l=35.63
xcdacn topn 0 sky130_fd_pr__cap_mim_m3_1 w=35.63 l=35.63
cstrayp topp 0 150f ; estimate, top-plate stray
cstrayn topn 0 150f ; estimate, top-plate stray

.save v(srcp) v(srcn) v(inp) v(inn) v(topp) v(topn)

.control
set num_threads=1

* COARSE SCAN, 25 MV APART
* The resistance is the voltage across the switch over the current in the source resistor, 5 ns into the step.
let levels = 0.025*vector(41)
let taup = vector(41)
let taun = vector(41)
let ronp = vector(41)
let ronn = vector(41)
let k = 0
while k < 41
  let level_p = levels[k]
  let level_n = 1 - levels[k]
  alterparam level = $&level_p
  reset
  tran 0.2n 700n 0 0.5n
  let trig_p = level_p + 5m
  let targ_p = level_p + 10m*(1 - exp(-1))
  let trig_n = level_n - 5m
  let targ_n = level_n - 10m*(1 - exp(-1))
  meas tran taup_$&k trig v(srcp) val=$&trig_p rise=1 td=350n targ v(topp) val=$&targ_p rise=1 td=350n
  meas tran taun_$&k trig v(srcn) val=$&trig_n fall=1 td=350n targ v(topn) val=$&targ_n fall=1 td=350n
  meas tran srcp_$&k find v(srcp) at=455.5n
  meas tran inp_$&k find v(inp) at=455.5n
  meas tran topp_$&k find v(topp) at=455.5n
  meas tran srcn_$&k find v(srcn) at=455.5n
  meas tran inn_$&k find v(inn) at=455.5n
  meas tran topn_$&k find v(topn) at=455.5n
  let taup[k] = taup_$&k
  let taun[40 - k] = taun_$&k
  let ronp[k] = 1k*(inp_$&k - topp_$&k)/(srcp_$&k - inp_$&k)
  let ronn[40 - k] = 1k*(inn_$&k - topn_$&k)/(srcn_$&k - inn_$&k)
  destroy all
  let k = k + 1
end

* COARSE REPORT, WORSE SIDE AT EACH LEVEL
let k = 0
let tau_worst = 0
let level_worst = 0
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

* FINE SCAN, 5 MV APART AROUND THE WORST LEVEL
* The time constant peaks sharply where both devices are near threshold, so the
* coarse grid alone can miss the peak by several percent. Both sides are identical,
* so the P side is stepped across the peak and the N side runs along.
let level_centre = level_worst
let j = 0
while j < 10
  let level_p = level_centre - 25m + 5m*j
  if j > 4
    let level_p = level_p + 5m
  end
  let level_n = 1 - level_p
  alterparam level = $&level_p
  reset
  tran 0.2n 700n 0 0.5n
  let trig_p = level_p + 5m
  let targ_p = level_p + 10m*(1 - exp(-1))
  let trig_n = level_n - 5m
  let targ_n = level_n - 10m*(1 - exp(-1))
  meas tran taup_fine_$&j trig v(srcp) val=$&trig_p rise=1 td=350n targ v(topp) val=$&targ_p rise=1 td=350n
  meas tran taun_fine_$&j trig v(srcn) val=$&trig_n fall=1 td=350n targ v(topn) val=$&targ_n fall=1 td=350n
  if taup_fine_$&j > tau_worst
    let tau_worst = taup_fine_$&j
    let level_worst = level_p
  end
  if taun_fine_$&j > tau_worst
    let tau_worst = taun_fine_$&j
    let level_worst = level_n
  end
  destroy all
  let j = j + 1
end

let tau_ns = 1e9*tau_worst
let tau_worst_level_v = level_worst
echo "tau_ns = $&tau_ns"
echo "tau_worst_level_v = $&tau_worst_level_v"
.endc

.end
