SC-mode wake counts shorter than the SC wake
============================================

With the first SC-mode counts (WAKE_FULL_SC = 48, WAKE_QUARTER_SC = 62,
eight cycles above the CT counts for the preset) the wake bench in SC mode
read no wake time at all. Rows ``wake_ready_sc`` failed at every corner,
with the wake time reported as the whole reset window of 1 us.

Four things were wrong: the measurement, the bench's window, its
integration method and the counts.

The measurement judged each output against a band of 0.8 mV around its
value just before the reset release, as in CT mode. In SC mode the refresh
leaves a ripple on both outputs that repeats every 80 ns, about 11 mV peak
to peak after the release at tt and up to 30 mV while rst is high. The SC
mode's budget allows up to 5 mV of common-mode ripple, so no output could
stay inside the band and the wake never ended. In SC mode
``meas/wake.py`` now compares the differential output with itself at the
same point of the last refresh period before the release, and judges the
common mode by its mean over the refresh period before each instant,
against the same mean over that last period. Both use the 0.8 mV band. The
output common-mode error is read as a mean over one refresh period, as the
SC step bench does.

With the ripple taken out the outputs still settle slowly, because the
preset does not bring them up. While pre is high the control node is held
at vbe, which opens the CM loop, and the outputs sit near vss (about 12 mV
at tt until the first p2, 200 ns after pd falls). The sense capacitors are
then left charged for outputs at vss when the preset ends. From the first
p2 on, each refresh removes part of the 0.9 V error, about half of it per
80 ns period at tt, so it takes about 10 periods to come within 0.8 mV. At
ss_cold the later periods remove only 20 to 25 % each, a tail of about
300 ns that was not traced to a node.

The bench's reset window of 1 us was shorter than that wake, so it is now
1.5 us longer in SC mode (2.5 us full-rate, 3 us quarter-rate). After main's
change that moved me5s beside the sense capacitors, the refreshed common
mode at ss_cold, quarter-rate, wandered by about 1 mV from one refresh to
the next with trapezoidal integration and never settled in the 3 us window.
With Gear integration, which the loop bench already uses for its SC
transient, it settles, so the wake bench uses Gear in SC mode.

Fix: the counts are set as the CT counts are, the slowest corner's
measured wake plus 25 %, rounded up to whole cycles. The slowest corner
run is ss_cold, at 1987.3 ns full-rate and 1902.1 ns quarter-rate (``signoff sim
signoff/ilmota.toml wake --corner ss_cold --at quarter=0 --at sc=1`` and
``--at quarter=1`` on commit ae966d7, extracted core), so
WAKE_FULL_SC = 125 (2.50 us) and WAKE_QUARTER_SC = 119 (2.38 us). A shorter
SC wake needs a change in the SC network, for example a preset that keeps
the CM loop closed, and is left to the core.

The preset was also tried on a rate change in SC mode (commit d0781df),
as the design review's fix for the slices that a change to full-rate
enables. It made the change worse. In a copy of the wake bench whose phases
restarted with the preset after the rate change, at ss_cold, quarter-rate,
the outputs fell to about 10 mV during the preset after the change to
full-rate and were 115 mV from vocm at the end of the run. Without the
preset the same run reads 37 mV (commit ae966d7), so the change was
reverted.
