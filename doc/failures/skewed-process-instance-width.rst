Output common mode at the skewed processes on the drawn core
============================================================

The crossings record on the first drawn core read the output common mode at
0.960 V (sf, 1.62 V, -40 C) and 0.848 V (fs, 1.62 V, -40 and 85 C), 48 to
60 mV from vocm, while the schematic core held it within 5 mV there. The
review of the drawn core put it down to the CMFB's correcting stage, which
has no voltage gain ahead of it: about 1.8 uA per side and slice of fold
imbalance divided by about 30 uA/V.

The imbalance itself came from the way the devices were stated. The kit
shifts each MOSFET's threshold at a process corner by an amount that it
scales with the instance's own width, by the factor (0.035 x 7 / W + 0.965)
in ``delvto`` of the 1.8 V models. The extracted core has one instance per
drawn finger (W from 0.94 to 7 um), while the schematics, the bias's
replicas among them, stated each device as one instance of nf fingers
(W up to 98 um). At tt the shift is zero and nothing showed. At sf and fs
the sinks' fingers (0.94 um) moved by a quarter more than their replicas in
the bias schematic, and the fold currents of the drawn core no longer
matched the currents that the bias set up for them. The input pair was also
drawn as four fingers of 2.23 um against two of 4.45 um in its schematic.

Fix: every MOSFET of the slice, the bias and the core's own devices is
stated as its drawn finger (W = finger width, nf = 1) times its finger
count (mult = m = count), with its share of the array's junctions, and the
input pair as the four fingers that are drawn. ``tests/test_fingers.py``
holds each drawn device's finger width, length and count in the extraction
against the schematic, and holds the schematics to one finger per instance.

The loop bench with the crossings added as corners (as ``make crossings``
writes them), extracted core, full-rate, on the commit that made the fix:
sf, 1.62 V, -40 C 0.905 V and fs, 1.62 V, -40 C 0.898 V, against 0.960 V
and 0.848 V before it. The correcting stage was left as it was; the record
"Crossings of the corners" has the output common mode at every crossing.
