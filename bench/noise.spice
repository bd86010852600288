* ilmota noise bench: input-referred noise density at 1 MHz, network connected
.include ../spice/ilmota.spice
.include network.spice
.include phases.spice
.include closure.spice
.param vdd=1.8 quarter=0 sc=0 t_phases=0 t_pre=160n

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
xnet vdd 0 srcp srcn ninp ninn outp outn vcmi rst network

* reset open: DC paths across each Cf and from each input to vcmi
rfp outn ninp 100G
rfn outp ninn 100G
rip ninp vcmi 10G
rin ninn vcmi 10G

* The noise is referred to a test source in series with the inp gate, where the
* amplifier's own input noise sits, so the network's noise gain does not count.
vtest inp ninp 0 ac 1
xdut vdd 0 inp ninn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota

* start the operating point near the working state
.nodeset v(inp)=1.0 v(ninp)=1.0 v(ninn)=1.0 v(outp)=0.9 v(outn)=0.9
+ v(xdut.xcore.o1p)=0.83 v(xdut.xcore.o1n)=0.83 v(xdut.sense)=0.9

* KLU leaves .noise without results in ngspice 45, so the sparse solver is set
.option sparse

.control
op
print v(outp) v(outn) v(inp) v(ninn) v(xdut.sense)
let ocm_v = (v(outp) + v(outn))/2
print ocm_v

* density over frequency first, so its curves are the plot noise1
noise v(outp, outn) vtest dec 10 1k 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata noise.txt inoise_spectrum

noise v(outp, outn) vtest lin 1 1meg 1meg
let vn_nv = inoise_spectrum*1e9
print vn_nv
.endc
.end
