Crossings of the corners
========================

.. This file is written by tools/crossings.py (make crossings); edit that script, not this file.

The sign-off corners put the slow process at the bottom of the supply and the
fast process at the top. The specification's ranges also allow the opposite
pairings, a skewed process, and passives that move against the transistors.
Here each block's shortest benches, ``loop`` (open-loop gain, unity-gain
frequency, both phase margins) and ``step`` (settling, overshoot, settled
error), run once at each of these crossings, at both rates:

============  =======  ======  ===========  ========================
Crossing      Process  Supply  Temperature  Resistors and capacitors
============  =======  ======  ===========  ========================
ff_1v62_hot   ff       1.62 V  85 C         high
ss_1v98_cold  ss       1.98 V  -40 C        low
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
areas and estimated wire loads), simulated in ngspice 45 on 2026-12-25 16:41
UTC, commit 08018bd with uncommitted changes (netlist digest b402ba132100).
The command was ``make crossings``, which writes
``build/crossings/crossings.toml`` (``signoff/ilmota.toml`` with the crossings
added as corners) and runs for each crossing::

    signoff sim build/crossings/crossings.toml loop step --corner NAME -j 2 --out build/crossings/NAME

Each figure is held to the limit of its row in ``signoff/ilmota.limits.toml``
by signoff itself, and a miss is shown in bold. Rows with two figures give
full-rate first.

Results
-------

===================  ===============  =================  =================  =================  =================  =================  =================
Row                  Limit            ff_1v62_hot        ss_1v98_cold       sf_1v62_cold       sf_1v62_hot        fs_1v62_cold       fs_1v62_hot
===================  ===============  =================  =================  =================  =================  =================  =================
gain_full            at least 60 dB   79.27              84.49              79.84              80.93              83.06              82.45
gain_quarter         at least 60 dB   76.83              81.86              77.5               78.43              81.07              79.82
ugf_full             at least 60 MHz  88.59              119.2              113.2              82.51              147.3              87.15
ugf_quarter          at least 12 MHz  15.51              23.93              21.07              16.77              21.89              16.84
pm_dm_full           at least 55 deg  88.82              83.35              85.3               83.92              86.2               85.93
pm_dm_quarter        at least 55 deg  78.72              76.14              76.04              76.47              77.91              78.36
pm_cm_full           at least 50 deg  69.86              57.68              66.59              63.3               64.43              64.12
pm_cm_quarter        at least 50 deg  76.79              71.95              76.85              74.72              75.28              75.18
settle_full          at most 100 ns   54.66              32.25              36.78              45.41              41.29              48.94
settle_quarter       at most 400 ns   159.4              92.15              115.6              130                121.5              148.9
ovs_dm_full          at most 13.3 %   3.087e-07          7.278e-06          2.018e-07          1.421e-06          2.644e-06          3.084e-06
ovs_dm_quarter       at most 13.3 %   6.751e-06          3.582e-05          6.769e-06          9.071e-06          1.974e-05          8.377e-06
ovs_cm_full          at most 18.1 %   5.144              17.12              5.815              8.528              12.59              11.19
ovs_cm_quarter       at most 18.1 %   1.121              2.022              0.2621             1.044              1.283              1.033
function             at most 1 %      0.04716 / 0.05258  0.02626 / 0.03155  0.04655 / 0.04953  0.03953 / 0.04455  0.03339 / 0.03549  0.03356 / 0.03873
ocm_v, full-rate     (no row)         0.91534            0.88568            0.95982            0.95022            0.84774            0.84841
ocm_v, quarter-rate  (no row)         0.91575            0.88568            0.95982            0.95006            0.84746            0.84877
===================  ===============  =================  =================  =================  =================  =================  =================

Misses
------

Every row is met at every crossing.

Runs that did not finish
------------------------

Every run finished.