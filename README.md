# Self-calibrating 6-bit SAR ADC

A 6-bit, 1 MS/s differential successive-approximation converter on SKY130 for the
baseband of a duty-cycled wake-up receiver. It samples on the top plates of a
binary-weighted cap_mim_m3_1 DAC and converts in sign and magnitude. At every reset
release the same logic and comparator measure the StrongARM latch's own offset, with
the inputs tied to the common mode, and cancel it through two 5-bit arrays of MOS load
capacitors on the latch's integration nodes. The trim word is then held and the
converter runs one conversion every 16 cycles of a 16 MHz clock.

Supply is 1.1 to 1.3 V, temperature 0 to 70 C, the reference 1.0 V, so full scale is
2.0 V differential and one LSB is 31.25 mV. The input common mode must be 0.5 V within
50 mV.

```
           CLK --> sar_boost
                       | VBOOST (VDD + 0.4 V)
      INP --[1k]--+    |                     VREF --+-- sar_vcm --> VCM (2 pF, divider
                  |    |                            |               off after calibration)
            +-----v----v-+   TOPP/TOPN   +----------v--------+
            | sar_sampler|-------+------>| sar_cdac          |
            | drivers on |       |       | split MIM halves, |
            | VBOOST     |       |       | drivers on VREF   |
            +-----^------+       |       +---------^---------+
      INN --[1k]--+              |                 | DAC[19:0]
                  |              v                 |
               SAMPLE    +-------+--------+        |
                  |      | sar_comp       |  CAL   |
                  |      | cal mux, Strong|<-------+---- VCM
                  |      | ARM, trim 2x5b |<-- TRIM[9:0], CLR
                  |      +-------+--------+        |
                  |         CMPP/CMPN  ^ CLKC      |
                +-+-----------------v----+---------+--+
CLK, RST_N ---->| sar_logic (SystemVerilog)             |--> CODE[5:0], VALID,
TEST, TRIM_LOAD |                                       |    CAL_DONE, TRIM_WORD[5:0]
                +---------------------------------------+
```

## Results

The comparator is drawn (below) and every bench of the converter simulates its
extracted netlist. The sampler, boost, DAC and VCM divider are schematics. The corners
are tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C, slow process, high R and C) and ff_hot
(1.3 V, 70 C, fast process, low R and C), and mismatch samples use the sign-off
command's fixed seeds. Every figure in the table comes from the sign-off run of `.ci/run` on
a clean clone of commit dc72dbe (927 s on 8 cores, 105 CPU-minutes, against the 15
minutes the plan aims for). decision_time comes from the same run's
`signoff run signoff/sar_comp.toml`.

| Row | Limit | Result | Bench and runs |
|---|---|---|---|
| convert_typical | 1 LSB | 0 LSB | adc_step, tt, no mismatch |
| convert | 1 LSB | 0 LSB in every sample | adc_step, 3 samples at each corner |
| offset_calibrated | within 6 mV | -2.13 to +2.05 mV | comp_offset, 20 samples at each corner |
| offset_calibrated_stretch | within 3 mV | met (same runs) | comp_offset |
| offset_raw (reported) | | sigma 2.26 to 2.32 mV a corner | comp_offset, zero trim |
| cal_time | 1 us | 0.724 us at most | comp_offset |
| trim_margin | 1 code | 28 codes at least | comp_offset |
| droop | 0.25 LSB | 0.0030 LSB | droop, ff_hot |
| droop_low_supply (own) | 0.25 LSB | 0.0043 LSB | droop, ff_hot at 1.1 V |
| power (analog and reference) | 25 uW | 6.08 uW | adc_step, tt |
| sampler_tau (own) | 20 ns | 17.9 ns at ss_cold (6.0 tt, 8.7 ff_hot) | sampler_tau |
| dac_gain (own) | within 0.15 LSB | +0.03, +0.12, -0.12 LSB (tt, ss_cold, ff_hot) | dac_gain |
| comparator_noise (own, .noise estimate) | 0.4 mV rms | 0.22 to 0.30 mV | comp_noise |
| boost_startup, low supply (own) | 620 ns | 224, 329, 531 ns; 194 ns at ff_hot and 1.1 V | boost_check |
| boost_ripple (own) | 50 mV | 19.4, 19.5, 25.3 mV | boost_check |
| boost_lift (own) | 0.3 V | 0.339 V at least | boost_check |
| boost_level_max, boost_flying_max (own) | 1.75 V, 1.95 V | 1.726 V, 1.744 V | boost_check, ff_hot |
| decision_time (sar_comp, own) | 20 ns | 7.6, 19.8, 3.3 ns | comp_drawn, extracted |
| sndr, model_agreement | 33 dB, 1 LSB | not built yet | |
| logic rows, logic_power | | not built yet | |

The comparator's decision at ss_cold is met with only 0.2 ns to spare. The logic
allows 25 ns, and the calibration-mode decision (22.0 ns) and trim range (27.7 mV
against a 30 mV plan budget) are listed. The DAC's full-scale gain keeps about
0.03 LSB of margin at ss_cold and ff_hot, where the stray that does not follow the
MIM corners weighs most.

![Layout of sar_comp](doc/sar_comp_layout.png)

The comparator's layout is drawn by `make layout` (scripts/draw_sar_comp.py) and the
picture by `make picture`. It holds 137 devices in 1160 um2.

The rows that are not built yet, and the plan budgets that are missed, are listed with
their reasons in `signoff/pending`. The failures met on the way are in
`doc/design_notes.rst`, and the design review's findings in `doc/design_review.rst`.

## Running it

Two commands set up a fresh machine (system packages, a Python environment for the
measurement tests, the logic's co-simulation library) and run the project:

```
./project.sh typical    # the whole converter at typical, prints its codes
./project.sh test       # the measurement tests and every sign-off configuration (what CI runs)
```

The project needs these tools on the machine: ngspice 45 with d_cosim, Verilator,
KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command that judges every row
of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which CI prints.

## Bench CPU time

CPU seconds of one ngspice run, from single `signoff sim` runs on one core made while
the blocks were merged, at earlier commits than the CI run (comp_offset at ss_cold and
ff_hot with the schematic comparator and the first rail). The CI run itself took 105
CPU-minutes in all. The sign-off run repeats comp_offset 60 times and adc_step 10 times, so those two
set the length of CI.

| Bench | CPU time a run | Runs in sign-off |
|---|---|---|
| comp_offset | 91 s at tt, 110 to 127 s at ss_cold and ff_hot | 60 |
| adc_step | 96 s at tt | 10, and 1 for the planted DAC fault |
| sampler_tau | 105 to 115 s | 3 |
| droop | 45 s | 2 |
| boost_check | 25 s | 4 |
| comp_noise, dac_gain | 4 s, 10 s | 3 each |
| comp_drawn (sar_comp) | 15 s | 3 |

`make crossings` and `make yield` run the recorded cases outside CI (doc/crossings.rst,
doc/yield.rst). The crossings ran with the comparator's layout key, and the one deck read
back (adc_step at ss_cold, 0.45 V) holds the extracted comparator. The record's Netlist
column repeats the sign-off command's own label, which says schematic there.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top level sar_adc |
| rtl/ | sar_logic (sequencer, calibration search, SAR register) and its co-simulation view |
| benches/ | ngspice decks, one a bench |
| scripts/ | waveform measurements run after the decks, the DAC netlist generator, the comparator's layout script and the records of the crossings and the yield |
| signoff/ | the sign-off configurations (converter and drawn comparator), the locked limits and the pending list |
| tests/ | tests of the measurement scripts, planted faults (tests/faults), inputs (tests/cases) |
| doc/ | design review, design notes, the crossings and yield records, the layout picture |
