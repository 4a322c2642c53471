Gate-level run at ss_cold
=========================

Made outside CI at commit 47feb4a by ``make gate_level``, which runs:

::

   signoff sim signoff/sar.toml gate_level --corner ss_cold

Its output:

::

   gate_level ss_cold: t_clr=7.2595e-07, t_trim=1.0395e-06, t_cal=1.3503e-06, t_cal_done=1.35e-06, t_sample=1.9128e-06, t_trial=1.9782e-06, t_clkc=1.9431e-06, t_valid=2.2878e-06, edge_clr=7.193e-07, edge_trim=1.0318e-06, edge_cal=1.3443e-06, edge_cal_done=1.3443e-06, edge_sample=1.9068e-06, edge_trial=1.9693e-06, edge_clkc=1.9384e-06, edge_valid=2.2818e-06, delay_clr_ns=6.6568, delay_trim_ns=7.705, delay_cal_ns=6.001, delay_cal_done_ns=5.699, delay_sample_ns=6.039, delay_trial_ns=8.891, delay_clkc_ns=4.758, delay_valid_ns=6.029, t_valid2=3.2878e-06, code_first=40, code_second=21, frame_ns=1000
   Not a sign-off. Schematic of sar_boost, sar_sampler, sar_cdac, sar_vcm, sky130_fd_sc_hd__buf_2 and 59 more; runs in build/signoff/sar.sim.gate_level/spec
