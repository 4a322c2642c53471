Crossings of the ranges
=======================

Made outside CI at commit 97061d2 by this command, from its values file:

::

   signoff run benches/crossings.toml

===================  ==================  ========  ====  =========
Row                  Where               Value     Unit  Netlist
===================  ==================  ========  ====  =========
sampler_tau          ss_cold_nominal_rc  15.59     ns    schematic
sampler_tau          ff_hot_low_supply   7.434     ns    schematic
sampler_tau          tt_rc_high          9.927     ns    schematic
sampler_tau          tt_rc_low           7.474     ns    schematic
sampler_tau          ss_rc_low           13.46     ns    schematic
sampler_tau          ff_rc_high          7.989     ns    schematic
dac_settle           ss_cold_nominal_rc  7.687     ns    schematic
dac_settle           ff_hot_low_supply   4.003     ns    schematic
dac_settle           tt_rc_high          6.326     ns    schematic
dac_settle           tt_rc_low           4.992     ns    schematic
dac_settle           ss_rc_low           6.78      ns    schematic
dac_settle           ff_rc_high          5.026     ns    schematic
dac_gain             ss_cold_nominal_rc  0.04526   LSB   schematic
dac_gain             ff_hot_low_supply   -0.1171   LSB   schematic
dac_gain             tt_rc_high          0.1122    LSB   schematic
dac_gain             tt_rc_low           -0.09123  LSB   schematic
dac_gain             ss_rc_low           -0.07478  LSB   schematic
dac_gain             ff_rc_high          0.09375   LSB   schematic
droop                ss_cold_nominal_rc  0.003245  LSB   schematic
droop                ff_hot_low_supply   0.004288  LSB   schematic
droop                tt_rc_high          0.001574  LSB   schematic
droop                tt_rc_low           0.002067  LSB   schematic
droop                ss_rc_low           0.003747  LSB   schematic
droop                ff_rc_high          0.002253  LSB   schematic
boost_startup        ss_cold_nominal_rc  277.9     ns    schematic
boost_startup        ff_hot_low_supply   193.8     ns    schematic
boost_startup        tt_rc_high          265.2     ns    schematic
boost_startup        tt_rc_low           186.9     ns    schematic
boost_startup        ss_rc_low           230.8     ns    schematic
boost_startup        ff_rc_high          266.3     ns    schematic
decision_time        ss_cold_nominal_rc  22.21     ns    schematic
decision_time        ff_hot_low_supply   4.18      ns    schematic
decision_time        tt_rc_high          8.435     ns    schematic
decision_time        tt_rc_low           8.248     ns    schematic
decision_time        ss_rc_low           23.47     ns    schematic
decision_time        ff_rc_high          3.613     ns    schematic
comparator_noise     ss_cold_nominal_rc  0.2815    mV    schematic
comparator_noise     ff_hot_low_supply   0.291     mV    schematic
comparator_noise     tt_rc_high          0.2277    mV    schematic
comparator_noise     tt_rc_low           0.2222    mV    schematic
comparator_noise     ss_rc_low           0.2682    mV    schematic
comparator_noise     ff_rc_high          0.2574    mV    schematic
vcm_level            ss_cold_nominal_rc  0.4956    V     schematic
vcm_level            ff_hot_low_supply   0.4966    V     schematic
vcm_level            tt_rc_high          0.4962    V     schematic
vcm_level            tt_rc_low           0.4949    V     schematic
vcm_level            ss_rc_low           0.4948    V     schematic
vcm_level            ff_rc_high          0.4965    V     schematic
convert_common_mode  tt cm=0.45          0         LSB   schematic
convert_common_mode  tt cm=0.55          0         LSB   schematic
convert_common_mode  ss_cold cm=0.45     1         LSB   schematic
convert_common_mode  ss_cold cm=0.55     0         LSB   schematic
===================  ==================  ========  ====  =========
