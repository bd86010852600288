Supply floor
============

.. This file is written by tools/supply_floor.py (make supply_floor); edit that script, not this file.

The SC CMFB mode exists to run the OTA below the specification's 1.62 V. This
record finds, for each CMFB mode, the lowest supply at which the full-rate
amplifier still meets three limits of the specification at the slow process
and -40 C (corner ``ss_cold``, resistors and capacitors high), where headroom
is least: settling of a 0.8 V step to 0.1 % within 100 ns, DC gain of at least
60 dB, and the output common mode within 30 mV of vocm. The project's 10 mV
figure for the common mode is shown beside them but does not set the floor.

The supply falls from 1.62 V in 20 mV steps through the benches' ``vdd``
parameter (``--at vdd=...``), two supplies to a ``signoff sim`` run. A mode's
descent stops one step below the first supply that fails, or after 17
supplies. The floor is the lowest supply at which every limit holds there and
at every supply above it. The command is ``make supply_floor``
(``tools/supply_floor.py``; ``--mode ct`` or ``--mode sc`` runs one mode and
keeps the other's section, and ``--top`` and ``--count`` start lower or stop
sooner). Unity-gain frequency and both phase margins are shown for reference
and do not set the floor.

CT CMFB mode (sc = 0)
---------------------

.. section ct: rewritten by tools/supply_floor.py --mode ct

The descent starts at 1.62 V. Benches ``loop`` and ``step`` run at full-rate.
The common mode comes from the loop bench's operating point. The figures come
from the extracted layout of ilmota_core (Magic, capacitance only) with the
rest as schematic (the bias's xschem netlist with junction areas and estimated
wire loads), simulated in ngspice 45 on 2026-12-26 09:07 UTC, commit 936dd1d
(netlist digest b17af85c4dbd). The runs took 7.3 min in all and were::

    signoff sim signoff/ilmota.toml loop step --corner ss_cold --at quarter=0 --at sc=0 --at vdd=1.62,1.60 -j 2 --out build/supply_floor/ct_1.62

The CT CMFB mode holds at every supply run, down to **1.60 V**, where the
descent reached its count of 2 supplies. The floor is 1.60 V or lower, since
no lower supply was run. The output common mode stays within the project's 10
mV down to 1.60 V.

==========  =============  =========  ==============  =========  ===========  ===========  =======
Supply (V)  Settling (ns)  Gain (dB)  ocm error (mV)  UGF (MHz)  pm_dm (deg)  pm_cm (deg)  Verdict
==========  =============  =========  ==============  =========  ===========  ===========  =======
1.62        47.7           83.5       1.2             141.3      89.1         64.9         holds
1.60        50.3           83.9       1.6             120.9      87.3         64.8         holds
==========  =============  =========  ==============  =========  ===========  ===========  =======

.. end of section ct

SC CMFB mode (sc = 1)
---------------------

.. section sc: rewritten by tools/supply_floor.py --mode sc

The descent starts at 1.62 V. Benches ``loop`` and ``step_sc`` run at
full-rate. The common mode comes from the step bench's settled output,
averaged over a refresh period. The figures come from the extracted layout of
ilmota_core (Magic, capacitance only) with the rest as schematic (the bias's
xschem netlist with junction areas and estimated wire loads), simulated in
ngspice 45 on 2026-12-26 09:02 UTC, commit cb890bf (netlist digest
b17af85c4dbd). The runs took 4.9 min in all and were::

    signoff sim signoff/ilmota.toml loop step_sc --corner ss_cold --at quarter=0 --at sc=1 --at vdd=1.62 -j 2 --out build/supply_floor/sc_1.62

No supply held in SC CMFB mode, not even 1.62 V. The output common mode stays
within the project's 10 mV down to 1.62 V.

==========  =============  =========  ==============  =========  ===========  ===========  =======
Supply (V)  Settling (ns)  Gain (dB)  ocm error (mV)  UGF (MHz)  pm_dm (deg)  pm_cm (deg)  Verdict
==========  =============  =========  ==============  =========  ===========  ===========  =======
1.62        **249.6**      84.0       4.9             141.2      89.0         76.5         fails
==========  =============  =========  ==============  =========  ===========  ===========  =======

.. end of section sc
