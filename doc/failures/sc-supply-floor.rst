SC mode's settling at ss, -40 C
===============================

The SC CMFB mode is meant to hold every binding row at 1.62 V and settling,
gain and output common mode at 1.5 V, ss, -40 C, and the supply floor record
aims at 1.45 V or lower. On commit 1c63ab5 (main's f7012fa merged), the
extracted core at ss_cold, full-rate, in SC mode does not settle at any supply
that was run, 1.62 V included:

======  =============  ================  ==============  ==============  =========  =========
Supply  Settling (ns)  DM overshoot (%)  CM ripple (mV)  ocm error (mV)  Gain (dB)  UGF (MHz)
======  =============  ================  ==============  ==============  =========  =========
1.62 V  249.5          73.9              70.8            0.8             84.0       145.8
1.60 V  249.5          78.6              64.7            1.6             84.4       124.6
1.52 V  249.5          92.8              43.9            9.6             85.8       60.5
1.50 V  249.5          79.7              40.0            10.1            86.1       50.7
1.46 V  no figure      no figure         no figure       no figure       86.5       35.4
1.44 V  no figure      no figure         no figure       no figure       86.7       29.3
======  =============  ================  ==============  ==============  =========  =========

The runs were ``tools/supply_floor.py --mode sc`` with ``--top 1.62 --count
5``, ``--top 1.52 --count 4`` and ``--top 1.46 --count 2`` (``signoff sim
signoff/ilmota.toml loop step_sc --corner ss_cold --at quarter=0 --at sc=1
--at vdd=...``). Settling, overshoot, ripple and ocm error come from the step
bench, gain and UGF from the loop bench. A settling time of 249.5 ns is the
end of the 250 ns window, so the output never entered the 0.1 % band. At 1.46
and 1.44 V the step bench's output stayed at -0.78 V after the full-scale
steps and did not follow the next 20 mV step, so its measurement gave no
figures. The 1.62 V run is the sign-off point of corner ss_cold in SC mode
and the 1.50 V run that of row settle_1v5_sc, so rows settle_full_sc,
ovs_dm_full_sc, ovs_cm_full_sc, cm_ripple_sc and settle_1v5_sc fail there.
No sign-off run was made.

Cause, not traced yet: the loop bench's small-signal figures are sound at
1.62 V (UGF 145.8 MHz, both phase margins above 70 deg), while the step bench
shows a 71 mV peak-to-peak CM ripple from the refresh against the 5 mV of row
cm_ripple_sc, and a small step's DM overshoot of 74 %. The refresh's
disturbance, not the amplifier's speed, keeps the output out of the band at
1.62 V. Below 1.55 V the UGF falls fast as well (50.7 MHz at 1.50 V), as it
does in the CT mode at a higher supply.

On the final circuit (commit 146d4ed, with the CT sense cut as transmission
gates and the SC network reworked), the extracted core at 1.62 V still does
not settle (249.6 ns, the end of the window), from ``tools/supply_floor.py
--mode sc --top 1.62 --count 1`` on commit cb890bf. The CM ripple fell to
16.1 mV, against 70.8 mV before and the 5 mV of row cm_ripple_sc. The DM
overshoot is 84.7 %, the ocm error 4.9 mV, the gain 84.0 dB and the UGF
141.2 MHz. Lower supplies were not run again.

Fix: not made. The SC refresh's disturbance at ss, -40 C comes first; the
record "Supply floor" is then made again with ``tools/supply_floor.py --mode
sc``.
