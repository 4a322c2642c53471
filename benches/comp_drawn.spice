* sar_comp decision time at 1 mV beyond the flip point with TRIMP at 30, in convert mode

* SUPPLIES
vsup vdd 0 pwl(0 0 10n {vdd})
vrefsrc vref_src 0 pwl(0 0 10n {vref})
rref vref_src vref 50

* COMMON MODE DIVIDER
xrtop vref vcm 0 sky130_fd_pr__res_high_po w=0.35 l=215
xrbot vcm 0 0 sky130_fd_pr__res_high_po w=0.35 l=215
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* INPUTS AND TOP PLATES
* vprep and vpren step the input by 5 mV until 170 ns, so the two earlier decisions are decisive.
vcmin in_cm 0 pwl(0 0 10n 0.5)
vprep pre_p in_cm pulse(0.0025 0 170n 0.5n 0.5n 1u 2u)
vpren pre_n in_cm pulse(-0.0025 0 170n 0.5n 0.5n 1u 2u)
vdiffp in_p pre_p dc 0
vdiffn in_n pre_n dc 0
rsrcp in_p topp 1k
rsrcn in_n topn 1k
xtopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xtopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* CONTROLS
vclk clk_src 0 pwl(0 0 12.5n 0 13n {vdd} 43.75n {vdd} 44.25n 0 137.5n 0 138n {vdd} 168.75n {vdd} 169.25n 0 300n 0 300.5n {vdd})
vclr clr_src 0 pwl(0 0 10n {vdd} 12n {vdd} 12.5n 0)
vcal cal_src 0 dc 0
xbclk clk_src 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xbclr clr_src 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xbcal cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* TRIM WORD, TRIMP AT 30
vtp tp_src 0 pwl(0 0 10n {vdd})
vtz tz_src 0 dc 0
xbtp tp_src 0 0 vdd vdd tp sky130_fd_sc_hd__buf_2
xbtz tz_src 0 0 vdd vdd tz sky130_fd_sc_hd__buf_2

* COMPARATOR AND ITS LOAD
xdut vdd 0 topp topn vcm cal clkc clr tp tp tp tp tz tz tz tz tz tz cmpp cmpn sar_comp
xbufp cmpp 0 0 vdd vdd cmpp_out sky130_fd_sc_hd__buf_2
xbufn cmpn 0 0 vdd vdd cmpn_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* With the default truncation and relative tolerances the latch resolves on numerical noise
* near the flip point at the fast corners, so both are tightened.
option trtol=1 reltol=1e-4
save v(vdd) v(clkc) v(cmpp_out) v(cmpn_out)
let invalid = 0
let vhigh = 0

* FLIP POINT
* The third evaluation lasts to the end of the run, so that a trial near the flip point resolves.
* CMPP high means the flip point lies below the trial input.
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
  let level = v(vdd)[last]
  let outp = v(cmpp_out)[last]
  let outn = v(cmpn_out)[last]
  set level = "$&level"
  set outp = "$&outp"
  set outn = "$&outn"
  setplot const
  let vhigh = $level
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
let vmid = vhigh/2

* TIMED DECISIONS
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
tran 1n 335n
meas tran clk_heavy when v(clkc)=$&vmid rise=3
meas tran out_heavy when v(cmpp_out)=$&vmid rise=1 td=299n
let t_heavy = 1e9*(out_heavy - clk_heavy)
set t_heavy = "$&t_heavy"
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
meas tran clk_light when v(clkc)=$&vmid rise=3
meas tran out_light when v(cmpn_out)=$&vmid rise=1 td=299n
let t_light = 1e9*(out_light - clk_light)
set t_light = "$&t_light"
destroy all

* FIGURES
setplot const
let t_worst = $t_heavy
if $t_light > t_worst
  let t_worst = $t_light
end
let flip30mv = 1000*flip30
echo "flip_p30_mv = $&flip30mv"
echo "t_decide_heavy_ns = $t_heavy"
echo "t_decide_light_ns = $t_light"
echo "t_decide_ns = $&t_worst"
echo "invalid_decisions = $&invalid"
.endc

.end
