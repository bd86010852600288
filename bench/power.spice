* ilmota power bench: idle supply current running and in power-down
.include ../spice/ilmota.spice
.include network.spice
.include phases.spice
.param vdd=1.8 quarter=0 sc=0 t_phases=0 t_pre=160n

* supplies, pins and sources (200 Ohm source impedance, 1 kOhm on vocm)
* rst stays high for the whole run, so the inputs sit at the reset level and the
* equalisers hold the outputs together. The amplifier is idle either way.
vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd_src 0 pwl(0 0 1u 0 1.001u {vdd})
rpd pd_src pd 200
vquarter quarter_src 0 {quarter*vdd}
rquarter quarter_src quarter 200
vrst rst_src 0 {vdd}
rrst rst_src rst 200
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k
vvcmi vcmi 0 1.0
vsrcp srcp_src 0 1.0
vsrcn srcn_src 0 1.0
rsrcp srcp_src srcp 200
rsrcn srcn_src srcn 200

xref vdd vgen 0 ibias pd benchref
xnet vdd 0 srcp srcn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota

* running, then power-down after its own settling
* Gear integration is used because the trapezoidal rule leaves the supply current
* ringing by about 20 uA from step to step after the pd edge, against a 2 uA limit.
.option method=gear
.tran 2n 2u
.meas tran irun avg i(vdd) from=0.5u to=1u
.meas tran ipd avg i(vdd) from=1.5u to=2u
.meas tran power_mw param='-irun*vdd*1e3'
.meas tran ipd_ua param='-ipd*1e6'
.meas tran ocm_v avg par('(v(outp)+v(outn))/2') from=0.5u to=1u
* the outputs' common mode against vocm (0.9 V here) while the current is read: the
* power rows hold only if the amplifier is in its working state, not latched at a rail
.meas tran ocm_err_mv param='abs(ocm_v - 0.9)*1e3'
.end
