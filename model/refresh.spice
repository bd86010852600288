* ilmota model fit: SC mode's refresh, the output CM following a 20 mV vocm step
* model/fit.py fills in the @...@ paths and the step's time and runs this in the bench's folder
.include @HEADER@
.param t_phases=0 t_pre=160n
.include @NETLIST@
.include @ROOT@/spice/ilmota.spice
.include @ROOT@/bench/network.spice
.include @ROOT@/bench/phases.spice
.include @ROOT@/bench/closure.spice

* Reset held throughout, so the outputs carry no DM, and the refresh running from the
* preset on. The control nodes hold their charge between refreshes, so vocm reaches
* the output CM only through the refresh capacitors.
.param tstep=@REFRESH_STEP@ tend=@REFRESH_STOP@

vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd 0 0
vquarter quarter 0 {quarter*vdd}
vrst rst 0 {vdd}
vvcmi vcmi 0 1.0
vsrcp srcp 0 0.9
vsrcn srcn 0 0.9
vvocm vocm 0 pwl(0 0.9 {tstep} 0.9 {tstep+1n} 0.92)

xref vdd vgen 0 ibias pd benchref
xnet vdd 0 srcp srcn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota

.tran 0.4n {tend}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata refresh.txt v(outp) v(outn) v(vocm)
.endc
.end
