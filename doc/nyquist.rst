Nyquist record at ss_cold
=========================

The whole converter on transistors converts a short coherent sine near Nyquist, and the
model, with parameters from its own block runs at the same corner, a long one. Both sines
are 0.98 of full scale, and the comparator is its extracted layout in both. The Netlist
column repeats the sign-off command's own label.

The transistor record holds only 64 conversions. On such a record an ideal
6-bit quantiser gives 35.9 to 39.9 dB, depending on the sine's phase, so the
transistor figure is compared with that range, and the model's with the
37.7 dB that an ideal quantiser gives on the model's record.

Made outside CI at commit 9a9f2e6 by this command, from its values file:

::

   signoff run benches/nyquist.toml

==============================  ============================  =======  =========  =========
Record                          Length                        Corner   SNDR (dB)  Netlist
==============================  ============================  =======  =========  =========
Whole converter on transistors  64 conversions, 31 cycles     ss_cold  39.54      schematic
Real-number model               1024 conversions, 509 cycles  ss_cold  37.22      schematic
==============================  ============================  =======  =========  =========
