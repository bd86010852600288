SC mode's settling below 1.62 V at ss, -40 C
=============================================

The SC CMFB mode is meant to hold settling, gain and output common mode at
1.5 V, ss, -40 C (row settle_1v5_sc and its neighbours), and the supply floor
record aims at 1.45 V or lower. On commit 1c63ab5 (main's f7012fa merged), the
extracted core at ss_cold, full-rate, in SC mode misses settling well above
that:

=========  =============  =========  ==============  =========
Supply     Settling (ns)  Gain (dB)  ocm error (mV)  UGF (MHz)
=========  =============  =========  ==============  =========
1.52 V     249.5          85.8       9.6             60.5
1.50 V     249.5          86.1       10.1            50.7
1.46 V     no figure      86.5       18.6            35.4
1.44 V     no figure      86.7       19.0            29.3
=========  =============  =========  ==============  =========

The runs were ``tools/supply_floor.py --mode sc --top 1.52 --count 4`` and
``--top 1.46 --count 2`` (``signoff sim signoff/ilmota.toml loop step_sc
--corner ss_cold --at quarter=0 --at sc=1 --at vdd=...``). A settling time of
249.5 ns is the end of the 250 ns window, so the output never entered the
0.1 % band. At 1.46 and 1.44 V the step bench's output stayed at -0.78 V
after the full-scale steps and did not follow the following 20 mV step, so its
measurement gave no figures. The 1.50 V run is the sign-off point of row
settle_1v5_sc, which therefore fails.

Cause, not traced yet: the unity-gain frequency falls with the supply much
faster than the gain, from 121.9 MHz at 1.60 V (commit 42d4780) to 50.7 MHz at
1.50 V. The CT mode shows the same pattern at a higher supply (settling 47 ns
at 1.62 V, 198 ns at 1.58 V), which points at the main amplifier's headroom
rather than at the CMFB. The saturation record has no case below 1.62 V to
show which device leaves saturation first.

Fix: not made. A saturation case at 1.5 V, ss, -40 C would name the device;
the record "Supply floor" is then made again with ``tools/supply_floor.py
--mode sc``.
