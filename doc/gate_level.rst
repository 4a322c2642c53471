Gate-level run at ss_cold
=========================

Made outside CI at commit b52a4d2 by ``make gate_level``, which runs:

::

   signoff sim signoff/sar.toml gate_level --corner ss_cold

Its output:

::

   gate_level ss_cold: t_clr=7.2947e-07, t_trim=1.0415e-06, t_cal=1.3525e-06, t_cal_done=1.3519e-06, t_sample=1.665e-06, t_trial=1.7303e-06, t_clkc=1.6925e-06, t_valid=2.0403e-06, edge_clr=7.1934e-07, edge_trim=1.0318e-06, edge_cal=1.3443e-06, edge_cal_done=1.3443e-06, edge_sample=1.6568e-06, edge_trial=1.7193e-06, edge_clkc=1.6882e-06, edge_valid=2.0318e-06, delay_clr_ns=10.129, delay_trim_ns=9.684, delay_cal_ns=8.173, delay_cal_done_ns=7.564, delay_sample_ns=8.118, delay_trial_ns=10.981, delay_clkc_ns=4.34, delay_valid_ns=8.49, t_valid2=2.791e-06, code_first=40, code_second=21, frame_ns=750.64
   Not a sign-off. Schematic of sar_boost, sar_sampler, sar_cdac, sar_vcm, sky130_fd_sc_hd__buf_2 and 59 more; runs in build/signoff/sar.sim.gate_level/spec
