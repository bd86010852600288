Bias replicas out of saturation
===============================

Two devices of each bias branch left saturation at the ends of the
temperature range. The vbt replica's cascode n6c had its gate on vbnc
(1.2 V), so with vbt at 0.56 V at ff_hot it ran at VDS 0.32 V against a VDSAT
of 0.38 V. The vbnc feed p5 with its cascode p5c had only 0.32 V between vdd
and vbnc at ss_hot (vbnc 1.30 V): p5c was 190 mV into triode there, and kept
54 mV at ss_cold.

Fix: n6c takes its gate from vbn (0.84 to 0.89 V) and is made wide (L = 1,
W = 32), so it sits in moderate inversion and holds n6's drain within 40 mV
of the tails' own voltage at every corner. vbnc's current need not be exact,
so p5 lost its cascode, and the vbnc diode n5 is shorter (L = 6), which
lowers vbnc by about 50 mV. The cascodes m5a/b are wider (1 um fingers) so
the sinks keep their margin with the lower vbnc, and the replicas n4c and
me6c follow m5's current density. Every device meant to be saturated now
keeps at least 70 mV over VDSAT at the common mode at the five corners of
the specification (operating points, schematic). The record "Saturation
margins" gives the full table with the outputs held at full scale.
