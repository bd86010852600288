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
switches' resistance from the held outputs' admittance in each phase. Two
more changes came on the way:

1. Read with the outputs at 0.9 V, the switches came out at 391 kOhm per
   side at ss_cold, quarter-rate (46 fF), because their transmission gates
   run near threshold there. The model's kick then stayed below 0.6 mV and
   its rising step settled in 147.1 ns, 70.5 % from the transistors'
   (commit 339b72c). The refresh kicks the outputs only while they stand
   apart, and there the gates conduct far better, so the bench now reads
   them with the outputs 0.4 V either side of 0.9 V: 21.4 kOhm and 47.8 fF
   (commit dc4d354).
2. After commit f7012fa moved me5s into the SC rows, the transistors'
   output CM at tt, full-rate swung by tens of mV with each refresh during
   the steps, and tail_swing, fitted to the lowest and highest output CM,
   ran to its bound. In SC mode the excursion is now taken on the output
   CM's mean over each refresh period, for transistors and model alike, and
   tail_swing matches its rise alone, because the averaged CM still comes
   down from the preset during the steps (13.4 mV at tt, full-rate), which
   the tail's rise cannot follow.

Results on commit aac2bdf, ``signoff sim signoff/ilmota.toml model --corner
C --at quarter=Q --at sc=1``: at tt, full-rate (168 fF and 7.0
kOhm per side) the model's rising step settles in 100.4 ns against the
transistors' 106.9 ns, 6.0 % apart. At ss_cold, quarter-rate a phase2 falls
10 ns before the rising step's window ends, and both the transistors' and
the model's vod are still out of the band there, so both read the whole
window (499.5 ns) and the row compares the falling steps' 150.5 and
156.6 ns. The note "Model settling at ss_cold, quarter-rate" gives every
corner.
