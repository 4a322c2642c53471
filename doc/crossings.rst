Crossings of the ranges
=======================

Made outside CI at commit 8cc8563 by this command, from its values file:

::

   signoff run benches/crossings.toml

Every run simulates the comparator's extracted layout with the other blocks from their
schematics, although the sign-off command labels its rows as schematic. The table is
written by scripts/records.py, and the note after it is not generated.

===================  ==================  ========  ====  =========
Row                  Where               Value     Unit  Netlist
===================  ==================  ========  ====  =========
sampler_tau          ss_cold_nominal_rc  15.68     ns    schematic
sampler_tau          ff_hot_low_supply   7.444     ns    schematic
sampler_tau          tt_rc_high          9.941     ns    schematic
sampler_tau          tt_rc_low           7.488     ns    schematic
sampler_tau          ss_rc_low           13.54     ns    schematic
sampler_tau          ff_rc_high          8.003     ns    schematic
dac_settle           ss_cold_nominal_rc  7.642     ns    schematic
dac_settle           ff_hot_low_supply   3.979     ns    schematic
dac_settle           tt_rc_high          6.293     ns    schematic
dac_settle           tt_rc_low           4.982     ns    schematic
dac_settle           ss_rc_low           6.751     ns    schematic
dac_settle           ff_rc_high          5.002     ns    schematic
dac_gain             ss_cold_nominal_rc  0.0504    LSB   schematic
dac_gain             ff_hot_low_supply   -0.1471   LSB   schematic
dac_gain             tt_rc_high          0.139     LSB   schematic
dac_gain             tt_rc_low           -0.1175   LSB   schematic
dac_gain             ss_rc_low           -0.1046   LSB   schematic
dac_gain             ff_rc_high          0.1228    LSB   schematic
droop                ss_cold_nominal_rc  0.005952  LSB   schematic
droop                ff_hot_low_supply   0.006541  LSB   schematic
droop                tt_rc_high          0.002845  LSB   schematic
droop                tt_rc_low           0.003738  LSB   schematic
droop                ss_rc_low           0.00687   LSB   schematic
droop                ff_rc_high          0.003338  LSB   schematic
boost_startup        ss_cold_nominal_rc  278       ns    schematic
boost_startup        ff_hot_low_supply   193.8     ns    schematic
boost_startup        tt_rc_high          265.2     ns    schematic
boost_startup        tt_rc_low           186.9     ns    schematic
boost_startup        ss_rc_low           232       ns    schematic
boost_startup        ff_rc_high          265.4     ns    schematic
decision_time        ss_cold_nominal_rc  13.48     ns    schematic
decision_time        ff_hot_low_supply   3.504     ns    schematic
decision_time        tt_rc_high          6.025     ns    schematic
decision_time        tt_rc_low           6.079     ns    schematic
decision_time        ss_rc_low           14.6      ns    schematic
decision_time        ff_rc_high          2.802     ns    schematic
comparator_noise     ss_cold_nominal_rc  0.3152    mV    schematic
comparator_noise     ff_hot_low_supply   0.282     mV    schematic
comparator_noise     tt_rc_high          0.2173    mV    schematic
comparator_noise     tt_rc_low           0.2122    mV    schematic
comparator_noise     ss_rc_low           0.3052    mV    schematic
comparator_noise     ff_rc_high          0.2382    mV    schematic
vcm_level            ss_cold_nominal_rc  0.4956    V     schematic
vcm_level            ff_hot_low_supply   0.4966    V     schematic
vcm_level            tt_rc_high          0.4962    V     schematic
vcm_level            tt_rc_low           0.4949    V     schematic
vcm_level            ss_rc_low           0.4948    V     schematic
vcm_level            ff_rc_high          0.4965    V     schematic
convert_common_mode  tt cm=0.45          0         LSB   schematic
convert_common_mode  tt cm=0.55          0         LSB   schematic
convert_common_mode  ss_cold cm=0.45     0         LSB   schematic
convert_common_mode  ss_cold cm=0.55     0         LSB   schematic
===================  ==================  ========  ====  =========

The convert_common_mode rows predate the comparator clock's move to the clock pin, the
new route's output delays and the co-simulation's hold of cmp_p to the routed logic's
required arrival, and were not rerun. At ss_cold and 0.45 V the row no longer holds and
is listed as missed (convert_low_common_mode). At ss_cold and 0.55 V a rerun at commit
47bec47 reads 0 LSB in the nominal run and in 12 fixed-seed samples (see the datasheet's
electrical characteristics).
