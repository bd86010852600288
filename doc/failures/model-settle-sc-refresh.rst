Model settling in SC mode: the refresh's differential kick
==========================================================

The first SC model (commit 4cb65a6) took the refresh as its average, a
conductance per side that pulled each sense capacitor's voltage towards
vocm. Against it row ``model_settle_sc`` missed by 56.9 % at tt, full-rate
(transistors 106.4 ns rising and 45.4 ns falling, model 45.9 and 46.0 ns)
and by 68.7 % at ss_cold, quarter-rate, where the transistors' rising step
never stayed in the 0.1 % band to the end of its 500 ns window.

Cause: each refresh capacitor is charged to vocm against the control node's
balance level in phase1, and in phase2 it is put beside its sense capacitor,
between its output and the control node. With the outputs 0.4 V either side
of vocm after the rising step, the two sides' refresh capacitors pull the
outputs towards each other. At tt, full-rate the transistors' vod fell by
16.9 mV 2 ns after a phase2 edge and came back within the 0.8 mV band about
16 ns later, so the rising step's settling time is that of the last phase2
in its window. The falling step ends at vod = 0, where the kick vanishes.
An average conductance cannot make this kick.

Fix: the model switches its refresh capacitors with the phase pins. The
switches are conductances of the pins' levels, which OpenVAF compiles
without events, and the bench measures the refresh capacitance and the
switches' resistance from the held outputs' admittance in each phase. At tt,
full-rate (165 fF and 7.0 kOhm per side) the model's rising step settles in
100.3 ns against the transistors' 106.4 ns, 5.8 % apart (``signoff sim
signoff/ilmota.toml model --corner tt --at quarter=0 --at sc=1`` on commit
339b72c). The note "Model settling at ss_cold, quarter-rate" gives every
corner.
