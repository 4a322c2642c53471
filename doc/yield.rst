Calibration yield at ss_cold
============================

Fixed-seed mismatch samples of the comp_offset bench, made outside CI at commit bc3c63a
by this command:

::

   signoff sim signoff/sar.toml comp_offset --corner ss_cold --samples 200

Each sample simulates the comparator's extracted layout with the schematic DAC and VCM
divider, although the sign-off command labels its rows as schematic. This page is written
by scripts/records.py.

=============================  ======
Figure                         Result
=============================  ======
Samples run                    200
Samples measured               200
Samples failed                 0
Calibrated within 6 mV         200
Calibrated within 3 mV         200
Worst calibrated offset (mV)   -2.376
Least trim margin (codes)      25
Longest calibration time (us)  0.7291
=============================  ======
