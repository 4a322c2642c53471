Self-calibrating 6-bit SAR ADC
==============================

The converter is a 6-bit, 1 MS/s differential successive-approximation ADC on
SKY130 for the baseband of a duty-cycled wake-up receiver. It samples on the top
plates of a binary-weighted cap_mim_m3_1 DAC through low-threshold transmission
gates whose gates swing to a boosted rail, and resolves sign and magnitude. At
every reset release the same logic and StrongARM comparator measure the
comparator's offset with both latch inputs tied to the common mode, and cancel it
through two 5-bit arrays of MOS load capacitors on the latch's integration nodes.
The trim word is then held and one conversion runs every 16 cycles of a 16 MHz
clock.

Block diagram
-------------

::

              CLK, RST_N --> sar_boost
                                | VBOOST (VDD + 0.34 to 0.43 V)
        INP --[1k]--+           |            VREF --+-- sar_vcm --> VCM (2 pF, divider
                    |           |                   |               off after calibration)
              +-----v-----------v-+  TOPP/TOPN  +---v---------------+
              | sar_sampler       |------+----->| sar_cdac          |
              | LVT gates, drivers|      |      | split MIM halves, |
              | on VBOOST         |      |      | drivers on VREF   |
              +-----^-------------+      |      +---------^---------+
        INN --[1k]--+                    |                | DAC[19:0]
                    |                    v                |
                 SAMPLE          +-------+--------+       |
                    |            | sar_comp       |  CAL  |
                    |            | cal mux, Strong|<------+---- VCM
                    |            | ARM, trim 2x5b |<-- TRIM[9:0], CLR
                    |            +-------+--------+       |
                    |               CMPP/CMPN  ^ CLKC     |
                    |      CLKC from a kit clock gate on CLK and comp_enable
                  +-+-----------------------v--+----------+--+
    CLK, RST_N -->| sar_logic (SystemVerilog, sky130_fd_sc_hd) |--> CODE[5:0], VALID,
    TEST,         |                                            |    CAL_DONE,
    TRIM_LOAD,    |                                            |    TRIM_WORD[5:0]
    TRIM_VALUE    +--------------------------------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 52

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - Analog supply, 1.1 to 1.3 V
   * - VDDD
     - supply
     - Logic supply, at the same level as VDDA
   * - VSS
     - supply
     - Ground
   * - VREF
     - input
     - Reference, 1.0 V; full scale is 2 VREF differential
   * - INP, INN
     - input
     - Differential input, common mode 0.5 V within 50 mV
   * - CLK
     - input
     - 16 MHz clock; it must run whenever VDD is up
   * - RST_N
     - input
     - Asynchronous reset, active low; calibration starts at its release
   * - TEST
     - input
     - Production test: one comparator decision a cycle with the held trim
   * - TRIM_LOAD
     - input
     - Overwrites the trim word with TRIM_VALUE at a rising clock edge
   * - TRIM_VALUE[5:0]
     - input
     - Trim word to load, in the format of TRIM_WORD
   * - CODE[5:0]
     - output
     - Offset-binary code, registered 14 cycles into the frame
   * - VALID
     - output
     - One-cycle strobe with each new code
   * - CAL_DONE
     - output
     - High from the end of calibration until the next reset
   * - TRIM_WORD[5:0]
     - output
     - Trim in sign and magnitude; bit 5 high means the units sit on the array
       that slows CMPP

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Note
   * - Supply VDDA, VDDD
     - 1.1 V
     - 1.2 V
     - 1.3 V
     -
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
     -
   * - Reference VREF
     -
     - 1.0 V
     -
     - one LSB is 31.25 mV
   * - Input common mode
     - 0.45 V
     - 0.5 V
     - 0.55 V
     - decisions late at 0.45 V and ss_cold, see below
   * - Source resistance per input
     -
     - 1 kOhm
     -
     - the sampling time constant includes it
   * - Clock
     -
     - 16 MHz
     -
     - must run whenever the supply is up
   * - Reset low time
     - 1 us
     -
     -
     - after a sleep with the divider off

The corners used throughout are tt (typical process, 1.2 V, 27 C), ss_cold (slow
process, 1.1 V, 0 C, resistors and capacitors high) and ff_hot (fast process, 1.3 V,
70 C, resistors and capacitors low).

Timing
------

Every decision takes one 62.5 ns clock cycle. The logic changes state on the rising
edge, the comparator evaluates while the clock is low, and the decision is captured
from the comparator's SR latch on the next rising edge.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Cycles
     - Calibration after reset release
     - Conversion frame (16 cycles, 1 MS/s)
   * - 0 to 1
     - reset synchroniser, comparator latch cleared
     -
   * - 2 to 4
     - CAL high, trim cleared, latch inputs settle on VCM
     - 0 to 7: SAMPLE high, DAC at mid
   * - 5
     - sign decision with zero trim
     - 8: sampling edge, sign decision
   * - 6 to 10
     - trim magnitude bits 4 to 0 on the side that won
     - 9 to 13: magnitude trials of 16, 8, 4, 2 and 1 Cu
   * - 11
     - trim word held, CAL low, CAL_DONE high
     - 14: CODE registered, VALID high, DAC back to mid
   * - 12
     - first frame starts
     - 15: idle

The code is offset binary: a positive sign with magnitude m gives 32 + m, a negative
sign gives 31 - m, which is clamp(floor(vd / LSB) + 32, 0, 63) for a differential
input vd. After calibration the offset is within the range given under Electrical
characteristics (2.4 mV at most in the 200-sample yield record at ss_cold). A sample
close to zero can end on either side of zero.

Electrical characteristics
--------------------------

Every figure comes from the sign-off run of ``.ci/run`` on a clean clone of commit
4177847, unless the source says otherwise. "Transistors" means the schematic sampler,
boost, DAC and VCM divider with the comparator's extracted layout and the logic's RTL
in the co-simulation, and "model" the real-number model with parameters from its own
block runs at that corner. Offsets are over 20 fixed-seed mismatch samples at each
corner. The trim step and range come from single comp_trim runs on the extracted
comparator made while it was resized (not in CI), and the sampled sine distortion from
the model bench of the same CI run. The comparison on sampler_hold's load below comes from
single model_hold_load and sampler_hold runs made while the model was merged (not in CI).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Code error, six stepped code centres
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 1 LSB
     - transistors, 0.5 V common mode, nominal and 3 samples
   * - Code error at a 0.45 V input common mode
     -
     - 1 LSB in 1 sample, a capture between logic levels in 2
     -
     - 1 LSB
     - transistors, 3 samples (missed)
   * - SNDR, 497 kHz sine at -0.18 dBFS
     - 37.83 dB
     - 37.35 dB
     - 38.02 dB
     - 33 dB
     - model, 1,024 conversions, a fixed-seed mismatch draw
   * - Sampled sine distortion, 500 kHz, peak
     - 0.028 LSB
     - 0.139 LSB
     - 0.013 LSB
     -
     - model, 16 sampling phases
   * - Code difference, model against transistors
     - 0 LSB
     -
     -
     - 1 LSB
     - 12 stepped conversions
   * - Offset after calibration
     - -1.63 to +1.15 mV
     - -1.63 to +1.29 mV
     - -2.06 to +2.15 mV
     - 6 mV
     - transistors
   * - Offset before trim, sigma
     - 2.09 mV
     - 2.33 mV
     - 2.18 mV
     -
     - transistors
   * - Calibration time from reset release
     - 0.728 us
     - 0.729 us
     - 0.728 us
     - 1 us
     - transistors
   * - Least trim margin
     - 29 codes
     - 29 codes
     - 29 codes
     - 1 code
     - transistors
   * - First trim step
     - 1.73 mV
     - 1.58 mV
     - 2.14 mV
     -
     - comp_trim, extracted comparator alone
   * - Trim range to code 30
     - 36.1 mV
     - 31.1 mV
     - 44.4 mV
     -
     - comp_trim, extracted comparator alone
   * - Comparator noise, input-referred
     - 0.21 mV
     - 0.32 mV
     - 0.23 mV
     - 0.4 mV
     - estimate from .noise
   * - Comparator decision at 1 mV, trim at code 30
     - 5.6 ns
     - 12.7 ns
     - 2.6 ns
     - 20 ns
     - extracted comparator alone
   * - Sampling time constant, worst level, 1 kOhm source
     - 8.7 ns
     - 18.0 ns
     - 6.0 ns
     - 20 ns
     - transistors
   * - Full-scale DAC gain error
     - +0.043 LSB
     - +0.145 LSB
     - -0.139 LSB
     - 0.15 LSB
     - transistors
   * - Droop over one conversion
     -
     -
     - 0.0045 LSB (0.0065 at 1.1 V)
     - 0.25 LSB
     - transistors
   * - VBOOST lift above VDD, loaded
     - 0.366 V
     - 0.339 V
     - 0.379 V
     - 0.3 V
     - transistors
   * - VBOOST settled after reset release
     - 169 ns
     - 271 ns
     - 127 ns
     - 750 ns
     - transistors
   * - Conversion after a sleep and a 1 us reset
     -
     - 0 LSB, trim word unchanged
     -
     - 1 LSB, 1 code
     - wake_reset, transistors, 2 samples

Over 200 fixed-seed samples at ss_cold every sample calibrates within 3 mV, with at
least 25 codes of trim margin (doc/yield.rst). At an input common mode of 0.45 V and
ss_cold the input pair runs in weak inversion, and the slowest decisions settle 25.6 to
28.4 ns after the clock falls, past the 25.29 ns by which the routed logic needs them,
so one sample reads a code off and two capture a decision between logic levels. At
0.5 V every corner reads every code right. At 0.55 V and ss_cold the nominal run and 12
fixed-seed samples read every code right, with no capture between logic levels
(``signoff sim signoff/sar.toml adc_step --corner ss_cold --at cm=0.55 --samples 12``
at commit 47bec47, outside CI). The crossings of the ranges are recorded in
doc/crossings.rst.

The model's sampled sine distortion follows the sampler's resistance and pedestal
against level on the converter's own top-plate load. On sampler_hold's lighter load the
model gives 0.096, 0.021 and 0.016 LSB at ss_cold, tt and ff_hot, against 0.098, 0.015
and 0.016 LSB on transistors (model_hold_load and sampler_hold, schematic).

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Part, at tt and 1 MS/s
     - Power
     - Source
   * - Analog supply and reference in all
     - 6.49 uW
     - adc_step, transistors, six frames
   * - of which the boosted rail, which feeds the sampler's gate drivers
     - 1.73 uW
     - boost_check, the rail's own VDD draw
   * - of which the rest (comparator, DAC switching, multiplexer, sampler and leakage)
     - 4.76 uW
     - the difference of the two above, not measured apart
   * - VCM divider, during calibration only
     - 4.2 uW
     - vcm_check; 0.017 nA once off
   * - Logic
     - 17.56 uW
     - logic_power, routed netlist with its clock tree and wire loads on kit cells
   * - Logic output drivers
     - 1.41 uW
     - logic_power

Most of the logic's power is its clock tree. The comparator clock's gate sits in the
control view on VDDD, and logic_power counts it with the output drivers.

Logic timing
------------

The logic is routed by the kit's stock OpenROAD flow with no violation and timed at
the kit's slowest (ss_n40C_1v28) and fastest (ff_n40C_1v95) Liberty with a 5 % derate
and the comparator's decision arriving 25 ns after the falling clock edge: setup slack
0.287 ns, hold slack 0.108 ns. The latest decision the logic takes arrives 25.29 ns after
the falling edge at ss_n40C_1v28. The kit has no Liberty at 1.1 V, so the routed netlist
also runs on kit cells in the whole converter at ss_cold (doc/gate_level.rst), where its
outputs follow the rising edge by 5.1 to 9.3 ns.

The comparator clock is gated outside the routed block, on kit cells fed from the clock
input buffer. The logic's comp_enable is latched while clk is high and arrives 5.34 ns after
the rising edge at ss_n40C_1v28. At ss_cold CLKC rises 3.31 ns after the CLK pin falls and
falls 3.12 ns after it rises (comp_clock).

Plots
-----

.. image:: datasheet_transfer.png

The stepped transfer at tt: the 12 code centres of model_agree on transistors and on
the model, against the ideal staircase.

.. image:: datasheet_spectrum.png

The model's spectrum at ss_cold, the corner with the lowest SNDR.

.. image:: datasheet_offsets.png

The comparator's offset with zero trim and after calibration for each fixed-seed
sample at the three corners. A unit can be added below one trim step, so the offset can
end on the other side of zero.

The plots are written by ``make plots`` (scripts/plot_datasheet.py) from the sign-off
run named above.

Layout
------

.. image:: sar_comp_layout.png

The comparator with its calibration multiplexer and trim arrays is drawn by
scripts/draw_sar_comp.py (137 devices, 1484 um2). Its input pair is common-centroid,
with the fingers of both sides interleaved in two rows and dummies at the row ends,
and the trim arrays are mirrored about the latch's axis. It is DRC-clean in the kit's
KLayout deck and in Magic, and matches its schematic in Magic and Netgen. The other
blocks are not drawn yet.

Reset and power-up
------------------

RST_N must stay low until VDDA, VDDD and VREF are within their ranges. At its
release the boosted rail's lift fires, 127 to 271 ns later, and the calibration
runs. After a sleep with the supply up and CLK stopped, the rail has leaked back to
VDD and VCM has drifted with its divider off, so RST_N must then be held low for at
least 1 us before it is released. CLK must run from the release of RST_N until the
converter sleeps again. wake_reset runs this case on the whole converter at ss_cold: a
sleep in mid-conversion with VCM drained to 0 V and VBOOST back at VDD, a 1 us reset,
calibration again in 0.754 us with the trim word found at power-up, and two conversions
that read right.

Test mode and trim load
-----------------------

With TEST high after calibration, the logic clocks the comparator every cycle with
CAL low and the held trim, and sets all six bits of CODE to each decision with VALID
high. A tester moves the input to find the flip point. TRIM_LOAD high at a rising
clock edge outside calibration replaces the trim word by TRIM_VALUE, so the flip
point can also be measured with zero trim or with any other word.
