Crossings of the ranges
=======================

Made outside CI by this command, from its values file:

::

   signoff run benches/crossings.toml

===================  ==================  ======  ====  =========
Row                  Where               Value   Unit  Netlist
===================  ==================  ======  ====  =========
sampler_tau          ss_cold_nominal_rc  17.12   ns    schematic
sampler_tau          ff_hot_low_supply   3.787   ns    schematic
sampler_tau          tt_rc_high          5.07    ns    schematic
sampler_tau          tt_rc_low           4.175   ns    schematic
sampler_tau          ss_rc_low           15.37   ns    schematic
sampler_tau          ff_rc_high          4.207   ns    schematic
dac_settle           ss_cold_nominal_rc  7.909   ns    schematic
dac_settle           ff_hot_low_supply   4.241   ns    schematic
dac_settle           tt_rc_high          6.601   ns    schematic
dac_settle           tt_rc_low           5.237   ns    schematic
dac_settle           ss_rc_low           7.18    ns    schematic
dac_settle           ff_rc_high          5.271   ns    schematic
dac_gain_error       ss_cold_nominal_rc  0.2421  LSB   schematic
dac_gain_error       ff_hot_low_supply   0.1844  LSB   schematic
dac_gain_error       tt_rc_high          0.3731  LSB   schematic
dac_gain_error       tt_rc_low           0.1517  LSB   schematic
dac_gain_error       ss_rc_low           0.1152  LSB   schematic
dac_gain_error       ff_rc_high          0.3981  LSB   schematic
decision_time        ss_cold_nominal_rc  15.45   ns    schematic
decision_time        ff_hot_low_supply   3.462   ns    schematic
decision_time        tt_rc_high          5.966   ns    schematic
decision_time        tt_rc_low           6.315   ns    schematic
decision_time        ss_rc_low           16.76   ns    schematic
decision_time        ff_rc_high          2.813   ns    schematic
comparator_noise     ss_cold_nominal_rc  0.3213  mV    schematic
comparator_noise     ff_hot_low_supply   0.2863  mV    schematic
comparator_noise     tt_rc_high          0.2309  mV    schematic
comparator_noise     tt_rc_low           0.2235  mV    schematic
comparator_noise     ss_rc_low           0.2986  mV    schematic
comparator_noise     ff_rc_high          0.2504  mV    schematic
vcm_level            ss_cold_nominal_rc  0.4999  V     schematic
vcm_level            ff_hot_low_supply   0.4999  V     schematic
vcm_level            tt_rc_high          0.5     V     schematic
vcm_level            tt_rc_low           0.4999  V     schematic
vcm_level            ss_rc_low           0.4999  V     schematic
vcm_level            ff_rc_high          0.5     V     schematic
convert_common_mode  tt cm=0.45          1       LSB   schematic
convert_common_mode  tt cm=0.55          1       LSB   schematic
convert_common_mode  ss_cold cm=0.45     1       LSB   schematic
convert_common_mode  ss_cold cm=0.55     1       LSB   schematic
===================  ==================  ======  ====  =========
