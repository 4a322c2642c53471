Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the
requirements, the plan and the locked limits and worked each case by hand. A second
reading of the plan against the specification added case S1. The table keeps each
finding, the fix taken into the plan and the bench or run that covers it. No limit
was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - serious
     - A 1.0 mV trim step gives only 31 mV over 31 codes, the step doubles from
       ss_cold to ff_hot and compresses toward the end of the array, and the
       residual sits on one side within a step, so 2.7 mV of step plus 3 sigma
       of noise reaches 4.5 mV.
     - Raw offset sigma 6 mV or less (input pair of 3.7 um2 or more), first step
       3.0 mV or less and range to code 30 of 30 mV or more at every corner,
       noise 0.4 mV rms or less. A half-unit centring element is kept as the
       fallback for the stretch row.
     - comp_offset (offset_calibrated, trim_margin) and the block bench
       comp_trim at each corner.
   * - R2
     - serious
     - With the latch inputs tied to a bare 100 kOhm divider, each decision
       kicks VCM down by 50 to 100 mV, so the trim is found at another operating
       point than the one it is used at.
     - About 1 pF of MIM on VCM. comp_offset takes VCM from sar_vcm with the
       real top-plate load and prints the sag of every calibration decision.
     - comp_offset (vcm_sag_mv), comp_decide.
   * - R3
     - serious
     - A sampler wide enough for a flat on-resistance at ss_cold leaks about
       110 nA at ff_hot, 0.86 LSB of droop.
     - NMOS sized by droop and injection, PMOS wide because its gate sits above
       the plates in hold. The model takes the measured resistance against level.
     - droop at ff_hot, sampler_tau and sampler_hold at every corner.
   * - R4
     - serious
     - One inverter behind a non-inverting kit buffer inverts the DAC, so every
       positive input converts to code 63.
     - Two-stage bottom-plate drivers with the last stage on VREF, so a control
       high puts its half on VREF.
     - convert_typical, and the planted fault that puts one inverter back.
   * - R5
     - serious
     - The stock flow times 1.6 and 1.95 V Liberty and d_cosim has no delays,
       so the 11 ns left for latch, buffer and flop at 1.1 V is never checked,
       and logic power from 1.8 V Liberty reads 2.25 times high.
     - Flow timed at ss_n40C_1v28 and the fastest Liberty with the decision
       25 ns after the falling edge. A gate-level ngspice run at ss_cold, and
       logic power from the synthesised netlist at 1.2 V.
     - logic_setup_slack, logic_hold_slack, logic_power (the routed netlist
       with its clock tree and wire loads); make gate_level.
   * - R6
     - serious
     - At +29.5 LSB and ff_hot the error terms at their budgets sum to about
       1.5 LSB, the whole of the convert row's margin.
     - Stray after the dummy 0.15 LSB and injection 0.3 LSB, about 1.1 LSB in
       all.
     - convert at every corner with three seeds. adc_step prints every
       conversion's error, droop prints the sampling pedestal.
   * - R7
     - serious
     - The logic clocks the comparator only in decision cycles, so the flip
       point with zero trim cannot be produced.
     - A test input that clocks the comparator every cycle with the held trim,
       and a trim load. comp_offset finds both flip points on one sample in one
       ngspice session.
     - offset_raw and offset_calibrated.
   * - R8
     - minor
     - With no mismatch the first calibration decision is balanced, and an SR
       latch with equal inputs holds no state, so cmp_p can sit between the
       bridge thresholds at a capture edge.
     - The SR latch is cleared by the synchronised reset. Every deck that runs
       the logic counts captures outside the logic levels and withholds its
       figure when there is one.
     - adc_step and comp_offset (invalid_captures).
   * - R9
     - minor
     - adc_step ran only without mismatch, so no conversion followed a
       calibration that had loaded one node with trim.
     - The convert row runs three fixed-seed samples at every corner.
     - convert.
   * - R10
     - minor
     - Nothing fixed the input common mode, and 50 mV less of it cuts the input
       pair's current about five times at ss_cold.
     - Input common mode 0.5 V within 50 mV, stated in the datasheet. Benches
       run at 0.5 V.
     - The own row convert_low_common_mode at 0.45 V and ss_cold, with three
       fixed-seed samples (listed while two of them miss); the recorded
       crossings at 0.45 and 0.55 V (doc/crossings.rst).
   * - R11
     - minor
     - The multiplexer's switches to VCM hang on the top plates in conversion
       and were missing from the droop budget.
     - 1 nA or less each at ff_hot with 0.5 V across, inside the droop budget.
     - droop, whose bench holds sar_comp and sar_vcm.
   * - R12
     - minor
     - Faults were missing from the CPU table, and one aimed at a row with 20
       samples reruns 60 runs.
     - Faults are aimed at droop, convert_typical, a layout check and the logic
       bench, never at comp_offset.
     - CI time of each landing.
   * - S1
     - serious
     - The 60 ns sampling budget came from step settling. At a full-scale
       Nyquist sine the plate lags its input by time constant times slope, most
       at mid-level, which gives about -28 dBc of third harmonic and leaves the
       33 dB SNDR row out of reach.
     - Time constant budgeted at 20 ns or less at the worst level at ss_cold,
       before the sampler and DAC sizes were fixed. A transistor-level Nyquist
       record at ss_cold stays a recorded make target.
     - Own row sampler_tau at every corner (sampler_tau bench).

The first converter was reviewed against its sign-off run (cases F1 to F7), and the
revision that answers it was reviewed before it was built (cases V1 to V5). Figures
below are from the schematic unless the extracted comparator is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - F1
     - serious
     - The top-plate stray, about 150 fF a side, exceeded 1 Cu (82.8 fF), so no
       dummy fitted and the DAC ran 2.5 to 3 % short. The convert rows held at
       exactly their 1 LSB limit.
     - Boosted sampler (5 fF on a plate), unit grown to 5.3 um (119 fF a Cu) and
       a dummy sized from the full-scale stray. The input pair was later widened
       to 12.6 um2 for the 0.45 V common mode (79 fF a plate with the extracted
       comparator), and the dummy shrank from 30.8 to 6.8 fF. Full-scale gain
       error is +0.043, +0.145 and -0.139 LSB at tt, ss_cold and ff_hot, so only
       about 0.005 LSB of margin is left. The margin goes to the spread between
       the corners, where the stray that does not follow the MIM weighs most.
     - Own row dac_gain at every corner; convert with three samples a corner.
   * - F2
     - serious
     - The sampler PMOS gate sat 0.1 V above a 1.0 V plate in hold at 1.1 V, and
       droop reached 6.8 LSB at ff, 70 C and 1.1 V.
     - Gate drivers on VBOOST, so the PMOS gates rise about 0.4 V above VDD in
       hold. Droop 0.0042 LSB at ff, 70 C and 1.1 V.
     - Own row droop_low_supply.
   * - F3
     - serious
     - The sign-off run took 23 minutes on 8 cores, 142 of its 153 CPU-minutes in
       comp_offset.
     - Bisection flip-point search and the default tolerance in adc_step. The
       offset deck now runs the comparator, VCM, the DAC held at mid and the
       logic alone, with the servo's gate starting at the first search, which
       brings comp_offset to 32 to 39 s a run. adc_step stays at 75 to 100 s
       against its 90 s target (listed).
     - CI time of each landing; bench CPU times in the README.
   * - F4
     - minor
     - sampler_tau was loaded by a MIM stand-in and a 150 fF estimate.
     - The real sar_cdac and sar_comp load it, in one staircase transient.
     - sampler_tau.
   * - F5
     - minor
     - VCM sagged 11 to 27 mV during calibration decisions, and no run showed
       what the sag costs in offset.
     - comp_decide prints the flip-point shift between the sagged common mode and
       0.5 V, 0.20 mV at ff_hot and 0.30 mV at ss_cold on the extracted
       comparator against 0.5 mV allowed, with 2 pF on VCM.
     - comp_decide at ff_hot; offset_calibrated.
   * - F6
     - minor
     - The logic's outputs carry an assumed 400 ps in the co-simulation.
     - The co-simulation carries the routed logic's output delays from the
       gate-level run at ss_cold in groups (5.1 to 9.3 ns from clk rising on the
       current route, with the comparator clock gated at the clock pin), less
       the 0.3 ns that the bridges add. The groups matched the gate-level run
       within 0.05 ns on the earlier route and were not matched again on this
       one. cmp_p is held to the routed logic's required arrival, 25.29 ns
       after clk falls. The same figures serve every corner as the slowest
       case, because the kit has no Liberty at 1.2 or 1.3 V.
     - make gate_level; every converter deck.
   * - F7
     - minor
     - Supplies, clock and reset were typed twice, in adc_step and comp_offset.
     - One included stimulus file, benches/stimulus.spice.
     - Reading of both decks.
   * - V1
     - serious
     - A gate bootstrapped above VDD leaks back through its pull-up, whose drain
       diode to an n-well at VDD is forward-biased.
     - The drivers run from VBOOST, a held rail from sar_boost, with their
       pull-ups in an n-well on VBOOST.
     - droop_low_supply; boost_check (ripple 13 to 25 mV).
   * - V2
     - serious
     - In conversion a PMOS VCM tie with its gate at VDD faced a plate at 1.0 V
       and leaked 0.16 to 0.28 LSB over 1 us.
     - The ties are NMOS only.
     - droop_low_supply; the crossings at 0.55 V.
   * - V3
     - serious
     - The 1 kOhm source takes 2.8 ns of the time constant and does not scale, so
       a sampler that grows with the unit runs out of sampler_tau.
     - NMOS gates rise to VBOOST in tracking, so the switches shrank to 2.2 um NMOS
       and 4.4 um PMOS fingers a side. sampler_tau is 17.9 ns at ss_cold with
       the 5.3 um unit, 2.1 ns under the row. A 5.8 um unit gave 22.9 ns.
     - sampler_tau; dac_gain.
   * - V4
     - serious
     - With the extracted comparator, 60 comp_offset runs of 100 to 150 s would
       take 34 to 40 minutes on 8 cores.
     - Bisection search, and a deck with the comparator, VCM, the DAC held at
       mid and the logic only. Tightening the tolerance only around decisions
       was tried and does not work in ngspice, which keeps the tolerance a
       transient starts with. comp_offset takes 32 to 39 s a run with the
       extracted comparator.
     - CI time of each landing.
   * - V5
     - minor
     - The sag scales with the pair's gate charge, and at ss_cold a trim found
       10 mV low in common mode moves by about 1 mV.
     - 2 pF on VCM with half the divider resistance, and the divider switched off
       once calibration is done, so conversion draws no divider current.
     - comp_decide at ff_hot; vcm_check (off_current_na); offset_calibrated.

The rebuilt boosted rail, the wider sampler, the 5.3 um DAC unit and the switched
VCM divider were then reviewed by a reviewer who saw only the specification and the
changed plan, working by hand and with small simulations of their own (cases B1 to
B6).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - B1
     - serious
     - If the DAC moved one plate only, the comparator's common mode would drift
       about 0.48 V during a conversion, away from the 0.5 V at which the trim
       is found.
     - None needed. Each trial moves one half down on one plate and the other
       half up on the other, so the common mode stays at the sampled input's.
     - convert at every corner; the crossings at 0.45 and 0.55 V.
   * - B2
     - serious
     - VBOOST is lifted once, at power-up. With VDD up and CLK stopped it leaks
       back to VDD within 0.4 ms at ff and 70 C, a reset does not lift it again,
       and the sampler then tracks with a 160 ns time constant at ss_cold.
     - sar_boost takes RST_N, and reset empties its start-up timer, so the lift
       fires again 127 to 271 ns after every release. After a sleep with CLK
       stopped, a reset is required before converting (datasheet).
     - boost_rearm (row boost_rearm, 750 ns).
   * - B3
     - minor
     - The start-up timer fires before a slow supply ramp ends, and without CLK
       during the ramp VBOOST ends near 1.30 V.
     - With RST_N held low until the supply is in range, the lift fires at full
       supply on 1 us and 10 us ramps. With RST_N tied high the pump alone
       finishes 3.3 to 3.8 us after a 1 us ramp. The datasheet asks for the
       reset.
     - boost_ramp (block bench, no row).
   * - B4
     - minor
     - The NMOS-only VCM ties pass 0.5 V through about 300 kOhm at ss and 0 C.
     - None needed at 0.5 V. The calibration at ss_cold holds offset_calibrated
       and cal_time, and the higher tie voltage the reviewer assumed belongs to
       B1's case, which does not arise.
     - comp_offset at ss_cold.
   * - B5
     - minor
     - VCM floats on 2 pF after calibration and drifts toward 0 V at 7 to
       13 mV/ms at ff and 70 C, so a short reset after a long sleep calibrates
       against an unsettled VCM.
     - The divider closes at reset assertion, and from 0 V it needs 540, 738
       and 368 ns of reset (tt, ss_cold, ff_hot) to settle within 0.5 mV before
       the sign decision. The datasheet asks for 1 us.
     - vcm_check (row vcm_wake_reset, 1 us).
   * - B6
     - minor
     - The MIM corners are independent of the transistor corners, so the DAC
       gain error could reach -0.31 and +0.2 LSB.
     - The crossings run both pairings: -0.12 to +0.11 LSB, within the 0.15 LSB
       own row.
     - dac_gain at the crossings (doc/crossings.rst).

The re-armed rail, the VCM wake-up condition, the offset bench on the comparator,
common mode, DAC and logic alone, the real-number model and the logic's flow were
then reviewed by a reviewer who saw only the specification and the changed plan,
working by hand (cases C1 to C5).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - C1
     - serious
     - With reset tying VBOOST to VDD, the rail is 0.3 to 0.65 V short of its
       level at reset release, so a row holding VBOOST settled before release
       cannot be met in the converter decks.
     - boost_startup times the rail from power-up with RST_N high (224 to
       531 ns), and the own row boost_rearm holds the rail within 20 mV of its
       loaded level before the first sampling edge, 750 ns after release at the
       earliest (127 to 271 ns). Nothing tracks before that edge.
     - boost_check, boost_rearm at every corner; convert.
   * - C2
     - minor
     - The decks release reset 520 ns after the supplies settle, less than the
       1 us that the datasheet asks for, so at ss_cold VCM is still about 2 mV
       from its level at the sign decision. No transistor deck runs a reset
       after a sleep with VCM drifted and the rail dipped.
     - The decks are kept as the harsher case. A 2 mV common-mode error moves the
       flip point far less than the 0.2 to 0.3 mV measured for a 10 mV sag (F5),
       and offset_calibrated holds with it. wake_reset runs the whole converter
       through a sleep in mid-conversion, with VCM drained to 0 V and VBOOST back
       at VDD, a 1 us reset, calibration again and two conversions. Own rows
       hold its code error, the change of trim word against power-up and its
       calibration time at ss_cold with two fixed-seed samples.
     - comp_offset at ss_cold; wake_reset (wake_convert, wake_trim_change,
       wake_cal_time).
   * - C3
     - minor
     - The last decisions of each flip-point search are within 0.05 to 0.1 mV of
       the flip point, where regeneration is slowest, and the plan budgets
       decision time only at 1 mV. A capture during the SR latch's transition
       would void the run.
     - None needed so far. Every run counts captures between logic levels, and
       the 200 samples at ss_cold gave none (doc/yield.rst).
     - comp_offset (invalid_captures), make yield.
   * - C4
     - minor
     - The model bench runs the blocks without mismatch, so the model carries no
       capacitor mismatch and only the systematic offset. By hand, 200 draws of
       the kit's MIM matching give 37.64 to 37.73 dB against 37.73 dB ideal.
     - The model bench runs its blocks with the kit's mismatch switched on: a
       row's sample where the sign-off command gives one, and otherwise a draw
       of its own with seed 101, clear of the rows' seeds. model_agree runs both
       sides without mismatch, since each deck would draw other device values.
     - sndr at every corner (offset_mv and dac_weight_error_lsb printed beside
       it); model_agree.
   * - C5
     - minor
     - The plan gives sar_vcm no enable and puts no CAL_DONE buffer in the
       control view, so the offset bench would leave the divider switch undriven.
     - None needed. sar_vcm has VDD and OFF, and sar_control holds the CAL_DONE
       buffer, so comp_offset drives the switch as sar_adc does.
     - comp_offset (vcm_sag_mv), vcm_check.


The third revision widened the comparator's pair and moved the comparator clock's gate
out of the routed logic to the clock pin. It was reviewed by a reviewer who saw only the
specification and the changed plan, working by hand (cases D1 to D5).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - D1
     - serious
     - At a 0.45 V input common mode and ss_cold the slowest decisions settle
       25.6 to 28.4 ns after clk falls, against the routed logic's 25.29 ns, so
       the converter misses inside its stated input range.
     - Not fixed. The suggested fix is a flop on cmp_p at the logic's port,
       with the comparison with the sign and the next-state logic behind it,
       which moves the deadline to about 30 ns and the DAC controls about
       4.5 ns later, still settled before the comparator clock. The row stays
       listed with its best figure.
     - convert_low_common_mode (listed).
   * - D2
     - serious
     - The benches count a capture as invalid only when cmp_p sits between logic
       levels 5.96 ns before the edge. A late decision leaves the SR latch at the
       previous level, so it shows only as a wrong code, and not at all when it
       equals the previous decision. No row shows the comparator's timing margin.
     - Not fixed yet. A per-decision settle time from the latch nodes, held to
       a row at every corner and at 0.45 V, is listed.
     - Listed in signoff/pending (decision_margin_row).
   * - D3
     - serious
     - A model that decides on each rising edge of comp_enable would decide once
       a frame instead of six times, since the enable stays high through the
       decision cycles.
     - None needed. The model forms the strobe as the kit gate does, with the
       enable latched while clk is high and the decision on clk falling.
     - logic_bench (460 checks of codes over the whole range and of trim words,
       which one decision a frame could not give), model_agree, sndr. No bench
       counts the decisions of a frame directly.
   * - D4
     - minor
     - The plan's 20 ns decision budget at 1 mV now leaves no margin: CLKC rises
       3.31 ns after clk falls, and the SR latch and the port buffer take 1.5 to
       2.4 ns of the 21.98 ns left before 25.29 ns.
     - The budget stays as the comparator's own row (decision_time, 12.65 ns at
       ss_cold). The deadline at the logic's port is the one that binds, and
       the listed margin row is to hold it.
     - comp_drawn; listed with D2.
   * - D5
     - minor
     - The first trim step scales about twice from ss_cold to ff_hot, so
       1.58 mV at ss_cold may reach 3.16 mV at ff_hot and the residual could
       exceed the 3 mV stretch goal there.
     - None needed. comp_trim gives 2.14 mV at ff_hot, and the calibrated offset
       over 20 samples at ff_hot stays within 3 mV (offset_calibrated_stretch).
     - comp_trim at ff_hot; offset_calibrated_stretch.
