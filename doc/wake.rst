Wake-up
=======

After power-down every bias line and every node of the core sits at a rail.
When pd falls, the reference diode r0 takes ibias, the start-up kick (k1p,
k1n, k2, k3 in the bias) pulls vbp down, and the other lines follow from vbp
through their replicas. The controller holds rst high from pd release until
its wake count for the applied rate has ended, so the outputs must have
settled by then. The wake bench stands for that count with a fixed reset
window of 1 us full-rate and 2 us quarter-rate, long enough that ``wake_ns``
is a measured time at every corner and not the window. ``meas/wake.py``
reads the counts ``WAKE_FULL`` and ``WAKE_QUARTER`` (cycles of the 20 ns
clock) from the controller's RTL and prints ``count_margin_ns``, the count
for the bench's rate times 20 ns less ``wake_ns``. The project row
``wake_ready`` holds it at zero or above, at every corner and both rates.

The wake time runs from pd's fall until both outputs stay within 0.8 mV of
their value 2 ns before rst starts to fall. The rst edge couples into the
outputs before it has moved 10 %, so the value at the edge's start would be
off by a fraction of a millivolt.

Trace at tt, full-rate
----------------------

The bias lines and the core's nodes were saved in a copy of the wake bench
(extracted core, bias as schematic, tt, full-rate). Times are from pd's
fall, and a line counts as settled within 2 mV of its value 400 ns later.

================  =============  ============================================
Line or node      Settled after  Why
================  =============  ============================================
vbnc              353 ns         fed from vbp through p5, follows vbp down
vbn               325 ns         fed from vbp through p4, overshoots to 1.0 V
vbp               322 ns         kicked to 0.27 V (final 0.48 V), then a
                                 time constant of about 50 ns back up
vbt               269 ns         slow to rise, about 10 pF on 80 uA
vbpc, vbpo        151, 144 ns
sa (core)         341 ns         sink drain, follows vbn
outputs           339 ns         see below
================  =============  ============================================

The late line is vbp, and with it vbnc and vbn. The kick lets go when vbn
passes the threshold of k1p/k1n, 37 ns after pd, but vbn lags vbp by the
time vbpc takes to come down, so vbp has gone 200 mV past its final value
by then. Its replica p1 brings it back with a time constant of about 50 ns
(about 15 pF on the 240 uS of the four p1 branches).

The output common mode is not monotonic because the core's sections wake in
the wrong order. The overdriven fold sources turn on first. The pair's tail
and the error tail, pulled to vdd in power-down, float up to 2.2 V and stay
off until vbt passes about 0.55 V (57 ns), so the CMFB sinks m7a/b are off.
o1 goes to 1.7 V and the output NMOS holds both outputs at vss after a
first rise to 84 mV at 30 ns. When the CMFB comes on at about 70 ns, o1 can
come down only at about 10 mV/ns, the CMFB's spare sink current on o1's
capacitance, so the outputs rise from 110 to 150 ns, overshoot to 0.943 V
and come down to 0.900 V with two slow terms: vbp's recovery, and the CM
sense network (see the failure note "Slow tail of the output common mode
after wake-up"), whose tail of about 65 ns shows on its own once the bias
lines are clean (attempt 1).

Attempts
--------

Each attempt changed the bias netlist in a copy of the project and ran the
wake bench (extracted core) at tt, both rates; attempt 3 also at ss_cold
and ff_hot. Reference: 423 ns full-rate and 574 ns quarter-rate at tt.

1. Kick released by a current comparator on vbp: k4 (four fold-source
   fingers on vbp) against k5 (two reference fingers on vr), k6 pulling
   their node low in power-down, and the vbp replica branch doubled (p1,
   p1c and n1 from four to eight fingers, the same density), which halves
   vbp's time constant. vbp now lands at 0.49 V and settles within 55 ns,
   but the NMOS lines, fed by a vbp no longer overdriven, come up later:
   the tails turn on at 90 ns and o1 stays at its rail until 100 ns.
   Wake 475 ns full-rate, 782 ns quarter-rate. Not kept. (The doubled
   branch alone gave 417 and 641 ns.)
2. Attempt 1 with kicks on the other lines during the same window: k7/k8
   pull vbpc down, and through an inverter k9 on the kick's gate, PMOS
   pull-ups raise vbt (W = 4 um, L = 0.5 um) and vbn (W = 6 um). 404 and
   511 ns. o1 still reaches 1.5 V, because the vbpc kick pulls vbnc (the
   fold cascodes' gate) below vss and it comes up last.
3. Attempt 2 with a pull-up on vbnc (W = 2 um) and the vbt pull-up at 8 um.
   tt 398 and 468 ns, ss_cold 591 and 783 ns, ff_hot 289 and 328 ns, about
   6 to 37 % shorter than the reference at each of them. o1 still goes to
   1.25 V until the CMFB is on, and at ss_cold the output common mode
   now falls by 0.75 V after a first rise, against 0.25 V before, so the
   wake is less monotonic there. The fixed pull-ups depend on the corner,
   and the other rows (loop, step, power-down, power, ranges) were not run
   on this bias. Not kept.

None of the attempts can meet the stretch row wakeup (200 ns): the CM sense
tail alone takes about 270 ns from a 0 to 0.9 V rise, and it lies in the
core, not in the bias. Every figure below is from the bias as committed.

Wake times
----------

From ``signoff sim signoff/ilmota.toml wake --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` (extracted core, bias as schematic),
with the counts of the controller's RTL at the time (25 and 63 cycles):

=======  ==========  ============  ==========  ============  ===========
Corner   wake_ns     count margin  wake_ns     count margin  ocm_err_mv
         full-rate   full-rate     quarter     quarter       full, quarter
=======  ==========  ============  ==========  ============  ===========
tt       422.7       77.3          574.5       685.5         3.5, 2.3
ss_cold  629.7       -129.7        852.2       407.8         13.9, 24.9
ss_hot   533.9       -33.9         725.3       534.7         15.3, 16.5
ff_cold  346.0       154.0         459.7       800.3         19.2, 16.2
ff_hot   384.1       115.9         519.1       740.9         19.2, 15.5
=======  ==========  ============  ==========  ============  ===========

The slowest corner is ss_cold at both rates. With 25 % margin the counts
come to 629.7 x 1.25 / 20 ns = 39.4, so 40 cycles full-rate, and
852.2 x 1.25 / 20 ns = 53.3, so 54 cycles quarter-rate.

The controller's RTL now holds these counts, and the whole run's row
``wake_ready`` reads its least margin at ss_cold: 170 ns full-rate and
228 ns quarter-rate. With the quarter-rate window at 1.5 us (shortened for
CI time once the counts were known), the wake bench reads the same wake
times at ss_cold (629.9 and 852.1 ns).

SC mode
-------

In SC mode the preset holds each slice's control node at vbe for the first
eight cycles after pd falls, with the CM loop open, and the outputs stay
near vss. From the first p2 the refresh closes the loop, and each 80 ns
period removes part of the common-mode error, so the outputs come up over
about ten refresh periods (see the failure note "SC-mode wake counts
shorter than the SC wake"). The wake bench holds rst 1.5 us longer in SC
mode and integrates with Gear there. The measurement takes the refresh's
ripple out: the differential output is compared with the same point of the
last refresh period before the release, and the common mode is judged by
its mean over a refresh period. Both must stay within the 0.8 mV band.

From ``signoff sim signoff/ilmota.toml wake --corner C --at quarter=Q --at
sc=1`` on commit ae966d7 (extracted core), with the controller's SC counts
of 125 and 119 cycles. ``ocm_err_mv`` is the larger of the common-mode
error before the release and at the end of the run, each as a mean over a
refresh period. In these runs the end came 500 ns after the bench's rate
change, except at ff_cold, full-rate (commit 0e85e30, 2 us after the change,
see below). The corners marked "not run" were not run for lack of time.

=======  ==========  ============  ==========  ============  ===========
Corner   wake_ns     count margin  wake_ns     count margin  ocm_err_mv
         full-rate   full-rate     quarter     quarter       full, quarter
=======  ==========  ============  ==========  ============  ===========
tt       1086.8      1413.2        968.3       1411.7        1.2, 48.0
ss_cold  1987.3      512.8         1902.1      477.9         28.0, 37.1
ss_hot   1093.4      1406.6        not run     not run       7.0, not run
ff_cold  1032.7      1467.3        not run     not run       2.7, not run
ff_hot   not run     not run       not run     not run       not run, not run
=======  ==========  ============  ==========  ============  ===========

After the change from quarter-rate to full-rate the common mode falls by
about 470 mV at tt, as the design review found for the slices that the
change enables, and the refresh brings it back over about a microsecond. At
500 ns it was still 48 mV low at tt and 37 mV off at ss_cold, which is why the
quarter-rate runs miss row ``startup_sc``. The controller holds ready low
for its SC count after a rate change, so the bench now runs 2 us past the
change in SC mode before it reads the common mode. With that, quarter-rate
reads 6.9 mV at tt (same command on commit c8e33a8) and 21.5 mV at ss_cold
(commit 46b219f), and the wake times are unchanged.

The slowest corner of those run is ss_cold at both rates, as in CT mode
and in every SC run before the merge of the core's me5s change, so
WAKE_FULL_SC is
1987.3 x 1.25 / 20 ns = 124.2, rounded up to 125 cycles, and
WAKE_QUARTER_SC is 1902.1 x 1.25 / 20 ns = 118.9, rounded up to 119 cycles.
