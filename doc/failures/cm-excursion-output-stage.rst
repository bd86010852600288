Common-mode excursion of a full-scale step
==========================================

In quarter-rate at ss_cold a 0.8 V differential step pulled the output common
mode 30 mV down and then 19 mV up while it settled (step bench, extracted
core, with o1 and the sense node probed). The review of the drawn core found
the same at that corner, and showed how the recovery turns into differential
output while the two halves run at different currents, so the rising and
the falling step settled in 92 and 127 ns.

The cause is the class-A output stage. To let the rising output go up, its
driver m8 must turn nearly off, while the falling side's m8 takes more
current. The first stage swings o1 by about the same amount both ways, and
the sum of two convex m8 currents grows with the swing, so the outputs
together sink more than the loads supply. In the run above o1p fell 134 mV
and o1n rose 58 mV, and the common mode kept falling until the CM loop had
moved o1's common mode down 39 mV, about 30 ns later in quarter-rate. The
CM loop's crossover (5 MHz quarter-rate, about 20 MHz full-rate, set by its
phase margin) cannot follow a step that fast, and that excess current is
about (delta I)^2 / I0 for a swing of delta I about a quiescent I0.

Fix: the output stage at twice its current, 110 uA per side and slice
(m8a/b four fingers, m9a/b 44 fingers, the vbpo replica unchanged). The
same step then moves the common mode -5.2 and +2.2 mV in quarter-rate and
-5.4 and +22.6 mV in full-rate at ss_cold (same bench, extracted core). The
UGF rises from 101 to 161 MHz at tt and the CM phase margin at ss, 1.98 V,
-40 C from 56.8 to 61.5 deg, since the output pole moves up; power grows by
0.8 mW full-rate and 0.2 mW quarter-rate at tt. The project row ``cm_step``
holds the quarter-rate excursion within 10 mV at every corner.
