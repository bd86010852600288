* ilmota power-down bench: every node of the core and bias 1 us after pd rises
.include ../spice/ilmota.spice
.include network.spice
.include phases.spice
.param vdd=1.8 quarter=0 sc=0 t_phases=0 t_pre=160n

* Running with a 0.4 V differential output when pd rises, so the nodes start from
* a working state, not from the reset levels. The run is stored only near its end.
.param t_release=100n t_step=150n t_pd=500n
.param t_end={t_pd + 1u}

* supplies and pins, each pin through 200 Ohm with 1 ns edges
vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd_src 0 pwl(0 0 {t_pd - 0.5n} 0 {t_pd + 0.5n} {vdd})
rpd pd_src pd 200
vquarter quarter_src 0 {quarter*vdd}
rquarter quarter_src quarter 200
vrst rst_src 0 pwl(0 {vdd} {t_release - 0.5n} {vdd} {t_release + 0.5n} 0)
rrst rst_src rst 200
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k
vvcmi vcmi 0 1.0
vsrcp srcp_src 0 pwl(0 1.0 {t_step - 0.5n} 1.0 {t_step + 0.5n} 1.1)
vsrcn srcn_src 0 pwl(0 1.0 {t_step - 0.5n} 1.0 {t_step + 0.5n} 0.9)
rsrcp srcp_src srcp 200
rsrcn srcn_src srcn 200

xref vdd vgen 0 ibias pd benchref
xnet vdd 0 srcp srcn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre ilmota

* nothing here needs fine steps: the figure is the nodes' levels long after the edge
.tran 0.5n {t_end} {t_end - 2n} 2n

.control
set filetype=ascii
run
write pdfloat.raw
.endc
.end
