* sar_comp decision time at 1 mV beyond the flip point, VCM sag, its flip-point shift and kickback

* SUPPLIES
* The comparator has its own supply source, so its current can be integrated.
vsup vdd 0 pwl(0 0 10n {vdd})
vsupc vdd_comp 0 pwl(0 0 10n {vdd})
vrefsrc vref_src 0 pwl(0 0 10n {vref})
rref vref_src vref 50

* COMMON MODE DIVIDER
xvcm vref vdd 0 vcm 0 sar_vcm

* INPUTS
* vprep and vpren step the input by 5 mV until 170 ns, so the two earlier decisions are decisive.
vcmin in_cm 0 pwl(0 0 10n 0.5)
vprep pre_p in_cm pulse(0.0025 0 170n 0.5n 0.5n 1u 2u)
vpren pre_n in_cm pulse(-0.0025 0 170n 0.5n 0.5n 1u 2u)
vdiffp in_p pre_p dc 0
vdiffn in_n pre_n dc 0
rsrcp in_p src_p 1k
rsrcn in_n src_n 1k

* SAMPLER STAND-IN AND TOP PLATES
* The wide PMOS balances the channel charge of the NMOS at the hold edge, so the held plates
* stay near 0.5 V.
vsmp smp_src 0 pwl(0 0 10n {vdd} 290n {vdd} 290.5n 0)
xbsmp smp_src 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xismp smp 0 0 vdd vdd smp_b sky130_fd_sc_hd__inv_2
xswpn src_p smp topp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswpp src_p smp_b topp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xswnn src_n smp topn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswnp src_n smp_b topn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xtopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xtopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* CONTROLS
vclk clk_src 0 pwl(0 0 12.5n 0 13n {vdd} 43.75n {vdd} 44.25n 0 137.5n 0 138n {vdd} 168.75n {vdd} 169.25n 0 300n 0 300.5n {vdd} 331.25n {vdd} 331.75n 0)
vclr clr_src 0 pwl(0 0 10n {vdd} 12n {vdd} 12.5n 0)
vcal cal_src 0 pwl(0 0 1u 0)
xbclk clk_src 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xbclr clr_src 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xbcal cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* TRIM WORD
vtp4 tp4_src 0 dc 0
vtp3 tp3_src 0 dc 0
vtp2 tp2_src 0 dc 0
vtp1 tp1_src 0 dc 0
vtp0 tp0_src 0 dc 0
vtn4 tn4_src 0 dc 0
vtn3 tn3_src 0 dc 0
vtn2 tn2_src 0 dc 0
vtn1 tn1_src 0 dc 0
vtn0 tn0_src 0 dc 0
xbtp4 tp4_src 0 0 vdd vdd tp4 sky130_fd_sc_hd__buf_2
xbtp3 tp3_src 0 0 vdd vdd tp3 sky130_fd_sc_hd__buf_2
xbtp2 tp2_src 0 0 vdd vdd tp2 sky130_fd_sc_hd__buf_2
xbtp1 tp1_src 0 0 vdd vdd tp1 sky130_fd_sc_hd__buf_2
xbtp0 tp0_src 0 0 vdd vdd tp0 sky130_fd_sc_hd__buf_2
xbtn4 tn4_src 0 0 vdd vdd tn4 sky130_fd_sc_hd__buf_2
xbtn3 tn3_src 0 0 vdd vdd tn3 sky130_fd_sc_hd__buf_2
xbtn2 tn2_src 0 0 vdd vdd tn2 sky130_fd_sc_hd__buf_2
xbtn1 tn1_src 0 0 vdd vdd tn1 sky130_fd_sc_hd__buf_2
xbtn0 tn0_src 0 0 vdd vdd tn0 sky130_fd_sc_hd__buf_2

* CALIBRATION OFFSET
* In calibration mode the raw offset that the trim cancels is stood in for by a current between
* the latch inputs, switched on with CAL. Through the two VCM ties it acts as a differential source
* at the inputs, so no device inside the comparator is named and the extracted netlist runs too.
ioff xdut.inn xdut.inp pwl(0 0 1u 0)

* COMPARATOR AND ITS LOAD
xdut vdd_comp 0 topp topn vcm cal clkc clr tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 cmpp cmpn sar_comp
xbufp cmpp 0 0 vdd vdd cmpp_out sky130_fd_sc_hd__buf_2
xbufn cmpn 0 0 vdd vdd cmpn_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* With the default truncation and relative tolerances the latch resolves on numerical noise
* near the flip point at the fast corners, so both are tightened.
option trtol=1 reltol=1e-4
save v(vdd) v(clkc) v(cmpp_out) v(cmpn_out) v(topp) v(topn) v(vcm) i(vsupc) v(xdut.inp) v(xdut.inn)
tran 1n 20n
let level = v(vdd)[length(v(vdd)) - 1]
set level = "$&level"
destroy all
setplot const
let vhigh = $level
let vmid = vhigh/2
let invalid = 0

* FLIP POINT WITH TRIMP AT 30
* The third evaluation is read. It is stretched during the search, so that a trial near the flip
* point resolves.
alter @vclk[pwl] = [ 0 0 12.5n 0 13n $&vhigh 43.75n $&vhigh 44.25n 0 137.5n 0 138n $&vhigh 168.75n $&vhigh 169.25n 0 300n 0 300.5n $&vhigh ]
alter vtp4 dc = $&vhigh
alter vtp3 dc = $&vhigh
alter vtp2 dc = $&vhigh
alter vtp1 dc = $&vhigh
let lo = 0.01
let hi = 0.074
let count = 0
while count < 9
  setplot const
  let mid = (lo + hi)/2
  let half = mid/2
  let nhalf = -mid/2
  alter vdiffp dc = $&half
  alter vdiffn dc = $&nhalf
  tran 1n 390n
  let last = length(time) - 1
  let outp = v(cmpp_out)[last]
  let outn = v(cmpn_out)[last]
  set outp = "$&outp"
  set outn = "$&outn"
  setplot const
  let up = 0
  let valid = 0
  if $outp > 0.8*vhigh
    if $outn < 0.2*vhigh
      let up = 1
      let valid = 1
    end
  end
  if $outp < 0.2*vhigh
    if $outn > 0.8*vhigh
      let valid = 1
    end
  end
  if valid = 0
    let invalid = invalid + 1
  end
  if up = 1
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let count = count + 1
end
setplot const
let flip30 = (lo + hi)/2

* CONVERT MODE, TRIMP AT 30
* The heavy side wins at 1 mV above the flip point, the light side at 1 mV below. Each timed
* decision follows one of the other polarity, so that the output must switch.
alter @vclk[pwl] = [ 0 0 12.5n 0 13n $&vhigh 43.75n $&vhigh 44.25n 0 137.5n 0 138n $&vhigh 168.75n $&vhigh 169.25n 0 300n 0 300.5n $&vhigh 331.25n $&vhigh 331.75n 0 ]
let vin = flip30 + 0.001
let half = vin/2
let nhalf = -vin/2
alter vdiffp dc = $&half
alter vdiffn dc = $&nhalf
alter @vprep[pulse] = [ -0.0025 0 170n 0.5n 0.5n 1u 2u ]
alter @vpren[pulse] = [ 0.0025 0 170n 0.5n 0.5n 1u 2u ]
tran 1n 362n
meas tran clk_conv_heavy when v(clkc)=$&vmid rise=3
meas tran out_conv_heavy when v(cmpp_out)=$&vmid rise=1 td=299n
let tdiff = v(topp) - v(topn)
let tcm = (v(topp) + v(topn))/2
meas tran ref_heavy find tdiff at=299n
meas tran cm_heavy find tcm at=299n
meas tran max_heavy max tdiff from=300n to=331.25n
meas tran min_heavy min tdiff from=300n to=331.25n
let t_conv_heavy = 1e9*(out_conv_heavy - clk_conv_heavy)
let kick_heavy = 1000*(max_heavy - ref_heavy)
if ref_heavy - min_heavy > max_heavy - ref_heavy
  let kick_heavy = 1000*(ref_heavy - min_heavy)
end
set t_conv_heavy = "$&t_conv_heavy"
set kick_heavy = "$&kick_heavy"
set ref_heavy = "$&ref_heavy"
* Power for 6 decisions per microsecond, from one decision cycle and an idle stretch
meas tran charge_idle integ i(vsupc) from=230n to=290n
meas tran charge_cycle integ i(vsupc) from=299.5n to=362n
let power = -1e6*vhigh*(6*charge_cycle + (1e-6 - 6*62.5e-9)*charge_idle/60e-9)/1e-6
set cm_heavy = "$&cm_heavy"
set power = "$&power"
destroy all

setplot const
let vin = flip30 - 0.001
let half = vin/2
let nhalf = -vin/2
alter vdiffp dc = $&half
alter vdiffn dc = $&nhalf
alter @vprep[pulse] = [ 0.0025 0 170n 0.5n 0.5n 1u 2u ]
alter @vpren[pulse] = [ -0.0025 0 170n 0.5n 0.5n 1u 2u ]
tran 1n 335n
meas tran clk_conv_light when v(clkc)=$&vmid rise=3
meas tran out_conv_light when v(cmpn_out)=$&vmid rise=1 td=299n
let tdiff = v(topp) - v(topn)
meas tran ref_light find tdiff at=299n
meas tran max_light max tdiff from=300n to=331.25n
meas tran min_light min tdiff from=300n to=331.25n
let t_conv_light = 1e9*(out_conv_light - clk_conv_light)
let kick_light = 1000*(max_light - ref_light)
if ref_light - min_light > max_light - ref_light
  let kick_light = 1000*(ref_light - min_light)
end
let step = 1000*($ref_heavy - ref_light)
set t_conv_light = "$&t_conv_light"
set kick_light = "$&kick_light"
set step = "$&step"
destroy all

* CAL MODE, TRIMP AT 30
* Each run reads the offset as the mean voltage that the current leaves between the latch inputs
* from 655 to 662 ns, just before the evaluation. The VCM ties conduct thousands of times less at
* ss_cold than at ff_hot, so the current at which the decision flips is searched on a log scale,
* and the offset there is the mean of the two last runs either side. One more run at 5 % more
* current gives the local slope, and the timed runs sit 1 mV of offset either side of the flip.
* Each run takes its prior decision in convert mode 20 mV from the flip point with TRIMP at 30,
* before CAL rises at 450 ns.
setplot const
alter @vprep[pulse] = [ 0 0 170n 0.5n 0.5n 1u 2u ]
alter @vpren[pulse] = [ 0 0 170n 0.5n 0.5n 1u 2u ]
alter @vcal[pwl] = [ 0 0 450n 0 450.5n $&vhigh ]
alter @vclk[pwl] = [ 0 0 387.5n 0 388n $&vhigh 418.75n $&vhigh 419.25n 0 662.5n 0 663n $&vhigh ]
let above = (flip30 + 0.02)/2
let below = -(flip30 + 0.02)/2
alter vdiffp dc = $&above
alter vdiffn dc = $&below
let lo = log10(flip30) - 7
let hi = log10(flip30) - 3
let offset_lo = 0
let offset_hi = 0
let count = 0
while count < 14
  setplot const
  let mid = (lo + hi)/2
  let cur = 10^mid
  alter @ioff[pwl] = [ 0 0 450n 0 450.5n $&cur ]
  tran 1n 725n
  let window = (time gt 655n)*(time lt 662n)
  let probe = mean((v(xdut.inp) - v(xdut.inn))*window)/mean(window)
  let last = length(time) - 1
  let outp = v(cmpp_out)[last]
  let outn = v(cmpn_out)[last]
  set probe = "$&probe"
  set outp = "$&outp"
  set outn = "$&outn"
  setplot const
  let up = 0
  let valid = 0
  if $outp > 0.8*vhigh
    if $outn < 0.2*vhigh
      let up = 1
      let valid = 1
    end
  end
  if $outp < 0.2*vhigh
    if $outn > 0.8*vhigh
      let valid = 1
    end
  end
  if valid = 0
    let invalid = invalid + 1
  end
  if up = 1
    let hi = mid
    let offset_hi = $probe
  else
    let lo = mid
    let offset_lo = $probe
  end
  destroy all
  let count = count + 1
end
setplot const
let flipcur = 10^((lo + hi)/2)
let flipcal = (offset_lo + offset_hi)/2
let cur = 1.05*flipcur
alter @ioff[pwl] = [ 0 0 450n 0 450.5n $&cur ]
tran 1n 662n
let window = (time gt 655n)*(time lt 662n)
let probe = mean((v(xdut.inp) - v(xdut.inn))*window)/mean(window)
set probe = "$&probe"
destroy all
setplot const
let slope = ($probe - flipcal)/(0.05*flipcur)

alter @vclk[pwl] = [ 0 0 387.5n 0 388n $&vhigh 418.75n $&vhigh 419.25n 0 662.5n 0 663n $&vhigh 693.75n $&vhigh 694.25n 0 ]
let cur = flipcur + 0.001/slope
alter @ioff[pwl] = [ 0 0 450n 0 450.5n $&cur ]
let above = (flip30 - 0.02)/2
let below = -(flip30 - 0.02)/2
alter vdiffp dc = $&above
alter vdiffn dc = $&below
tran 1n 697n
meas tran clk_cal_heavy when v(clkc)=$&vmid rise=2
meas tran out_cal_heavy when v(cmpp_out)=$&vmid rise=1 td=662n
meas tran ref_vcm_heavy find v(vcm) at=662n
meas tran min_vcm_heavy min v(vcm) from=662.5n to=693.75n
meas tran max_vcm_heavy max v(vcm) from=662.5n to=693.75n
meas tran min_vcm_dec_heavy min v(vcm) from=662.5n to=$&out_cal_heavy
meas tran max_vcm_dec_heavy max v(vcm) from=662.5n to=$&out_cal_heavy
let t_cal_heavy = 1e9*(out_cal_heavy - clk_cal_heavy)
let sag_heavy = 1000*(ref_vcm_heavy - min_vcm_heavy)
if max_vcm_heavy - ref_vcm_heavy > ref_vcm_heavy - min_vcm_heavy
  let sag_heavy = 1000*(max_vcm_heavy - ref_vcm_heavy)
end
set t_cal_heavy = "$&t_cal_heavy"
let dsag_heavy = 1000*(ref_vcm_heavy - min_vcm_dec_heavy)
let dshift_heavy = -dsag_heavy
if max_vcm_dec_heavy - ref_vcm_heavy > ref_vcm_heavy - min_vcm_dec_heavy
  let dsag_heavy = 1000*(max_vcm_dec_heavy - ref_vcm_heavy)
  let dshift_heavy = dsag_heavy
end
set dshift_heavy = "$&dshift_heavy"
set sag_heavy = "$&sag_heavy"
set dsag_heavy = "$&dsag_heavy"
destroy all

setplot const
let cur = flipcur - 0.001/slope
alter @ioff[pwl] = [ 0 0 450n 0 450.5n $&cur ]
let above = (flip30 + 0.02)/2
let below = -(flip30 + 0.02)/2
alter vdiffp dc = $&above
alter vdiffn dc = $&below
tran 1n 697n
meas tran clk_cal_light when v(clkc)=$&vmid rise=2
meas tran out_cal_light when v(cmpn_out)=$&vmid rise=1 td=662n
meas tran ref_vcm_light find v(vcm) at=662n
meas tran min_vcm_light min v(vcm) from=662.5n to=693.75n
meas tran max_vcm_light max v(vcm) from=662.5n to=693.75n
meas tran min_vcm_dec_light min v(vcm) from=662.5n to=$&out_cal_light
meas tran max_vcm_dec_light max v(vcm) from=662.5n to=$&out_cal_light
let t_cal_light = 1e9*(out_cal_light - clk_cal_light)
let sag_light = 1000*(ref_vcm_light - min_vcm_light)
if max_vcm_light - ref_vcm_light > ref_vcm_light - min_vcm_light
  let sag_light = 1000*(max_vcm_light - ref_vcm_light)
end
set t_cal_light = "$&t_cal_light"
let dsag_light = 1000*(ref_vcm_light - min_vcm_dec_light)
let dshift_light = -dsag_light
if max_vcm_dec_light - ref_vcm_light > ref_vcm_light - min_vcm_dec_light
  let dsag_light = 1000*(max_vcm_dec_light - ref_vcm_light)
  let dshift_light = dsag_light
end
set dshift_light = "$&dshift_light"
set sag_light = "$&sag_light"
set dsag_light = "$&dsag_light"
destroy all

* FLIP POINT AT THE SAGGED COMMON MODE
* Calibration finds the trim with VCM sagged, and conversion uses it at 0.5 V. The flip point with
* TRIMP at 30 is searched again finely in convert mode, with the input common mode at 0.5 V and
* then moved by the larger of the two sags above.
setplot const
let shift = $dshift_heavy
if abs($dshift_light) > abs(shift)
  let shift = $dshift_light
end
alter @vcal[pwl] = [ 0 0 1u 0 ]
alter @vclk[pwl] = [ 0 0 12.5n 0 13n $&vhigh 43.75n $&vhigh 44.25n 0 137.5n 0 138n $&vhigh 168.75n $&vhigh 169.25n 0 300n 0 300.5n $&vhigh ]
alter @vprep[pulse] = [ 0.0025 0 170n 0.5n 0.5n 1u 2u ]
alter @vpren[pulse] = [ -0.0025 0 170n 0.5n 0.5n 1u 2u ]
alter @ioff[pwl] = [ 0 0 1u 0 ]
foreach pass 0 1
  setplot const
  let cm = 0.5
  if $pass = 1
    let cm = 0.5 + shift/1000
  end
  alter @vcmin[pwl] = [ 0 0 10n $&cm ]
  let lo = flip30 - 0.004
  let hi = flip30 + 0.004
  let count = 0
  while count < 9
    setplot const
    let mid = (lo + hi)/2
    let half = mid/2
    let nhalf = -mid/2
    alter vdiffp dc = $&half
    alter vdiffn dc = $&nhalf
    tran 1n 390n
    let last = length(time) - 1
    let outp = v(cmpp_out)[last]
    let outn = v(cmpn_out)[last]
    set outp = "$&outp"
    set outn = "$&outn"
    setplot const
    let up = 0
    let valid = 0
    if $outp > 0.8*vhigh
      if $outn < 0.2*vhigh
        let up = 1
        let valid = 1
      end
    end
    if $outp < 0.2*vhigh
      if $outn > 0.8*vhigh
        let valid = 1
      end
    end
    if valid = 0
      let invalid = invalid + 1
    end
    if up = 1
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let count = count + 1
  end
  setplot const
  if $pass = 0
    let flipmid = (lo + hi)/2
  else
    let flipsag = (lo + hi)/2
  end
end

* FIGURES
* vcm_sag_mv covers the evaluation up to the decision, vcm_sag_phase_mv the whole evaluation half.
setplot const
let t_conv = $t_conv_heavy
if $t_conv_light > t_conv
  let t_conv = $t_conv_light
end
let t_cal = $t_cal_heavy
if $t_cal_light > t_cal
  let t_cal = $t_cal_light
end
let t_worst = t_conv
if t_cal > t_worst
  let t_worst = t_cal
end
let kick = $kick_heavy
if $kick_light > kick
  let kick = $kick_light
end
let sag = $sag_heavy
if $sag_light > sag
  let sag = $sag_light
end
let dsag = $dsag_heavy
if $dsag_light > dsag
  let dsag = $dsag_light
end
let flip30mv = 1000*flip30
let cm_mv = 1000*$cm_heavy
let flipcalmv = 1000*flipcal
let flipmidmv = 1000*flipmid
let flipsagmv = 1000*flipsag
let flipshift = abs(flipsagmv - flipmidmv)
echo "flip_p30_mv = $&flip30mv"
echo "cal_flip_offset_mv = $&flipcalmv"
echo "plate_step_mv = $step"
echo "plate_cm_mv = $&cm_mv"
echo "t_decide_conv_heavy_ns = $t_conv_heavy"
echo "t_decide_conv_light_ns = $t_conv_light"
echo "t_decide_cal_heavy_ns = $t_cal_heavy"
echo "t_decide_cal_light_ns = $t_cal_light"
echo "t_decide_cal_ns = $&t_cal"
echo "t_decide_conv_ns = $&t_conv"
echo "t_decide_ns = $&t_worst"
echo "vcm_sag_mv = $&dsag"
echo "vcm_shift_used_mv = $&shift"
echo "flip_p30_fine_mv = $&flipmidmv"
echo "flip_p30_sagged_mv = $&flipsagmv"
echo "flip_sag_shift_mv = $&flipshift"
echo "vcm_sag_phase_mv = $&sag"
echo "kickback_mv = $&kick"
echo "power_uw = $power"
echo "invalid_decisions = $&invalid"
.endc

.end
