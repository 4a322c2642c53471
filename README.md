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

Every figure below comes from the schematic (no block is drawn yet), from one whole
`signoff run signoff/sar.toml` of this tree at the corners tt (1.2 V, 27 C), ss_cold
(1.1 V, 0 C, slow process, high R and C) and ff_hot (1.3 V, 70 C, fast process, low R
and C). Mismatch samples use the sign-off command's fixed seeds.

| Row | Limit | Result | Bench and runs |
|---|---|---|---|
| convert_typical | 1 LSB | 1 LSB | adc_step, tt, no mismatch |
| convert | 1 LSB | 1 LSB in every sample | adc_step, 3 samples at each corner |
| offset_calibrated | within 6 mV | -2.10 to +1.98 mV | comp_offset, 20 samples at each corner |
| offset_calibrated_stretch | within 3 mV | met (same runs) | comp_offset |
| offset_raw (reported) | | sigma 2.31 to 2.35 mV a corner, -4.78 to +6.37 mV | comp_offset, zero trim |
| cal_time | 1 us | 0.724 us at most | comp_offset |
| trim_margin | 1 code | 28 codes at least | comp_offset |
| droop | 0.25 LSB | 0.040 LSB | droop, ff_hot |
| power (analog and reference) | 25 uW | 6.58 uW | adc_step, tt |
| sampler_tau (own row) | 20 ns | 18.96 ns | sampler_tau, ss_cold |
| sndr, model_agreement | 33 dB, 1 LSB | not built yet | |
| logic rows, logic_power | | not built yet | |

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

The project needs these tools on the machine: ngspice 45 with d_cosim, Verilator, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row
of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top level sar_adc |
| rtl/ | sar_logic (sequencer, calibration search, SAR register) and its co-simulation view |
| benches/ | ngspice decks, one a bench |
| scripts/ | waveform measurements run after the decks, and the DAC netlist generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, planted faults (tests/faults), inputs (tests/cases) |
| doc/ | design review, design notes, datasheet |
