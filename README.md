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
      INP --[1k]--+                          VREF --+-- sar_vcm --> VCM (1 pF)
                  |                                 |
            +-----v------+   TOPP/TOPN   +----------v--------+
            | sar_sampler|-------+------>| sar_cdac          |
            +-----^------+       |       | split MIM halves, |
      INN --[1k]--+              |       | drivers on VREF   |
                  |              |       +---------^---------+
               SAMPLE            v                 | DAC[19:0]
                  |      +-------+--------+        |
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

RESULTS_TABLE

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
