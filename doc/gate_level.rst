Gate-level run at ss_cold
=========================

Made outside CI at commit 6390d5f by ``make gate_level``, which runs:

::

   signoff sim signoff/sar.toml gate_level --corner ss_cold

Its output:

::

   gate_level ss_cold: t_clr=7.2506e-07, t_trim=1.0397e-06, t_cal=1.3495e-06, t_cal_done=1.3493e-06, t_sample=1.9121e-06, t_trial=1.9785e-06, t_clkc=1.9402e-06, t_valid=2.2871e-06, edge_clr=7.192e-07, edge_trim=1.0317e-06, edge_cal=1.3442e-06, edge_cal_done=1.3442e-06, edge_sample=1.9067e-06, edge_trial=1.9692e-06, edge_clkc=1.9383e-06, edge_valid=2.2817e-06, delay_clr_ns=5.8618, delay_trim_ns=8.03, delay_cal_ns=5.335, delay_cal_done_ns=5.055, delay_sample_ns=5.384, delay_trial_ns=9.341, delay_clkc_ns=1.851, delay_valid_ns=5.376, t_valid2=3.2871e-06, code_first=40, code_second=21, frame_ns=1000
   Not a sign-off. Schematic of sar_boost, sar_sampler, sar_cdac, sar_vcm, sky130_fd_sc_hd__buf_2 and 57 more; runs in build/signoff/sar.sim.gate_level/spec
