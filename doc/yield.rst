Mismatch yield
==============

.. This file is written by tools/mc_yield.py (make yield); edit that script, not this file.

The specification asks for the mismatch runs at the bottom of the supply,
where headroom is smallest: 1.62 V, slow process, -40 C (corner ``ss_cold``).
This record runs 200 mismatch samples per rate there, more than the rows
``mc_yield`` and ``offset_sigma`` (40 samples in sign-off), through the ``mc``
bench (the loop bench on one mismatch sample). A sample passes when its DC
gain is at least 60 dB, both phase margins meet their limits (55 deg
differential, 50 deg common mode) and the output common mode lies within 30 mV
of vocm. The offset is the input difference at the bench's operating point,
where a DC feedback closes the differential loop at unity gain.

The figures come from the schematic (the xschem netlists with junction areas
and estimated wire loads), simulated in ngspice 45 on 2026-12-25 15:21 UTC,
commit 897cc69 (netlist digest a9a20473da5f), with signoff's fixed seeds. The
command was ``make yield YIELD_SAMPLES=200``, which runs::

    signoff sim signoff/ilmota.toml mc --corner ss_cold --samples 200 -j 3 --out build/yield/run

It took 21.4 min, 3.2 s per sample with 3 runs in parallel.

Results
-------

Yield and offset sigma are signoff's statistics for the two rows
(``mc_yield``: met on the schematic; ``offset_sigma``: met on the schematic).
The output common-mode error is the sample's output common mode less vocm.

============  ==========  =====  =================  ====================  ===================  ====================
Rate          Passed      Yield  Offset sigma (mV)  Worst ocm error (mV)  Mean ocm error (mV)  Sigma ocm error (mV)
============  ==========  =====  =================  ====================  ===================  ====================
full-rate     200 of 200  1.000  0.99               16.5                  -0.7                 4.9
quarter-rate  198 of 200  0.990  1.78               32.8                  -1.3                 11.0
============  ==========  =====  =================  ====================  ===================  ====================

Failing samples
---------------

============  ======  =========  ===========  ===========  ==============  ===========
Rate          Sample  Gain (dB)  pm_dm (deg)  pm_cm (deg)  ocm error (mV)  Offset (mV)
============  ======  =========  ===========  ===========  ==============  ===========
quarter-rate  45      82.1       76.6         74.7         31.2            1.30
quarter-rate  99      82.2       78.1         78.3         32.8            0.02
============  ======  =========  ===========  ===========  ==============  ===========

Samples that did not finish
---------------------------

Every sample finished.