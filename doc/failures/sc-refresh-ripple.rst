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

Not met. The rows that the ripple and the unsettled differential output miss
in SC mode stand in signoff/pending with their figures. What the slice needs
is a drawing of the SC network by hand rather than by the channel router:
the phase lines and their complements routed as adjacent pairs, away from
cms and cmc, with both nodes shielded over their whole run.
