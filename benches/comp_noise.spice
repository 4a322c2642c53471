* sar_comp input-referred noise, an estimate from .noise at the integration operating point

* ngspice has no periodic noise analysis and its devices are silent in transient. The estimate
* takes the input-referred density of the integration phase from .noise and multiplies it by the
* noise bandwidth 1/(2 T) of an integrator over the integration time T of the same comparator.

* SUPPLIES
vsup vdd 0 dc {vdd}
vrefsrc vref_src 0 dc {vref}
rref vref_src vref 50
xvcm vref vdd 0 vcm 0 sar_vcm

* INPUTS AT THE COMMON MODE
vinp topp 0 dc 0.5 ac 1
vinn topn 0 dc 0.5

* CONTROLS
* Conversion mode with zero trim. The clock steps high at 5 ns for the transient.
vclk clk_src 0 pwl(0 0 5n 0 5.5n {vdd})
vcal cal_src 0 dc 0
vclr clr_src 0 dc 0
xbclk clk_src 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xbcal cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbclr clr_src 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2

* COMPARATOR AND ITS LOAD
xdut vdd 0 topp topn vcm cal clkc clr 0 0 0 0 0 0 0 0 0 0 cmpp cmpn sar_comp
xbufp cmpp 0 0 vdd vdd cmpp_out sky130_fd_sc_hd__buf_2
xbufn cmpn 0 0 vdd vdd cmpn_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* INTEGRATION TIME
* T runs from the clock edge until the integration nodes have fallen to half the supply, where
* the latch takes over. The hold level for .noise is their level at T/2.
save v(clkc) v(xdut.dp) v(xdut.dn)
tran 10p 40n
let level = v(clkc)[length(v(clkc)) - 1]
let vmid = level/2
meas tran t_clock when v(clkc)=$&vmid rise=1
meas tran t_end when v(xdut.dp)=$&vmid fall=1
let t_half = (t_clock + t_end)/2
meas tran hold_level find v(xdut.dp) at=$&t_half
let integration = t_end - t_clock
set integration = "$&integration"
set hold = "$&hold_level"
set level = "$&level"
destroy all

* NOISE AT THE INTEGRATION OPERATING POINT
* The clock is held high and both integration nodes are held at the mid-integration level. The
* output is the difference of the currents that the holding sources sink, so the input-referred
* density is that of the current which the integration nodes integrate. The latch outputs stay
* at the supply, as they do until the latch takes over.
alter @vclk[pwl] = [ 0 $level 1n $level ]
alter vholdp dc = $hold
alter vholdn dc = $hold
alter rholdp r = 1m
alter rholdn r = 1m
alter rhigp r = 1m
alter rhign r = 1m
let bandwidth = 1/(2*$integration)
set bandwidth = "$&bandwidth"
save all
noise v(out) vinp lin 1 $bandwidth $bandwidth
* The spectra are densities in V/sqrt(Hz).
let density = inoise_spectrum
let noise_mv = 1000*density*sqrt(bandwidth)
let integration_ns = 1e9*$integration
let hold_level_v = $hold
let density_nv = 1e9*density
let bandwidth_mhz = bandwidth/1e6
echo "integration_ns = $&integration_ns"
echo "hold_level_v = $&hold_level_v"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "noise_density_nv = $&density_nv"
echo "noise_mv = $&noise_mv"
.endc

* HOLDING SOURCES
* Open (1 GOhm) in the transient and closed for .noise. They are noiseless, so the
* holding adds nothing to the output.
vholdp hold_p 0 dc {vdd}
vholdn hold_n 0 dc {vdd}
rholdp hold_p xdut.dp 1G noisy=0
rholdn hold_n xdut.dn 1G noisy=0
vhigp high_p 0 dc {vdd}
vhign high_n 0 dc {vdd}
rhigp high_p xdut.xp 1G noisy=0
rhign high_n xdut.xn 1G noisy=0
hp out_p 0 vholdp 1
hn out out_p vholdn -1

.end
