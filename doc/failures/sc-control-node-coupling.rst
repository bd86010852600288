SC mode's output common mode off by the control node's coupling
===============================================================

The SC mode's first drawn version (commit 45431a2) held the output common
mode 10.8 mV above vocm at tt, full-rate, in the loop bench's refreshed
transient on the extracted core (``ocm_refreshed`` 0.9108 V), and 15.4 mV at
ff_cold, quarter-rate, against the 10 mV of rows ocm_corners and
ocm_corners_sc. The schematic core, in the same transient at tt, read
-3.2 mV, and the operating point with the bench's DC closure of the control
nodes read 2.7 mV on both. The error came with the drawing.

Cause: the control node cms ran from me5s, which sat beside me5 in the
error pair's row, up through the channels of the SC mode's gating logic to
the switches and capacitors. The extraction gave it 1.6 fF to p1kb, 1.0 fF
to p2kb and 1.0 fF to p2k, among others, against 2 x 40 fF of sense
capacitance. The phase edges couple charge onto cms while the switches on
it are part way open, and the refresh settles with that charge in it.
Deleting the extracted coupling capacitors of cms from the netlist (a test
deck, not a design) brought the error at tt to 5.1 mV.

Attempts, loop bench at tt, 1.8 V, full-rate, extracted core:

1. me5s moved into the PMOS switch row beside the sense capacitors, so cms
   stays within the SC rows and cmc, the CMFB diode's node, makes the long
   run down: 0.8 mV (``ocm_refreshed`` 0.9008 V). Kept at first (commit
   f7012fa), then undone: cmc took the phase lines' coupling instead, and
   the refresh left a 78 mV ripple (note "SC mode's refresh ripple on the
   drawn core").
2. In addition, the channels above both SC switch rows ordered with cms
   between two rail tracks as shields: 6.6 mV. The shields put 14 fF from
   cms to each rail, and p2k and p2kb kept 1.2 and 1.8 fF through the
   switches' own terminals; not kept then, and part of the final fix.

With attempt 1 alone (``signoff sim signoff/ilmota.toml loop --corner C --at
sc=1`` before the commit that carries it): ff_cold 3.6 mV full-rate and
4.4 mV quarter-rate; tt at 1.5 V -5.9 mV. The 1.5 V and ff_cold transients
stopped on "timestep too small" with trapezoidal integration and run with
Gear, which the loop bench now sets for that transient.
