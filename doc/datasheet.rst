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
     - one code off at 0.45 V and ss_cold, see below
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
input vd. The residual offset after calibration stays on one side of zero, within
one trim step.

Electrical characteristics
--------------------------

Every figure comes from the sign-off run of ``.ci/run`` on a clean clone of commit
bd9ad15, unless the source says otherwise. "Transistors" means the schematic sampler,
boost, DAC and VCM divider with the comparator's extracted layout, and "model" the
real-number model with parameters from its own block runs at that corner. Offsets are
over 20 fixed-seed mismatch samples at each corner.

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
     - transistors, nominal and 3 samples
   * - SNDR, 497 kHz sine at -0.18 dBFS
     - 37.66 dB
     - 37.22 dB
     - 37.88 dB
     - 33 dB
     - model, 1,024 conversions
   * - Code difference, model against transistors
     - 0 LSB
     -
     -
     - 1 LSB
     - 12 stepped conversions
   * - Offset after calibration
     - -1.79 to +1.76 mV
     - -2.88 to +1.39 mV
     - -1.75 to +1.91 mV
     - 6 mV
     - transistors
   * - Offset before trim, sigma
     - 2.15 mV
     - 1.89 mV
     - 2.34 mV
     -
     - transistors
   * - Calibration time from reset release
     - 0.724 us
     - 0.724 us
     - 0.723 us
     - 1 us
     - transistors
   * - Least trim margin
     - 30 codes
     - 28 codes
     - 30 codes
     - 1 code
     - transistors
   * - First trim step
     - 1.82 mV
     - 1.44 mV
     - 2.23 mV
     -
     - model bench's block runs
   * - Trim range to code 30
     - 38.7 mV
     - 29.0 mV
     - 46.0 mV
     -
     - model bench's block runs
   * - Comparator noise, input-referred
     - 0.22 mV
     - 0.30 mV
     - 0.25 mV
     - 0.4 mV
     - estimate from .noise
   * - Comparator decision at 1 mV, trim at code 30
     - 7.6 ns
     - 19.8 ns
     - 3.3 ns
     - 20 ns
     - extracted comparator alone
   * - Sampling time constant, worst level, 1 kOhm source
     - 8.7 ns
     - 17.9 ns
     - 6.0 ns
     - 20 ns
     - transistors
   * - Full-scale DAC gain error
     - +0.03 LSB
     - +0.12 LSB
     - -0.12 LSB
     - 0.15 LSB
     - transistors
   * - Droop over one conversion
     -
     -
     - 0.0030 LSB (0.0043 at 1.1 V)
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

Over 200 fixed-seed samples at ss_cold every sample calibrates within 6 mV and 190
within 3 mV, with at least 26 codes of trim margin (doc/yield.rst, commit d14c02b). At
an input common mode of 0.45 V and ss_cold the stepped record reads five of six code
centres one code off, because the comparator's slowest decisions reach the capture
edge there (doc/crossings.rst). At 0.55 V, and at both levels at tt, it reads every
code right.

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Part, at tt and 1 MS/s
     - Power
     - Source
   * - Analog supply and reference in all
     - 6.08 uW
     - adc_step, transistors, six frames
   * - of which the boosted rail, which feeds the sampler's gate drivers
     - 1.73 uW
     - boost_check, the rail's own VDD draw
   * - of which the rest (comparator, DAC switching, multiplexer, sampler and leakage)
     - 4.35 uW
     - the difference of the two above, not measured apart
   * - VCM divider, during calibration only
     - 4.2 uW
     - vcm_check; 0.017 nA once off
   * - Logic
     - 6.48 uW
     - logic_power, synthesised netlist on kit cells, no clock tree
   * - Logic output drivers
     - 1.67 uW
     - logic_power

The logic's figure leaves out the routed clock tree and port buffers, so the routed
logic draws more.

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
sample at the three corners. Below one trim step no unit is added, so the residual
equals the raw offset there.

The plots are written by ``make plots`` (scripts/plot_datasheet.py) from the sign-off
run named above.

Layout
------

.. image:: sar_comp_layout.png

The comparator with its calibration multiplexer and trim arrays is drawn by
scripts/draw_sar_comp.py (137 devices, 1160 um2). Its input pair is common-centroid,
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
converter sleeps again.

Test mode and trim load
-----------------------

With TEST high after calibration, the logic clocks the comparator every cycle with
CAL low and the held trim, and sets all six bits of CODE to each decision with VALID
high. A tester moves the input to find the flip point. TRIM_LOAD high at a rising
clock edge outside calibration replaces the trim word by TRIM_VALUE, so the flip
point can also be measured with zero trim or with any other word.
