* ilmota saturation bench: the outputs held at a set differential level by a DC servo
.include ../spice/ilmota.spice
.include network.spice
.include phases.spice
.param vdd=1.8 quarter=0 sc=0 t_phases=0 t_pre=160n vod=0

* supplies, pins and sources (200 Ohm source impedance, 1 kOhm on vocm)
vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd 0 0
vquarter quarter 0 {quarter*vdd}
vrst rst 0 0
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k
vvcmi vcmi 0 1.0
vsrcp srcp_src 0 0
vsrcn srcn_src 0 0
rsrcp srcp_src srcp 200
rsrcn srcn_src srcn 200

xref vdd vgen 0 ibias pd benchref
xnet vdd 0 srcp srcn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota

* DC servo. An ideal source drives the input difference with the error between vod and
* outp - outn, so the OTA's own gain holds the outputs within vod/A of the target, with the
* input common mode at vcmi. Reset stays open and the network only loads the nodes.
vtarget target 0 {vod}
bservop inp 0 v = v(vcmi) + 0.5*(v(target) - v(outp) + v(outn))
bservon inn 0 v = v(vcmi) - 0.5*(v(target) - v(outp) + v(outn))

* start the operating point near the held state
.nodeset v(outp)={0.9 + vod/2} v(outn)={0.9 - vod/2}
+ v(xdut.xcore.o1p)=0.83 v(xdut.xcore.o1n)=0.83 v(xdut.sense)=0.9
