Saturation margins
==================

.. This file is written by tools/saturation.py (make saturation); edit that script, not this file.

Every transistor that amplifies or biases must stay in saturation at the
corners where headroom is tightest. This record gives VDS - VDSAT (for PMOS
the magnitudes) of each of them in millivolts, with the OTA's outputs held at
the common mode (0.9 V each) and at a full-scale step (0.5 and 1.3 V, vod =
+0.8 V and -0.8 V), at ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). A margin
below 50 mV is shown in bold and listed at the end. VDSAT is BSIM4's own
figure from the device models.

The figures come from the schematic (the xschem netlists with junction areas,
and estimated wire loads on the bias lines only, since the core's wiring comes
from its extraction), simulated in ngspice 45 by ``signoff sim`` on 2026-12-25
19:34 UTC, commit 85b87b0 with uncommitted changes (netlist digest
b402ba132100). The command was ``make saturation``, which runs::

    signoff sim build/saturation/saturation.toml saturation --corner ss_cold,ff_hot --at quarter=0,1 --at vod=0,0.8,-0.8 --schematic -j 2 --out build/saturation/run

on a configuration that ``tools/saturation.py`` writes under
``build/saturation/``. It includes ``signoff/ilmota.toml`` and adds one bench,
``bench/saturation.spice`` followed by a probe line for each device.

Bench
-----

The bench is the gain-of-two test network with its reset open and an ideal
servo on the OTA's inputs. The servo drives the input difference with vod -
(outp - outn) around the 1.0 V input common mode, so the OTA's own gain closes
the loop and holds the outputs within vod/A of the target. The CMFB sets the
output common mode as in operation. Every block of the IP stays transistors. A
case counts as held when vod is within 5 mV and the output common mode within
30 mV of its target.

=======  ============  ======  ========  ========  ====
Corner   Rate          vod     outp (V)  outn (V)  Held
=======  ============  ======  ========  ========  ====
ss_cold  full-rate     0       0.899     0.899     yes
ss_cold  full-rate     +0.8 V  1.299     0.499     yes
ss_cold  full-rate     -0.8 V  0.499     1.299     yes
ss_cold  quarter-rate  0       0.899     0.899     yes
ss_cold  quarter-rate  +0.8 V  1.299     0.499     yes
ss_cold  quarter-rate  -0.8 V  0.499     1.299     yes
ff_hot   full-rate     0       0.905     0.905     yes
ff_hot   full-rate     +0.8 V  1.305     0.506     yes
ff_hot   full-rate     -0.8 V  0.506     1.305     yes
ff_hot   quarter-rate  0       0.906     0.906     yes
ff_hot   quarter-rate  +0.8 V  1.306     0.506     yes
ff_hot   quarter-rate  -0.8 V  0.506     1.306     yes
=======  ============  ======  ========  ========  ====

Devices
-------

Judged are the slice's m and me devices, the bias slice's n and p devices (the
replicas and their cascodes) and the reference diode r0. At full-rate the
figure is the worst of the four slices, and at quarter-rate that of slice 0
and bias slice 0, the only ones enabled. The "step" column is the worse of the
two signs. The other transistors are switches, pulls and logic, which sit in
triode or off by design:

=====  ==========  =====  ==============================================================
Block  Devices     Count  Role
=====  ==========  =====  ==============================================================
slice  sp*         16     pass gates between the shared bias lines and the slice
slice  sq*         18     pulls that turn a disabled slice off
bias   r0s         1      the reference's enable switch
bias   r0q         1      the reference's power-down pull
bias   i*, o*      23     enable decode logic (inverters and the NOR gate)
bias   l*          6      power-down pulls on the shared bias lines
bias   k*          4      start-up pull on vbp and the starved inverter that releases it
bias   s*          14     pass gates between the slice's replicas and the shared lines
bias   q*          12     pulls that turn a disabled bias slice off
core   rstp, rstn  2      reset inverter
core   e*          4      reset equalisers
core   d*          4      power-down pulls on the shared nodes
=====  ==========  =====  ==============================================================

Full-rate
---------

==========  ====================  =============  ===================  ============
Device      ss_cold, common mode  ss_cold, step  ff_hot, common mode  ff_hot, step
==========  ====================  =============  ===================  ============
slice m1a   972                   971            1001                 999
slice m1b   972                   971            1001                 999
slice m0    119                   119            137                  137
slice m3a   96                    95             230                  228
slice m3b   96                    95             230                  228
slice m4a   357                   333            595                  567
slice m4b   357                   333            595                  567
slice m5a   438                   417            202                  177
slice m5b   438                   417            202                  177
slice m6a   99                    99             101                  101
slice m6b   99                    99             101                  101
slice m7a   221                   221            269                  269
slice m7b   221                   221            269                  269
slice m8a   833                   423            810                  397
slice m8b   833                   423            810                  397
slice m9a   573                   173            890                  492
slice m9b   573                   173            890                  492
slice me1   143                   143            567                  567
slice me2   142                   142            579                  579
slice me0   83                    83             128                  128
slice me3   1103                  1103           868                  868
slice me4   1103                  1103           865                  865
slice me5   716                   716            1132                 1132
slice me6   218                   218            269                  269
slice me6c  365                   365            137                  137
bias n1     112                   112            569                  569
bias n2     89                    89             534                  534
bias n3     305                   305            844                  844
bias p1     117                   117            229                  229
bias p1c    941                   941            586                  586
bias p2     1053                  1053           850                  850
bias p3     1047                  1047           789                  789
bias p4     94                    94             220                  220
bias p4c    307                   307            488                  488
bias p5     256                   256            535                  535
bias p6     102                   102            243                  243
bias p6c    516                   516            741                  741
bias n4c    489                   489            317                  317
bias n4     101                   101            105                  105
bias n5     706                   706            581                  581
bias n6c    442                   442            259                  259
bias n6     100                   100            109                  109
bias r0     664                   664            518                  518
==========  ====================  =============  ===================  ============

Quarter-rate
------------

==========  ====================  =============  ===================  ============
Device      ss_cold, common mode  ss_cold, step  ff_hot, common mode  ff_hot, step
==========  ====================  =============  ===================  ============
slice m1a   972                   970            1003                 1000
slice m1b   972                   970            1003                 1000
slice m0    119                   119            138                  138
slice m3a   96                    95             230                  227
slice m3b   96                    95             230                  227
slice m4a   357                   327            598                  563
slice m4b   357                   327            598                  563
slice m5a   438                   410            205                  171
slice m5b   438                   410            205                  171
slice m6a   99                    99             100                  99
slice m6b   99                    99             100                  99
slice m7a   221                   221            267                  266
slice m7b   221                   221            267                  266
slice m8a   833                   420            811                  394
slice m8b   833                   420            811                  394
slice m9a   573                   173            891                  492
slice m9b   573                   173            891                  492
slice me1   143                   143            568                  568
slice me2   142                   142            580                  580
slice me0   83                    83             129                  129
slice me3   1103                  1103           867                  867
slice me4   1103                  1103           865                  865
slice me5   716                   716            1134                 1134
slice me6   218                   218            266                  266
slice me6c  365                   365            140                  140
bias n1     112                   112            572                  572
bias n2     89                    89             538                  538
bias n3     305                   305            845                  845
bias p1     117                   117            229                  229
bias p1c    941                   941            587                  587
bias p2     1053                  1053           850                  850
bias p3     1047                  1047           789                  789
bias p4     94                    94             220                  220
bias p4c    307                   307            493                  493
bias p5     256                   256            542                  542
bias p6     102                   102            243                  243
bias p6c    516                   516            744                  744
bias n4c    489                   489            319                  319
bias n4     101                   101            103                  103
bias n5     706                   706            580                  580
bias n6c    442                   442            260                  260
bias n6     100                   100            108                  108
bias r0     664                   664            518                  518
==========  ====================  =============  ===================  ============

Below 50 mV
-----------

No device is below 50 mV in any case.