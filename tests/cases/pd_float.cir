Nodes inside and outside an instance, ASCII raw file for the power-down reader
* tests/test_pdfloat.py runs this deck with ngspice and reads the pd_float.raw it writes.
*
* At the end, inside xdut: n1 0.42 V, x1.c 1.65 V, neg -0.1 V; outputs outp 0.02 V,
* outn 1.79 V. Outside: mid 0.9 V, which the reader must leave out.
.subckt leaf vdd vss
r1 vdd c 1.5k
r2 c vss 16.5k
.ends
.subckt amp vdd vss outp outn pd
r1 vdd n1 13.8k
r2 n1 vss 4.2k
x1 vdd vss leaf
vneg neg vss -0.1
rneg neg vss 1k
r3 vdd outp 89k
r4 outp vss 1k
r5 vdd outn 1k
r6 outn vss 179k
rpd pd vss 1meg
.ends
vdd vdd 0 1.8
vpd pd 0 pwl(0 0 2n 0 3n 1.8)
rmid1 vdd mid 1k
rmid2 mid 0 1k
xdut vdd 0 outp outn pd amp
.tran 1n 10n 8n 1n
.control
set filetype=ascii
run
write pd_float.raw
.endc
.end
