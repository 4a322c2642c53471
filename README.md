# Self-calibrating 6-bit SAR ADC

A 6-bit, 1 MS/s differential successive-approximation converter on SKY130 for the
baseband of a duty-cycled wake-up receiver. It samples on the top plates of a
binary-weighted cap_mim_m3_1 DAC and converts in sign and magnitude. At every reset
release the same logic and comparator measure the StrongARM latch's own offset, with
the inputs tied to the common mode, and cancel it through two 5-bit arrays of MOS load
capacitors on the latch's integration nodes. The trim word is then held and the
converter runs one conversion every 16 cycles of a 16 MHz clock. A real-number
SystemVerilog model of the converter, fed from block simulations at each corner,
serves chip simulations and the records too long for transistors.

Supply is 1.1 to 1.3 V, temperature 0 to 70 C, the reference 1.0 V, so full scale is
2.0 V differential and one LSB is 31.25 mV. The input common mode must be 0.5 V within
50 mV. The datasheet is doc/datasheet.rst.

```
       CLK, RST_N --> sar_boost
                         | VBOOST (VDD + 0.34 to 0.43 V, lifted again after every reset)
      INP --[1k]--+      |                   VREF --+-- sar_vcm --> VCM (2 pF, divider
                  |      |                          |               off after calibration)
            +-----v------v-+  TOPP/TOPN  +----------v--------+
            | sar_sampler  |------+----->| sar_cdac          |
            | drivers on   |      |      | split MIM halves, |
            | VBOOST       |      |      | drivers on VREF   |
            +-----^--------+      |      +---------^---------+
      INN --[1k]--+               |                | DAC[19:0]
                  |               v                |
               SAMPLE     +-------+--------+       |
                  |       | sar_comp       |  CAL  |
                  |       | cal mux, Strong|<------+---- VCM
                  |       | ARM, trim 2x5b |<-- TRIM[9:0], CLR
                  |       +-------+--------+       |
                  |          CMPP/CMPN  ^ CLKC     |
                  |    CLKC from a kit clock gate on CLK and comp_enable
                +-+------------------v--+----------+--+
CLK, RST_N ---->| sar_logic (SystemVerilog)             |--> CODE[5:0], VALID,
TEST, TRIM_LOAD |                                       |    CAL_DONE, TRIM_WORD[5:0]
                +---------------------------------------+
```

## Results

The comparator is drawn (below) and every transistor bench of the converter simulates
its extracted netlist. The sampler, boost, DAC and VCM divider are schematics, and the
sign-off command labels every such row as schematic. The logic runs as its RTL in the
co-simulation, with the routed logic's output delays and its required arrival of the
comparator's decision (25.29 ns after the clock falls). The corners are tt (1.2 V, 27 C),
ss_cold (1.1 V, 0 C, slow process, high R and C) and ff_hot (1.3 V, 70 C, fast process,
low R and C). Mismatch samples use the sign-off command's fixed seeds. Every figure in
the table comes from the sign-off run of `.ci/run` on a clean clone of commit
4177847 (1466 s on 8 cores, 122 CPU-minutes), decision_time from the same run's
`signoff run signoff/sar_comp.toml`. That run ends in `SIGNOFF OPEN` for the converter,
because one row (convert_low_common_mode) is missed and listed, and in `SIGNOFF PASS`
for the drawn comparator.

| Row | Limit | Result | Bench, runs and netlist |
|---|---|---|---|
| convert_typical | 1 LSB | 0 LSB | adc_step, tt, no mismatch, transistors |
| convert | 1 LSB | 0 LSB in every sample | adc_step, 3 samples at each corner, transistors |
| offset_calibrated | within 6 mV | -1.63 to +1.15 (tt), -1.63 to +1.29 (ss_cold), -2.06 to +2.15 mV (ff_hot) | comp_offset, 20 samples at each corner, transistors |
| offset_calibrated_stretch | within 3 mV | met (same runs) | comp_offset |
| offset_raw (reported) | | sigma 2.09, 2.33, 2.18 mV | comp_offset, zero trim |
| cal_time | 1 us | 0.729 us at most | comp_offset |
| trim_margin | 1 code | 29 codes at least | comp_offset |
| droop | 0.25 LSB | 0.0045 LSB | droop, ff_hot, transistors |
| power (analog and reference) | 25 uW | 6.49 uW | adc_step, tt, transistors |
| logic_power (reported) | | 17.56 uW, and 1.41 uW in its output drivers | logic_power, routed netlist with its clock tree and wire loads on kit cells, tt |
| sndr | 33 dB | 37.83, 37.35, 38.02 dB | model, parameters from its own block runs at each corner with a fixed-seed mismatch draw |
| sndr_stretch | 35 dB | met (same runs) | model |
| model_agreement | 1 LSB | 0 LSB | model_agree, 12 codes at tt, transistors against the model |
| logic_bench | 0 failures | 0 failures in 460 checks | logic_bench, five known comparators on the model |
| logic_reset | 0 unknown | 0 | logic_reset, Icarus on the RTL |
| logic_setup_slack, logic_hold_slack | 0 ns | 0.287 ns (ss_n40C_1v28), 0.108 ns (ff_n40C_1v95) | logic_flow, routed, 5 % derate |
| logic_derate, logic_violations | 5 %, 0 | 5 %, 0 | logic_flow |
| sampler_tau (own) | 20 ns | 8.7, 18.0, 6.0 ns | sampler_tau, transistors |
| dac_gain (own) | within 0.15 LSB | +0.043, +0.145, -0.139 LSB | dac_gain, transistors |
| comparator_noise (own, .noise estimate) | 0.4 mV rms | 0.21, 0.32, 0.23 mV | comp_noise |
| droop_low_supply (own) | 0.25 LSB | 0.0065 LSB | droop, ff_hot at 1.1 V |
| boost_startup, low supply (own) | 620 ns | 224, 329, 531 ns; 194 ns at ff_hot and 1.1 V | boost_check, reset released from power-up |
| boost_rearm (own) | 750 ns | 169, 271, 127 ns after reset release | boost_rearm |
| boost_ripple, boost_lift (own) | 50 mV, 0.3 V | 25.3 mV at most, 0.339 V at least | boost_check |
| boost_level_max, boost_flying_max, boost_rearm_flying_max (own) | 1.75, 1.95, 1.95 V | 1.726, 1.743, 1.736 V | boost_check, boost_rearm, ff_hot |
| vcm_wake_reset (own) | 1000 ns | 540, 738, 368 ns | vcm_check, from VCM at 0 V |
| wake_convert, wake_trim_change, wake_cal_time (own) | 1 LSB, 1 code, 1 us | 0 LSB, 0 codes, 0.754 us | wake_reset, ss_cold, 2 samples, a sleep in mid-conversion and a 1 us reset |
| convert_low_common_mode (own) | 1 LSB | **missed**: 1 LSB in sample 1, and a decision captured between logic levels in samples 2 and 3 | adc_step, ss_cold at 0.45 V common mode, 3 samples |
| decision_time (sar_comp, own) | 20 ns | 5.6, 12.7, 2.6 ns | comp_drawn, extracted |

Figures with three values are at tt, ss_cold and ff_hot. The four planted faults (an
inverted DAC half, four units missing from a DAC half, the calibration trim put on the
losing side, and an input finger on the wrong input in the layout) are each caught by
the same run.

At a 0.45 V input common mode and ss_cold, the low end of the stated range, the input
pair runs in weak inversion and the slowest decisions settle 25.6 to 28.4 ns after the
clock falls, past the 25.29 ns by which the routed logic needs them. The row is listed
with its attempts, and the design review (D1) gives the next step, a flop on the
decision at the logic's port. The DAC's full-scale gain keeps only about 0.005 LSB of
margin at ss_cold, where the stray that does not follow the MIM corners weighs most, and
the wider pair that the low common mode needs adds to that stray. The rows and plan
budgets that are missed are listed with their reasons in `signoff/pending`, which CI
prints. The failures met on the way are in doc/design_notes.rst, and the design
review's findings in doc/design_review.rst.

![Layout of sar_comp](doc/sar_comp_layout.png)

The comparator's layout is drawn by `make layout` (scripts/draw_sar_comp.py) and the
picture by `make picture`. It holds 137 devices in 1484 um2.

## Running it

Two commands set up a fresh machine (system packages, a Python environment for the
measurement tests, the logic's co-simulation library, the comparator's layout) and run
the project:

```
./project.sh typical    # the whole converter at typical, prints its codes
./project.sh test       # the measurement tests and every sign-off configuration (what CI runs)
```

The project needs these tools on the machine: ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Yosys with read_slang, OpenROAD with the stock OpenROAD-flow-scripts
in `$FLOW_HOME`, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every
row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## Records outside CI

| Command | Record | What it runs |
|---|---|---|
| `make crossings` | doc/crossings.rst | each block's shortest bench at the crossings of the ranges |
| `signoff sim signoff/sar.toml model_hold_load --corner tt,ss_cold,ff_hot` | printed | the model's sampled sine on sampler_hold's load, against that bench's sine_distortion_lsb |
| `make yield` | doc/yield.rst | 200 comp_offset samples at ss_cold |
| `make gate_level` | doc/gate_level.rst | the routed logic on kit cells in the whole converter at ss_cold |
| `make nyquist` | doc/nyquist.rst | a 64-conversion coherent record on transistors at ss_cold, beside the model |
| `make plots` | doc/datasheet_*.png | the datasheet's plots, from the last `make signoff` |

## Bench CPU time

| Bench | CPU time a run | Runs in sign-off |
|---|---|---|
| comp_offset | 32 to 39 s | 60 |
| adc_step | 75 to 100 s | 13, and 1 for a planted fault |
| model | 162, 148, 181 s (tt, ss_cold, ff_hot), two decks at a time | 3, and 3 for a planted fault |
| model_agree | 355 s, its transistor record beside the model's block runs | 1 |
| logic_power | about 10 min, the flow and the routed netlist's simulation | 1 |
| logic_flow | about 2.5 min | 1 |
| wake_reset | about 65 s | 2 |
| sampler_tau | 60 to 95 s | 3 |
| droop, boost_check, boost_rearm | 20 to 45 s | 2 to 4 each |
| logic_bench, logic_reset, comp_noise, dac_gain, vcm_check | under 30 s | 1 to 3 each |

The model figures are the commands' own CPU counts in the CI run of 4177847. The others
come from single `signoff sim` runs made while the blocks were merged, and the sign-off
command does not log a deck's CPU time. The whole CI run took 122 CPU-minutes. The spec
check runs its benches in the order of the rows, so logic_power, which starts after the
offset rows' 60 runs, ends the spec check about 20 minutes in.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top level sar_adc with the logic's view sar_control |
| rtl/ | sar_logic (sequencer, calibration search, SAR register) and its co-simulation view |
| model/ | the real-number model of the converter and its testbench |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, one a bench, the model's block decks (benches/model) and the logic's testbenches |
| scripts/ | measurements run after the decks, the model and logic benches, the DAC netlist generator, the comparator's layout script, the records and the datasheet's plots |
| signoff/ | the sign-off configurations (converter and drawn comparator), the locked limits and the pending list |
| tests/ | tests of the measurement scripts, planted faults (tests/faults), inputs (tests/cases) |
| doc/ | datasheet, design review, design notes, the records, the layout picture and plots |
