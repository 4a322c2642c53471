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
     - logic_setup_slack, logic_hold_slack, logic_power (not built yet, listed
       in signoff/pending).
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
     - The recorded crossings at 0.45 and 0.55 V (not run yet, listed).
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
