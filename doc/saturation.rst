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
from its extraction), simulated in ngspice 45 by ``signoff sim`` on 2026-12-26
10:13 UTC, commit 6e3b844 (netlist digest 1bbf3bc002cc). The command was
``make saturation``, which runs::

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
ss_cold  full-rate     +0.8 V  1.302     0.502     yes
ss_cold  full-rate     -0.8 V  0.502     1.302     yes
ss_cold  quarter-rate  0       0.899     0.899     yes
ss_cold  quarter-rate  +0.8 V  1.302     0.502     yes
ss_cold  quarter-rate  -0.8 V  0.502     1.302     yes
ff_hot   full-rate     0       0.904     0.904     yes
ff_hot   full-rate     +0.8 V  1.306     0.506     yes
ff_hot   full-rate     -0.8 V  0.506     1.306     yes
ff_hot   quarter-rate  0       0.905     0.905     yes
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
slice  sp*         18     pass gates between the shared bias lines and the slice
slice  sq*         24     pulls that turn a disabled slice off
slice  sw*         13     SC mode's switches on the sense and refresh capacitors
slice  sd*         2      SC mode's dummy switch on the control node
slice  g*          14     mode decode logic
slice  h*          21     gating of the refresh phases
bias   r0s         1      the reference's enable switch
bias   r0q         1      the reference's power-down pull
bias   i*, o*      23     enable decode logic (inverters and the NOR gate)
bias   l*          7      power-down pulls on the shared bias lines
bias   k*          4      start-up pull on vbp and the starved inverter that releases it
bias   s*          16     pass gates between the slice's replicas and the shared lines
bias   q*          13     pulls that turn a disabled bias slice off
core   ctp, ctn    2      inverter for the CT sense network's cut
core   csw*, csp*  4      CT sense network's cut (transmission gates)
core   csq         1      SC mode's pull on the sense node
core   rstp, rstn  2      reset inverter
core   e*          4      reset equalisers
core   d*          4      power-down pulls on the shared nodes
=====  ==========  =====  ==============================================================

Full-rate
---------

==========  ====================  =============  ===================  ============
Device      ss_cold, common mode  ss_cold, step  ff_hot, common mode  ff_hot, step
==========  ====================  =============  ===================  ============
slice m1a   980                   979            1006                 1004
slice m1b   980                   979            1006                 1004
slice m0    112                   112            131                  131
slice m3a   96                    95             230                  228
slice m3b   96                    95             230                  228
slice m4a   360                   337            597                  570
slice m4b   360                   337            597                  570
slice m5a   443                   422            201                  177
slice m5b   443                   422            201                  177
slice m6a   98                    98             100                  99
slice m6b   98                    98             100                  99
slice m7a   220                   219            268                  267
slice m7b   220                   219            268                  267
slice m8a   833                   427            809                  398
slice m8b   833                   427            809                  398
slice m9a   575                   172            891                  491
slice m9b   575                   172            891                  491
slice me1   144                   144            569                  568
slice me2   143                   143            578                  578
slice me0   84                    84             127                  127
slice me3   1102                  1102           867                  867
slice me4   1103                  1103           866                  866
slice me5   716                   716            1132                 1132
slice me6   218                   218            265                  265
slice me6c  368                   368            139                  139
slice me5s  829                   829            1271                 1271
bias n1     115                   115            570                  570
bias n2     89                    89             539                  539
bias n3     306                   306            846                  846
bias n7     328                   328            861                  861
bias p1     117                   117            229                  229
bias p1c    942                   942            586                  586
bias p2     1057                  1057           846                  846
bias p3     1049                  1049           787                  787
bias p7     1087                  1087           840                  840
bias p4     93                    93             220                  220
bias p4c    310                   310            491                  491
bias p5     256                   256            543                  543
bias p6     102                   102            243                  243
bias p6c    520                   520            741                  741
bias n4c    493                   493            315                  315
bias n4     100                   100            103                  103
bias n5     712                   712            574                  574
bias n6c    441                   441            261                  261
bias n6     101                   101            107                  107
bias r0     667                   667            515                  515
==========  ====================  =============  ===================  ============

Quarter-rate
------------

==========  ====================  =============  ===================  ============
Device      ss_cold, common mode  ss_cold, step  ff_hot, common mode  ff_hot, step
==========  ====================  =============  ===================  ============
slice m1a   980                   979            1008                 1005
slice m1b   980                   979            1008                 1005
slice m0    112                   112            133                  133
slice m3a   96                    94             230                  228
slice m3b   96                    94             230                  228
slice m4a   360                   334            600                  570
slice m4b   360                   334            600                  570
slice m5a   443                   419            204                  176
slice m5b   443                   419            204                  176
slice m6a   98                    98             98                   98
slice m6b   98                    98             98                   98
slice m7a   220                   219            265                  265
slice m7b   220                   219            265                  265
slice m8a   833                   426            810                  396
slice m8b   833                   426            810                  396
slice m9a   575                   172            891                  491
slice m9b   575                   172            891                  491
slice me1   144                   144            569                  569
slice me2   143                   143            580                  580
slice me0   84                    84             129                  129
slice me3   1102                  1102           867                  867
slice me4   1103                  1103           865                  865
slice me5   716                   716            1134                 1134
slice me6   218                   218            263                  263
slice me6c  368                   368            141                  141
slice me5s  829                   829            1272                 1272
bias n1     115                   115            572                  572
bias n2     89                    89             542                  542
bias n3     306                   306            847                  847
bias n7     328                   328            861                  861
bias p1     117                   117            229                  229
bias p1c    942                   942            586                  586
bias p2     1057                  1057           845                  845
bias p3     1049                  1049           787                  787
bias p7     1087                  1087           840                  840
bias p4     93                    93             220                  220
bias p4c    310                   310            496                  496
bias p5     256                   256            549                  549
bias p6     102                   102            243                  243
bias p6c    520                   520            745                  745
bias n4c    493                   493            316                  316
bias n4     100                   100            102                  102
bias n5     712                   712            573                  573
bias n6c    441                   441            261                  261
bias n6     101                   101            106                  106
bias r0     667                   667            515                  515
==========  ====================  =============  ===================  ============

Below 50 mV
-----------

No device is below 50 mV in any case.