Crossings of the corners
========================

.. This file is written by tools/crossings.py (make crossings); edit that script, not this file.

The sign-off corners put the slow process at the bottom of the supply and the
fast process at the top. The specification's ranges also allow the opposite
pairings, a skewed process, and passives that move against the transistors.
Here each block's shortest benches, ``loop`` (open-loop gain, unity-gain
frequency, both phase margins) and ``step`` (settling, overshoot, settled
error), run once at each of these crossings, at both rates, and the loop bench
again in SC mode for the SC mode's rows:

============  =======  ======  ===========  ========================
Crossing      Process  Supply  Temperature  Resistors and capacitors
============  =======  ======  ===========  ========================
sf_1v62_cold  sf       1.62 V  -40 C        typical
sf_1v62_hot   sf       1.62 V  85 C         typical
fs_1v62_cold  fs       1.62 V  -40 C        typical
fs_1v62_hot   fs       1.62 V  85 C         typical
============  =======  ======  ===========  ========================

Slow transistors go with low resistors and capacitors and fast ones with high
ones, the pairing that the sign-off corners do not cover. The skewed processes
keep typical passives.

The figures come from the extracted layout of ilmota_core (Magic, capacitance
only) with the rest as schematic (the bias's xschem netlist with junction
areas and estimated wire loads), simulated in ngspice 45 on 2026-12-26 08:14
UTC, commit 7d6b0cc (netlist digest cb46c230b108). The command was ``python3
tools/crossings.py --crossing sf_1v62_cold --crossing sf_1v62_hot --crossing
fs_1v62_cold --crossing fs_1v62_hot --bench loop --at sc=0``, limited to
``loop`` with sc=0 for every run, so rows of other rates or modes are left
out, which writes ``build/crossings/crossings.toml`` (``signoff/ilmota.toml``
with the crossings added as corners) and runs for each crossing (SUPPLY, where
it appears, is the crossing's own supply)::

    signoff sim build/crossings/crossings.toml loop --corner NAME --at sc=0 --at vdd=SUPPLY -j 2 --out build/crossings/NAME

Each figure is held to the limit of its row in ``signoff/ilmota.limits.toml``
by signoff itself, and a miss is shown in bold. Rows with two figures give
full-rate first. The last lines give the output common mode at the loop
bench's operating point (in SC mode, averaged over the last refresh period of
a transient from it), to be read against vocm, 0.9 V.

Results
-------

============================  ===============  =============  =============  =============  =============
Row                           Limit            sf_1v62_cold   sf_1v62_hot    fs_1v62_cold   fs_1v62_hot
============================  ===============  =============  =============  =============  =============
gain_full                     at least 60 dB   80.4           81.44          83.97          83.15
gain_quarter                  at least 60 dB   79.25          80.12          83.12          81.45
ugf_full                      at least 60 MHz  121.4          87.61          160.9          88.64
ugf_quarter                   at least 12 MHz  23.32          18.45          23.6           18.31
pm_dm_full                    at least 55 deg  88.8           87.45          86.87          87.51
pm_dm_quarter                 at least 55 deg  82.72          82.71          82.09          82.76
pm_cm_full                    at least 50 deg  63.07          62.48          56.5           57.48
pm_cm_quarter                 at least 50 deg  77.11          76.84          74.94          75.05
ocm_corners                   at most 10 mV    5.221 / 5.221  4.066 / 3.888  2.421 / 2.421  4.823 / 4.461
ocm_v, full-rate, CT mode     (0.9 V)          0.90522        0.90406        0.89758        0.89518
ocm_v, quarter-rate, CT mode  (0.9 V)          0.90522        0.90389        0.89758        0.89554
============================  ===============  =============  =============  =============  =============

Misses
------

Every row is met at every crossing.

Runs that did not finish
------------------------

Every run finished.