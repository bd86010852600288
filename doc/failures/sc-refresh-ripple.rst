SC mode's refresh ripple on the drawn core
==========================================

The SC mode's refresh disturbs the output common mode of the extracted core
far beyond the 5 mV of row cm_ripple_sc. In the loop bench's refreshed
transient at tt, 1.8 V, full-rate, the output common mode swings 78 mV peak
to peak every 80 ns period (862 to 940 mV, mean 0.9008 V), while the
schematic core in the same transient swings 1.2 mV. The SC step bench at tt
reads the same 78.8 mV, and because the two sides are not kicked alike the
differential output does not settle within the window either (settling
249.5 ns full-rate and 999.6 ns quarter-rate, limits 100 and 400 ns; small-step
overshoot 85 %). Runs: ``signoff sim signoff/ilmota.toml step_sc --corner
tt`` and a copy of the loop bench's SC deck that writes the waveform, on
commit f7012fa, extracted core.

Cause: each slice's control node cms holds 2 x 40 fF of sense capacitance.
Charge that a phase edge couples onto cms, or onto cmc, the CMFB diode's
node that the control node's me5s feeds, must be balanced by a move of the
output common mode of that charge over the sense capacitance: 1 fF of
coupling from a 1.8 V phase line moves the outputs by about 20 mV. The
schematic has no such coupling; the drawn slice routes the phase lines p1k,
p1kb, p2k and p2kb through the same channels and strap slots as cms and cmc.
The waveforms show the edges: at tt, cms steps by 13 to 27 mV at each edge of
p1 and p2, and the outputs follow within about 10 ns.

Attempts, each on the extracted core at tt, full-rate, with the loop bench's
refreshed transient (mean output common mode against vocm, and peak-to-peak
ripple over the last period):

1. me5s into the PMOS switch row beside the sense capacitors (note "SC mode's
   output common mode off by the control node's coupling"): mean +0.8 mV,
   ripple 78 mV. cmc then runs up past the gating logic and took 5 fF from
   p1kb. Kept (commit f7012fa), as the only attempt that holds the mean.
2. With attempt 1, cms between rail tracks in both SC switch rows' channels:
   mean +6.6 mV, ripple 60 mV; cms kept 1.2 fF to p2k and 1.8 fF to p2kb.
3. With attempt 2, the switches on cms as transmission gates (the NMOS on
   p2k, a PMOS of the same size on p2kb) in place of the NMOS switches and
   their dummy: mean +16.4 mV, ripple 58 mV; the p2 edges now move the
   outputs by under 5 mV, the p1 edges still by 28 mV through cmc.
4. With attempt 3, the gating logic's rows moved above the capacitors: the
   drawn slice lost one device of each kind and LVS failed; not simulated.
5. With attempt 3, cmc's strap fixed at the slice's edge between a vdd and a
   vss strap: cmc lost its coupling to p1kb, but the router moved p1kb next
   to cms (2.1 fF): mean +40.9 mV, ripple 55 mV.

Later attempts, each with the ones before it unless it says otherwise (same
bench and corner; the loop bench's break resistors went from 1 mOhm to 1 Ohm
at attempt 6, since its transient stopped on "timestep too small" at t = 0):

6. me5s back beside me5 (cmc short), cms on a strap fixed between a vdd and a
   vss strap at the slice's edge, shields kept: cms keeps 0.2 to 0.9 fF to
   each phase line; mean +13.4 mV, ripple 17.8 mV. A slow swing remained,
   from vbt, the error tail's bias, which took 2.7 fF per slice from p1k.
7. The CT error tail's switches on vbt (sp21, sq25, sp22) moved out of the
   logic rows, and vbe between rail tracks: mean +20.3 mV, ripple 11.3 mV.
   The output common mode now moved only while p2 was high: the refresh
   corrected each period what p2's falling edge put on cms.
8. sw2 and sw8 at L = 0.15 um, sd1 too: mean +22.3 mV, ripple 9.4 mV.
9. vbe decoupled to vdd by 2 pF (the refresh samples vbe on p1's fall, where
   p1k kicked it by 20 mV): mean +23.6 mV, ripple 9.3 mV. Kept for vbe's
   own sake.
10. vocm decoupled by 2 pF on the core (the pin moved +10 / -24 mV as p1
    fell): mean +20.4 mV, ripple 9.6 mV. Taken out again.
11. sd1 1.2 um wide: mean +13.3 mV, ripple 7.1 mV.
12. sd1 0.9 um: mean +16.2 mV, ripple 3.8 mV.
13. A 0.8 um dummy on each refresh capacitor's top plate, on p1kb: mean
    -44.7 mV, ripple 5.3 mV.
14. One dummy, sd2 (0.42 um), on crp's top plate only: mean -7.7 mV, ripple
    3.8 mV. Kept (commit 146d4ed).

With attempt 14 the loop bench reads -11.8 and -8.5 mV at ss_cold (commit
f1910ed, full- and quarter-rate) and -6.4 and -8.0 mV at ff_cold. Where the
outputs carry a differential signal the ripple is larger: the SC step bench
at tt reads 14.5 mV full-rate and 4.6 mV quarter-rate, and the outputs do not
settle within the windows (249.5 and 999.6 ns), because each p2 meets the
outputs with the refresh capacitors' bottom plates at vocm and kicks the
differential output by a share of vod, about 17 mV at tt for 0.8 V. That is
the topology's, not the drawing's: the fix is a refresh that meets the
outputs only while rst holds them together, in the controller and the
benches, not made. The rows missed stand in signoff/pending with their
figures.
