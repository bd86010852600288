SC-mode wake counts shorter than the SC wake
============================================

With the first SC-mode counts (WAKE_FULL_SC = 48, WAKE_QUARTER_SC = 62,
eight cycles above the CT counts for the preset) the wake bench in SC mode
read no wake time at all. Rows ``wake_ready_sc`` failed at every corner,
with the wake time reported as the whole reset window of 1 us.

Three things were wrong, one in the measurement, one in the bench and one
in the counts.

The measurement judged each output against a band of 0.8 mV around its
value just before the reset release, as in CT mode. In SC mode the refresh
leaves a ripple on both outputs that repeats every 80 ns, about 11 mV peak
to peak after the release at tt and up to 30 mV while rst is high. No
output can stay
inside the band, so the wake never ended. In SC mode ``meas/wake.py`` now
compares each output with itself at the same point of the last refresh
period before the release, which removes the ripple exactly, and reads the
common mode as its mean over one refresh period, as the SC step bench does.

With the ripple removed the outputs still settle slowly, because the
preset does not bring them up. While pre is high the control node is held
at vbe, but the outputs are still near vss (about 12 mV at tt until the
first p2, 200 ns after pd falls), so the sense capacitors are left charged for outputs at
vss when the preset ends. From the first p2 on, each refresh removes part
of the 0.9 V error: about half of it per 80 ns period at tt, which takes
about 10 periods to come within 0.8 mV. At ss_cold the later periods
remove only 20 to 25 % each, a tail of about 300 ns. That tail was not
traced to a node; the refresh switches' resistance at 1.62 V, -40 C is a
candidate, because a refresh that does not finish within its 20 ns phase
leaves part of the charge behind.

The bench's reset window of 1 us (full-rate) was shorter than that wake,
so it is now 1.5 us longer in SC mode (2.5 us full-rate, 3 us
quarter-rate), and the wake is measured rather than cut off.

Fix: the counts are set as the CT counts are, the slowest corner's
measured wake plus 25 %, rounded up to whole cycles. The slowest corner is
ss_cold at both rates (1827.8 ns full-rate and 1851.4 ns quarter-rate, runs
of ``signoff sim signoff/ilmota.toml wake --corner ss_cold --at quarter=0
--at sc=1`` and ``--at quarter=1`` on commit 3a93f58, extracted core), so
WAKE_FULL_SC = 115 (2.30 us) and WAKE_QUARTER_SC = 116 (2.32 us). A shorter
SC wake needs a change in the SC network, for example a preset that lasts
until the outputs have come up, and is left to the core.
