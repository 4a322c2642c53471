Design notes
============

Each entry is a failure met while building the converter, with its cause and the fix
taken. Figures come from schematic simulations (no layout exists yet) and name the
bench and corner that gave them.

Sampler
-------

Charge injection acted as a gain error
   The first transmission gates (65 um NMOS, 75 um PMOS) met the 20 ns time constant
   at ss_cold, but the pedestal at the sampling edge reached 1.3 to 2.8 LSB at full
   scale (sampler_hold, all corners). Both devices release a channel charge that
   rises with the input level, so a complementary gate cannot cancel the slope, and
   a slow edge alone only halved it because the charge leaves through the 1 kOhm
   source and shows on the plate. Half-size dummies on the plate cut the pedestal to
   0.14 LSB but hung 340 fF of non-linear capacitance on each plate. The fix is a
   staged turn-off: the main gates ramp down in about 3 ns on straight mirrored
   ramps, dummies on the input side take their charge back, and a small finishing
   gate holds each plate to its input until that is over, then opens on its own slow
   edge. The pedestal is now 0.10 LSB at tt, 0.05 at ss_cold and 0.16 at ff_hot
   (sampler_hold).

Input-side dummies alone did not cancel
   The dummy channel forms after the plate is already cut off, so a single gate with
   input-side dummies left 1.5 LSB at ff_hot. This is why the finishing gate exists.

Exponential gate edges left a slow tail
   Poly RC edges on the main gates left 0.4 to 0.6 LSB still moving 4 ns after the
   edge, because the dummies kept releasing charge through the source resistor.
   Saturated LVT ramp devices (1.4/0.5 and 3.5/0.5) give straight ramps and 0.04 LSB.

Finishing delay timed from SAMPLE
   An RC delay from SAMPLE ran from 3.8 ns (ff) to 12 ns (ss) and fired before the
   main ramp ended at ff_hot (0.43 LSB). It is now timed from the main gates.

Worst level between grid points
   Eleven input levels showed a worst time constant of 18.0 ns, while the real worst
   was 24.1 ns at 0.55 V, between two of them. sampler_tau now scans 41 levels 25 mV
   apart and then 5 mV steps around the worst one.

NMOS leakage was overestimated
   The plan assumed about 0.3 nA/um off-leakage at ff_hot. The kit model gives
   17 pA/um, so NMOS leakage does not limit the switch width.

PMOS leakage at 1.1 V and 70 C
   In hold the PMOS gate sits at VDD, which at 1.1 V is only 0.1 V above a 1.0 V
   plate, and the LVT PMOS then leaks about 5.5 nA/um. Droop is 7.0 LSB at ff and
   70 C with 1.1 V (sampler_hold), against 0.04 LSB at ff_hot (1.3 V). No fix that
   keeps the transmission gate was found. The case is listed in signoff/pending.

DAC
---

Slow bottom-plate pull-up
   A 2 um pfet_01v8 pull-up on VREF has 1.0 V of gate drive, about 24 kOhm um at
   ss_cold, and settled the 16 Cu trial in 21.9 ns at tt. LVT pull-ups at 0.35 um
   (4 um for weight 16) settle it in 9.4 ns at ss_cold (cdac_settle).

Top-plate stray exceeds one Cu
   The plan gave the dummy 1 Cu less about 45 fF of stray. The comparator's input
   pair and multiplexer put 63 to 74 fF on each plate and the sampler 62 to 78 fF,
   so with 15 fF of estimated wiring the stray is about 150 fF against 1 Cu of
   82.8 fF. No dummy can make this up, because the stray sits in the divider of every
   DAC step. The dummy was dropped and the DAC runs about 2.5 % short at tt and more
   at ff_hot, where the MIM capacitance is low. At +29.5 LSB this gives code 62 for
   an ideal 61 at every corner and sample of the sign-off run (adc_step). An earlier
   ff_hot run with ngspice's default tolerances gave 63. Growing the unit does not
   converge while the sampler must scale with it. Doubling the unit to about 80 fF
   halves the error and is the fix planned with the corners.

Comparator
----------

First cut too slow at ss_cold
   Regular-threshold trim units, no cascode and 1 um multiplexer switches took 40 ns
   to decide 1 mV at ss_cold. The off-state trim units alone put 12 fF on each
   integration node, and the high-resistance multiplexer let the input dip 70 mV at
   the clock edge. LVT trim units, a cascoded input pair and 5 um multiplexer gates
   bring it to 13.9 ns (comp_decide).

Trim step doubled at the fast corner
   Regular-threshold units lost their channel as the integration node fell at
   ss_cold, so the step at ff_hot was twice that at ss_cold. LVT units bring the
   ratio to about 1.35 (comp_trim: 1.86 mV at ss_cold, 2.61 mV at ff_hot).

Cascode clocked with the latch
   A cascode gated by CLKC shared charge from the integration node into the
   discharged pair drains and gave a trim-dependent head start (6.8 mV step at
   ff_hot). Its gate is now tied to VDD.

Decisions not monotonic in the input
   With ngspice's default tolerances the fast corners gave decisions that were not
   monotonic in the input, so the servo in comp_offset never settled. The decks that
   resolve flip points run with trtol=1 and reltol=1e-4.

VCM sag above its budget
   Each evaluation forms the input pair's channel, about 10 fC per side at fast
   corners, and behind the divider with 1 pF this sags VCM by 7.7 mV at tt and
   16 mV at ff_hot (comp_decide), against a 5 mV budget. A narrower pair, more
   neutralisation and matched dummies did not reach it. More capacitance on VCM is
   the direct fix, but it slows VCM's settling before the first calibration decision.
   The calibrated offset, measured in conversion by comp_offset, is the figure that
   counts.

Logic and co-simulation
-----------------------

Wide co-simulation vectors came out garbled
   With one 48-bit output vector the upper bits of d_cosim's outputs were wrong. The
   Verilator shim shifts an int for each bit, so vectors must stay under 32 bits.
   The co-simulation view now has two 24-bit output vectors.

Bit order of d_cosim vectors
   A d_cosim node list maps its first node to the vector's most significant bit. The
   top level lists every vector that way.

Library name from vlnggen
   vlnggen names its library after a .v source and names a .sv build plainly .so.
   The Makefile renames it.

Benches
-------

Maximum time step
   A deck whose tran step is 0.25 ns also takes that as its largest internal step.
   adc_step took 143 s at tt that way and 48 s with a 2 ns ceiling, with the same
   codes and power.

Power window during the supply ramp
   At ss_cold SAMPLE glitched low during the supply ramp, and the power average
   started there. The window now starts at the first sampling edge after cal_done.
