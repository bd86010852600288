Supply short in the SC mode's slice logic
=========================================

The first drawn version of the SC mode's slice logic failed three rows at
tt on the extracted core: 137 uA from vdd in power-down (``pd_current``,
2 uA allowed), a quarter-rate current 26 % off a quarter of full-rate
(``quarter_current``) and a node 370 mV from its rail in power-down
(``pd_float``).

The cause was the NOR gate that makes ``ct``, the CT mode's enable, from
``enb`` and ``sc``. The node between its two series PMOS devices had a pull
to vss drawn as a PMOS gated by ``enb``. That pull conducts while ``enb`` is
low, which is exactly when the upper PMOS of the pair conducts too, so it
joined vdd to vss through two small devices. The pull is now an NMOS
(``g8``) gated by ``enb``, so it holds the node at vss only while the upper
PMOS is off.

With the fix the power-down current is 0.006 uA at tt in both rates, the
quarter-rate current is within 0.003 % of a quarter of full-rate, and every
node sits within 0.002 mV of a rail 1 us after pd rises (runs of
``signoff sim signoff/ilmota.toml power``, ``ranges`` and ``pdfloat`` at tt
on commit 45431a2, extracted core).
