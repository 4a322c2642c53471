* SUPPLIES AND REFERENCE
.param ramp=100n
VVDDA VDDA 0 PWL(0 0 {ramp} {vdd})
VVDDD VDDD 0 PWL(0 0 {ramp} {vdd})
VVREF VREF_SRC 0 PWL(0 0 {ramp} {vref})
RVREF VREF_SRC VREF 50

* CLOCK AND RESET
* Reset is released 500 ns after the supplies settle, between clock edges.
VCLK CLK_SRC 0 PULSE(0 {vdd} 30n 1n 1n 30.25n 62.5n)
RCLK CLK_SRC CLK 50
VRST RST_SRC 0 PWL(0 0 620n 0 621n {vdd})
RRST RST_SRC RST_N 50
