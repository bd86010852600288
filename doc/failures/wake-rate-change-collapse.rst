Output common mode after a rate change, CT mode, ss, -40 C
=========================================================

Row startup reads the output common mode at the end of the wake bench's run,
after a rate change. On commit 146d4ed the whole run's wake bench at ss_cold,
quarter-rate, read 38.0 mV against the row's 30 mV (the review of the drawn
core had 21.3 mV there before the SC mode), and the next core (the CT sense
cut at the outputs' end) 34.6 mV.

The waveform (a copy of the wake bench's deck run 700 ns longer, extracted
core): 50 ns after the change from quarter- to full-rate the outputs fall
towards vss, stay within about 0.11 V of it until 200 ns, and come back from
250 ns; the common mode is 47 mV from vocm at 500 ns, 10 mV at 600 ns and
0.5 mV at 800 ns. The bench read it at 500 ns after the change, while the
controller holds ready low for 40 cycles (800 ns) after a change to
full-rate, so the system never sees that part of the recovery.

Cause of the excursion, as far as read: the three slices that the change
enables start with their CMFB diode's node at vss, where power-down pulls
it, so their correcting sinks carry nothing until their error amplifiers
come up, and the first stage's common mode runs up while the second stage
pulls the outputs down. It was not traced further, and no design change
was made for it.

Fix, of the bench: the wake bench reads the common mode 900 ns after the
change in CT mode, where the controller's count has ended (in SC mode 2.5 us,
as before). The excursion itself stays open in signoff/pending.
