* sar_comp capacitance on each top plate in conversion

* SUPPLIES
vsup vdd 0 {vdd}
vcmref vcm 0 0.5

* TOP PLATES
* Each plate is held at the 0.5 V common mode. The AC drive goes to one plate at a time, and the
* other stays at AC ground, so the figure is what the DAC sees on that plate.
vtopp topp 0 dc 0.5 ac 0
vtopn topn 0 dc 0.5 ac 0

* CONTROLS
* CAL low closes the series switches. CLKC low holds the latch in reset, the state in which the
* DAC moves the plates.
vcal cal 0 dc 0
vclk clkc 0 dc 0
vclr clr 0 dc 0
vtrim trim 0 dc 0

xdut vdd 0 topp topn vcm cal clkc clr trim trim trim trim trim trim trim trim trim trim cmpp cmpn sar_comp

.control
set num_threads=1
alter vtopp ac = 1
ac lin 1 1meg 1meg
let cp = -1e15*imag(i(vtopp))/(2*pi*1e6)
set cp = "$&cp"
destroy all
alter vtopp ac = 0
alter vtopn ac = 1
ac lin 1 1meg 1meg
let cn = -1e15*imag(i(vtopn))/(2*pi*1e6)
set cn = "$&cn"
destroy all
echo "cap_topp_ff = $cp"
echo "cap_topn_ff = $cn"
.endc

.end
