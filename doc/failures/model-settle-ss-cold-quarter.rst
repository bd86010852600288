Model settling at ss_cold, quarter-rate
=======================================

The model bench met its row at tt, ss_hot, ff_cold and ff_hot in both rates
(worst 10.1 % at ff_cold quarter-rate) and at ss_cold full-rate (9.8 %), but
at ss_cold quarter-rate the model settled in 136 ns both ways while the
transistors took 91.7 ns rising and 126.9 ns falling, so the rising step's
error was 48.8 % (``signoff sim signoff/ilmota.toml model --corner ss_cold``,
extracted core). The main step bench reads the same two times at that corner.

After slewing, the transistors' falling step decays with a time constant of
about 16 ns, which the model's two poles match. The rising step leaves its
slew later and then closes the last 100 mV with a time constant of about
8 ns, before a tail of under 0.4 mV. A model whose large-signal path is the
same in both directions can come within 15 % of one of these times, never of
both: they differ by a factor of 1.38.

Attempts, each run on the transistors' and the model's waveforms of that run:

1. The fitted tanh limiter: 48.8 %.
2. A sharper limiter, tanh(u + 5/24 u^3), closer to a square-law pair:
   43.8 % (131.9 and 130.9 ns). At tt it moved quarter-rate from 7.9 to
   4.8 % and full-rate from 2.4 to 4.0 %. Not kept.
3. Poles that depend on the output level: the broken-loop gain fitted at a
   held output of vod = 0.8 V gives the same gain-bandwidth (21.4 against
   21.5 MHz) and second pole (26.6 against 27.1 MHz) as at vod = 0, so no
   such term is there to fit. The reset's release is not the cause either:
   with the rising step 150 ns after the release the transistors still
   settle in 91.0 ns.

The row stays unmet at this corner and rate, listed in ``signoff/pending``
with the figure of the model as committed (attempt 1). A model that follows
the rising step needs a large-signal path that differs by direction, traced
from the transistors' internal nodes, which these attempts did not reach.
