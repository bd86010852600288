* ilmota ranges bench: supply current and bias lines at full-rate and quarter-rate
.include ../spice/ilmota.spice
.include network.spice
.include phases.spice
.param vdd=1.8 sc=0 t_phases=0 t_pre=160n

* supplies, pins and sources (200 Ohm source impedance, 1 kOhm on vocm)
* rst stays high for the whole run, so the inputs sit at the reset level and the
* amplifier is idle in both ranges.
vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 200
vquarter quarter_src 0 pwl(0 0 1u 0 1.001u {vdd})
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

* the reference current is read in its own 0 V source and left out of both figures
xref vdd vgen 0 ibias_ref pd benchref
vibias ibias_ref ibias 0
xnet vdd 0 srcp srcn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota

* full-rate, then quarter-rate after the rate change has settled
* Gear integration keeps the supply current free of trapezoidal ringing after the edge.
.option method=gear
.tran 2n 2u
.meas tran ifull avg par('-i(vdd) - i(vibias)') from=0.5u to=1u
.meas tran iquarter avg par('-i(vdd) - i(vibias)') from=1.5u to=2u
.meas tran quarter_ratio_err_pct param='abs(iquarter - ifull/4)/(ifull/4)*100'

* bias lines
.meas tran vbn_full avg v(xdut.vbn) from=0.5u to=1u
.meas tran vbn_quarter avg v(xdut.vbn) from=1.5u to=2u
.meas tran vbnc_full avg v(xdut.vbnc) from=0.5u to=1u
.meas tran vbnc_quarter avg v(xdut.vbnc) from=1.5u to=2u
.meas tran vbp_full avg v(xdut.vbp) from=0.5u to=1u
.meas tran vbp_quarter avg v(xdut.vbp) from=1.5u to=2u
.meas tran vbpc_full avg v(xdut.vbpc) from=0.5u to=1u
.meas tran vbpc_quarter avg v(xdut.vbpc) from=1.5u to=2u
.meas tran vbpo_full avg v(xdut.vbpo) from=0.5u to=1u
.meas tran vbpo_quarter avg v(xdut.vbpo) from=1.5u to=2u
.meas tran vbt_full avg v(xdut.vbt) from=0.5u to=1u
.meas tran vbt_quarter avg v(xdut.vbt) from=1.5u to=2u
.meas tran bias_shift_mv param='1e3*max(max(max(abs(vbn_full - vbn_quarter), abs(vbnc_full - vbnc_quarter)),
+ max(abs(vbp_full - vbp_quarter), abs(vbpc_full - vbpc_quarter))), max(abs(vbpo_full - vbpo_quarter), abs(vbt_full - vbt_quarter)))'
.end
