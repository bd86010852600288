Slice currents, schematic and extracted
=======================================

.. This file is written by tools/slice_currents.py (make slice_currents); edit that script, not this file.

The extracted core should carry the same bias currents as the schematic, so
that a figure from one can be read against the other. This record gives the
drain current of every amplifier transistor of slice 0 (the m and me devices)
at the loop bench's operating point, in CT mode at full-rate, once with the
core as schematic and once as extracted layout. The corners are tt (tt, 1.8 V,
27 C), tt_1v62_cold (tt, 1.62 V, -40 C) and sf_1v62_cold (sf, 1.62 V, -40 C).
The last is a crossing as the record "Crossings of the corners" defines it,
and tt_1v62_cold is the typical process at that crossing's supply and
temperature. All of them keep typical resistors and capacitors. The aim is a
difference within 1 %. A difference beyond it is shown in bold and listed at
the end.

The runs were made in ngspice 45 by ``signoff sim`` on 2026-12-26 09:18 UTC,
commit 5c0f533 (netlist digest b17af85c4dbd). The command was ``make
slice_currents``, which extracts the core with ``signoff extract
signoff/ilmota.toml ilmota_core`` and then runs, once with ``--schematic`` and
once without (the bench ``currents_extracted`` in place of
``currents_schematic``)::

    signoff sim build/slice_currents/slice_currents.toml currents_schematic --corner tt,tt_1v62_cold,sf_1v62_cold --at quarter=0 --at sc=0 --schematic -j 2 --out build/slice_currents/schematic

Both decks are ``bench/loop.spice`` up to its control block, followed by an
operating point and one print for each current. The bias block is schematic in
both runs. In the extracted core a device is cut into fingers, which are found
by their terminals (drain and source either way round) and length and added
up. Their total width must equal the schematic's width times its copies, or
the record stops. BSIM4's id in ngspice is the current of the channel
whichever way the finger is drawn, and on the schematic it includes the copies
(m). A device that carries less than 1 nA in both runs shows "off" instead of
a difference. Off at this operating point in both runs: me5s. Currents are in
microamperes and W/L in micrometres. "Fingers" is the count in the extracted
core, and the difference is extracted minus schematic, in percent of the
schematic.

tt (tt, 1.8 V, 27 C)
--------------------

======  =============  =======  ==============  ==============  ==============
Device  W/L x m        Fingers  Schematic (uA)  Extracted (uA)  Difference (%)
======  =============  =======  ==============  ==============  ==============
m1a     2.23/2.5 x 4   4        16.951          16.961          +0.06
m1b     2.23/2.5 x 4   4        16.951          16.961          +0.06
m0      7/2 x 14       14       33.903          33.923          +0.06
m3a     3/4 x 16       16       38.618          38.677          +0.15
m3b     3/4 x 16       16       38.618          38.677          +0.15
m4a     1.33/0.18 x 9  9        21.667          21.716          +0.23
m4b     1.33/0.18 x 9  9        21.667          21.716          +0.23
m5a     1/0.5 x 14     14       21.667          21.716          +0.23
m5b     1/0.5 x 14     14       21.667          21.716          +0.23
m6a     0.94/4 x 7     7        16.884          16.911          +0.16
m6b     0.94/4 x 7     7        16.884          16.911          +0.16
m7a     1.3/1 x 2      2        4.783           4.805           +0.47
m7b     1.3/1 x 2      2        4.783           4.805           +0.47
m8a     2.4/0.15 x 4   4        107.933         108.652         +0.67
m8b     2.4/0.15 x 4   4        107.933         108.652         +0.67
m9a     1.27/0.5 x 44  44       107.933         108.652         +0.67
m9b     1.27/0.5 x 44  44       107.933         108.652         +0.67
me1     4/1 x 1        1        4.861           4.844           -0.35
me2     4/1 x 1        1        4.790           4.812           +0.46
me0     7/2 x 4        4        9.651           9.656           +0.05
me3     3.5/0.8 x 1    1        4.861           4.844           -0.35
me4     3.5/0.8 x 1    1        4.790           4.812           +0.46
me5     3.5/0.8 x 1    1        4.781           4.803           +0.46
me6     1.3/1 x 2      2        4.781           4.803           +0.46
me6c    1/0.5 x 3      3        4.781           4.803           +0.46
me5s    4/1 x 4        4        0.000           0.000           off
======  =============  =======  ==============  ==============  ==============

The outputs sit at outp 0.9009 V and outn 0.9009 V on the schematic, outp
0.9004 V and outn 0.9004 V extracted.

tt_1v62_cold (tt, 1.62 V, -40 C)
--------------------------------

======  =============  =======  ==============  ==============  ==============
Device  W/L x m        Fingers  Schematic (uA)  Extracted (uA)  Difference (%)
======  =============  =======  ==============  ==============  ==============
m1a     2.23/2.5 x 4   4        15.922          15.933          +0.07
m1b     2.23/2.5 x 4   4        15.922          15.933          +0.07
m0      7/2 x 14       14       31.845          31.866          +0.07
m3a     3/4 x 16       16       36.099          36.159          +0.17
m3b     3/4 x 16       16       36.099          36.159          +0.17
m4a     1.33/0.18 x 9  9        20.176          20.226          +0.25
m4b     1.33/0.18 x 9  9        20.176          20.226          +0.25
m5a     1/0.5 x 14     14       20.176          20.226          +0.25
m5b     1/0.5 x 14     14       20.176          20.226          +0.25
m6a     0.94/4 x 7     7        15.781          15.810          +0.18
m6b     0.94/4 x 7     7        15.781          15.810          +0.18
m7a     1.3/1 x 2      2        4.396           4.417           +0.48
m7b     1.3/1 x 2      2        4.396           4.417           +0.48
m8a     2.4/0.15 x 4   4        99.996          100.717         +0.72
m8b     2.4/0.15 x 4   4        99.996          100.717         +0.72
m9a     1.27/0.5 x 44  44       99.996          100.717         +0.72
m9b     1.27/0.5 x 44  44       99.996          100.717         +0.72
me1     4/1 x 1        1        4.572           4.556           -0.36
me2     4/1 x 1        1        4.452           4.474           +0.49
me0     7/2 x 4        4        9.025           9.030           +0.06
me3     3.5/0.8 x 1    1        4.572           4.556           -0.36
me4     3.5/0.8 x 1    1        4.452           4.474           +0.49
me5     3.5/0.8 x 1    1        4.394           4.415           +0.48
me6     1.3/1 x 2      2        4.394           4.415           +0.48
me6c    1/0.5 x 3      3        4.394           4.415           +0.48
me5s    4/1 x 4        4        0.000           0.000           off
======  =============  =======  ==============  ==============  ==============

The outputs sit at outp 0.9015 V and outn 0.9015 V on the schematic, outp
0.9010 V and outn 0.9010 V extracted.

sf_1v62_cold (sf, 1.62 V, -40 C)
--------------------------------

======  =============  =======  ==============  ==============  ==============
Device  W/L x m        Fingers  Schematic (uA)  Extracted (uA)  Difference (%)
======  =============  =======  ==============  ==============  ==============
m1a     2.23/2.5 x 4   4        15.864          15.874          +0.07
m1b     2.23/2.5 x 4   4        15.864          15.874          +0.07
m0      7/2 x 14       14       31.727          31.748          +0.07
m3a     3/4 x 16       16       35.678          35.738          +0.17
m3b     3/4 x 16       16       35.678          35.738          +0.17
m4a     1.33/0.18 x 9  9        19.815          19.864          +0.25
m4b     1.33/0.18 x 9  9        19.815          19.864          +0.25
m5a     1/0.5 x 14     14       19.815          19.864          +0.25
m5b     1/0.5 x 14     14       19.815          19.864          +0.25
m6a     0.94/4 x 7     7        15.593          15.621          +0.18
m6b     0.94/4 x 7     7        15.593          15.621          +0.18
m7a     1.3/1 x 2      2        4.222           4.243           +0.50
m7b     1.3/1 x 2      2        4.222           4.243           +0.50
m8a     2.4/0.15 x 4   4        99.012          99.723          +0.72
m8b     2.4/0.15 x 4   4        99.012          99.723          +0.72
m9a     1.27/0.5 x 44  44       99.012          99.723          +0.72
m9b     1.27/0.5 x 44  44       99.012          99.723          +0.72
me1     4/1 x 1        1        4.727           4.711           -0.34
me2     4/1 x 1        1        4.277           4.299           +0.50
me0     7/2 x 4        4        9.005           9.010           +0.06
me3     3.5/0.8 x 1    1        4.727           4.711           -0.34
me4     3.5/0.8 x 1    1        4.277           4.299           +0.50
me5     3.5/0.8 x 1    1        4.222           4.243           +0.50
me6     1.3/1 x 2      2        4.222           4.243           +0.50
me6c    1/0.5 x 3      3        4.222           4.243           +0.50
me5s    4/1 x 4        4        0.000           0.000           off
======  =============  =======  ==============  ==============  ==============

The outputs sit at outp 0.9057 V and outn 0.9057 V on the schematic, outp
0.9052 V and outn 0.9052 V extracted.

Beyond 1 %
----------

Every device that conducts is within 1 % at every corner.