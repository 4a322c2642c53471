Calibration yield at ss_cold
============================

Two hundred fixed-seed mismatch samples of the comp_offset bench ran at ss_cold at
commit 9c56b1a, with the schematic comparator of the first resize (the drawn one has
the same input pair and trim units) and the first boosted rail, by this command:

::

   signoff sim -j 3 signoff/sar.toml comp_offset --corner ss_cold --samples 200 --out build/signoff/yield

The sign-off command withheld every row, because 14 samples gave no value, so the
values file held no row for `scripts/records.py` to read. The figures below were read from the
200 post logs of that run (build/signoff/yield/spec/comp_offset/\*/post.log).

=======================================  ===========
Figure                                   Result
=======================================  ===========
Samples run                              200
Samples measured                         186
Samples not measured                     14
Calibrated within 6 mV                   186 of 186
Calibrated within 3 mV                   177 of 186
Worst calibrated offset                  -4.72 mV
Least trim margin                        25 codes
Longest calibration time                 0.724 us
Raw offset sigma (measured samples)      2.90 mV
Raw offset range                         -9.83 to +7.70 mV
=======================================  ===========

The 14 samples that gave no value (9, 32, 48, 61, 74, 78, 136, 145, 151, 161, 170,
172, 180 and 196) all stopped on the flip-point search: its last bracket spanned
0.056 to 0.101 mV against the 0.05 mV that the measurement then accepted. The
bracket's width comes from each decision's kick still settling on the tracking
plates at the next decision. The measurement now accepts 0.15 mV, and the 200
samples have not been run again since that change.
