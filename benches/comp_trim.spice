* sar_comp trim step and range from flip-point searches in convert mode

* SUPPLIES
vsup vdd 0 pwl(0 0 10n {vdd})
vrefsrc vref_src 0 pwl(0 0 10n {vref})
rref vref_src vref 50

* COMMON MODE DIVIDER
xrtop vref vcm 0 sky130_fd_pr__res_high_po w=0.35 l=215
xrbot vcm 0 0 sky130_fd_pr__res_high_po w=0.35 l=215
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* INPUTS AND TOP PLATES
* The trial input sits in DC sources, so the search alters it without a reset. vprep and vpren
* add 5 mV until 52 ns, so the first decision is decisive and the read one follows a full cycle.
vcmin in_cm 0 pwl(0 0 10n 0.5)
vprep pre_p in_cm pulse(0.0025 0 52n 0.5n 0.5n 1u 2u)
vpren pre_n in_cm pulse(-0.0025 0 52n 0.5n 0.5n 1u 2u)
vdiffp in_p pre_p dc 0
vdiffn in_n pre_n dc 0
rsrcp in_p topp 1k
rsrcn in_n topn 1k
xtopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xtopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* CONTROLS
* The read evaluation lasts to the end of the run, so that a trial near the flip point resolves.
vclk clk_src 0 pwl(0 0 20n 0 20.5n {vdd} 51.25n {vdd} 51.75n 0 82.5n 0 83n {vdd})
vclr clr_src 0 pwl(0 0 10n {vdd} 12n {vdd} 12.5n 0)
vcal cal_src 0 dc 0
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

* COMPARATOR AND ITS LOAD
xdut vdd 0 topp topn vcm cal clkc clr tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 cmpp cmpn sar_comp
xbufp cmpp 0 0 vdd vdd cmpp_out sky130_fd_sc_hd__buf_2
xbufn cmpn 0 0 vdd vdd cmpn_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* With the default truncation and relative tolerances the latch resolves on numerical noise
* near the flip point at the fast corners, so both are tightened.
option trtol=1 reltol=1e-4
save v(vdd) v(cmpp_out) v(cmpn_out)
let invalid = 0
let vhigh = 0

* FLIP-POINT SEARCHES
* Each pass sets the trim word, then bisects the differential input between two bounds: 32 mV
* either side of zero with no trim, up to 3.5 mV from that flip point for code 1, and 10 to 74 mV
* from it for code 30. A result at a bound means the flip point lies beyond it.
* CMPP high means the flip point lies below the trial input.
foreach pass 0 1 2 3 4
  setplot const
  let codep = 0
  let coden = 0
  if $pass = 0
    let lo = -0.032
    let hi = 0.032
    let steps = 10
  end
  if $pass = 1
    let codep = 1
    let lo = flip0 - 0.0005
    let hi = flip0 + 0.0035
    let steps = 7
  end
  if $pass = 2
    let codep = 30
    let lo = flip0 + 0.01
    let hi = flip0 + 0.074
    let steps = 9
  end
  if $pass = 3
    let coden = 1
    let lo = flip0 - 0.0035
    let hi = flip0 + 0.0005
    let steps = 7
  end
  if $pass = 4
    let coden = 30
    let lo = flip0 - 0.074
    let hi = flip0 - 0.01
    let steps = 9
  end

  let bitp = floor(codep/16) - 2*floor(codep/32)
  let bitn = floor(coden/16) - 2*floor(coden/32)
  let vbit = vhigh*bitp
  alter vtp4 dc = $&vbit
  let vbit = vhigh*bitn
  alter vtn4 dc = $&vbit
  let bitp = floor(codep/8) - 2*floor(codep/16)
  let bitn = floor(coden/8) - 2*floor(coden/16)
  let vbit = vhigh*bitp
  alter vtp3 dc = $&vbit
  let vbit = vhigh*bitn
  alter vtn3 dc = $&vbit
  let bitp = floor(codep/4) - 2*floor(codep/8)
  let bitn = floor(coden/4) - 2*floor(coden/8)
  let vbit = vhigh*bitp
  alter vtp2 dc = $&vbit
  let vbit = vhigh*bitn
  alter vtn2 dc = $&vbit
  let bitp = floor(codep/2) - 2*floor(codep/4)
  let bitn = floor(coden/2) - 2*floor(coden/4)
  let vbit = vhigh*bitp
  alter vtp1 dc = $&vbit
  let vbit = vhigh*bitn
  alter vtn1 dc = $&vbit
  let bitp = codep - 2*floor(codep/2)
  let bitn = coden - 2*floor(coden/2)
  let vbit = vhigh*bitp
  alter vtp0 dc = $&vbit
  let vbit = vhigh*bitn
  alter vtn0 dc = $&vbit

  let count = 0
  while count < steps
    setplot const
    let mid = (lo + hi)/2
    let half = mid/2
    let nhalf = -mid/2
    alter vdiffp dc = $&half
    alter vdiffn dc = $&nhalf
    tran 1n 145n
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
  let found = 1000*(lo + hi)/2
  if $pass = 0
    let flip0 = (lo + hi)/2
    let f0 = found
  end
  if $pass = 1
    let fp1 = found
  end
  if $pass = 2
    let fp30 = found
  end
  if $pass = 3
    let fn1 = found
  end
  if $pass = 4
    let fn30 = found
  end
end

* FIGURES
* A step of the wrong sign is printed as the worst, so that a reversed trim cannot pass.
setplot const
let stepp = fp1 - f0
let stepn = f0 - fn1
let worst = stepp
if stepn > stepp
  let worst = stepn
end
if stepp <= 0
  let worst = stepp
end
if stepn <= 0
  let worst = stepn
end
let rangep = fp30 - f0
let rangen = f0 - fn30
let range = rangep
if rangen < rangep
  let range = rangen
end
echo "flip_zero_mv = $&f0"
echo "flip_p1_mv = $&fp1"
echo "flip_p30_mv = $&fp30"
echo "flip_n1_mv = $&fn1"
echo "flip_n30_mv = $&fn30"
echo "trim_step_p_mv = $&stepp"
echo "trim_step_n_mv = $&stepn"
echo "trim_step_first_mv = $&worst"
echo "trim_range_p_mv = $&rangep"
echo "trim_range_n_mv = $&rangen"
echo "trim_range_mv = $&range"
echo "invalid_decisions = $&invalid"
.endc

.end
