Nodes left floating in power-down
=================================

The first circuit pulled every gate to its off rail in power-down but left
the nodes between two off devices alone: sa and sb under the fold cascodes,
xe6 under the CMFB diode's cascode, and in each bias branch the nodes between
a source and its cascode (xp1, xp4 to xp6, xn4, xn6). They were kicked up to
0.17 V past the rails at the pd edge and drifted back at a few mV/us, so 36
nodes were still more than 50 mV from a rail 5 us after pd (tt).

Fix: a minimum-size pull on each of them (sq17 to sq19 in the slice, q14 to
q18 in each bias branch), and one on the NOR's inner node in the decode,
which floats when pd and quarter are both high. The row pd_float holds the
largest distance of any node of the core and bias from its rail, 1 us after
pd rises, to 50 mV at every corner.
