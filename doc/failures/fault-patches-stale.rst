Planted faults that no longer applied
=====================================

Two of the planted faults, ``cc_half_size`` and ``cmfb_inputs_swapped``, no
longer applied to the tree (``patch --dry-run -p1``, run by hand on every
patch in tests/faults on 2026-12-26): later commits had changed the lines
that their hunks carry as context, the comment above the Miller capacitors
(the nulling resistor's new size) and the error pair's lines in
``xschem/make_schematics.py``. The sign-off's faults check would have failed
on them, since a fault that cannot be planted is not caught.

Fix: both patches made again against the tree as it stands, with the same
slip and the same first lines; the other four patches applied. No whole run
has judged them since. Each was run once by hand in a patched copy, at tt,
extracted core: with ``cc_half_size`` the loop bench reads the full-rate CM
phase margin at 37.0 deg (row pm_cm_full, at least 50), with
``cmfb_inputs_swapped`` the wake bench reads the output common mode 889 mV
from vocm (row startup, at most 30).
