* ilmota system bench: supply ramp, wake, steps in both ranges, rate change, power-down
* pd, quarter and rst come from bench sources with 1 ns edges until the controller's
* netlist exists to drive them.
.include ../spice/ilmota.spice
.include network.spice
.param vdd=1.8

* event times. Every sample starts with a reset, the source returns to its
* reset level while rst is high, and each step is held 250 ns at full-rate and 1 us
* at quarter-rate.
.param t_ramp=100n
.param t_wake=200n
.param t_release1={t_wake + 400n}
.param t_step1={t_release1 + 20n}
.param t_reset2={t_step1 + 250n}
.param t_release2={t_reset2 + 100n}
.param t_step2={t_release2 + 20n}
.param t_change={t_step2 + 250n}
.param t_reset3={t_change + 500n}
.param t_release3={t_reset3 + 200n}
.param t_step3={t_release3 + 20n}
.param t_reset4={t_step3 + 1u}
.param t_release4={t_reset4 + 200n}
.param t_step4={t_release4 + 20n}
.param t_sleep={t_step4 + 1u}
.param t_end={t_sleep + 200n}

* supplies and pins, each pin through 200 Ohm. pd and rst follow vdd up, and every
* reference level ramps with it.
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vgen vgen 0 pwl(0 0 {t_ramp} {vdd})
vpd pd_src 0 pwl(0 0 {t_ramp} {vdd} {t_wake - 0.5n} {vdd} {t_wake + 0.5n} 0
+ {t_sleep - 0.5n} 0 {t_sleep + 0.5n} {vdd})
rpd pd_src pd 200
vrst rst_src 0 pwl(0 0 {t_ramp} {vdd}
+ {t_release1 - 0.5n} {vdd} {t_release1 + 0.5n} 0 {t_reset2 - 0.5n} 0 {t_reset2 + 0.5n} {vdd}
+ {t_release2 - 0.5n} {vdd} {t_release2 + 0.5n} 0 {t_reset3 - 0.5n} 0 {t_reset3 + 0.5n} {vdd}
+ {t_release3 - 0.5n} {vdd} {t_release3 + 0.5n} 0 {t_reset4 - 0.5n} 0 {t_reset4 + 0.5n} {vdd}
+ {t_release4 - 0.5n} {vdd} {t_release4 + 0.5n} 0)
rrst rst_src rst 200
vquarter quarter_src 0 pwl(0 0 {t_change - 0.5n} 0 {t_change + 0.5n} {vdd})
rquarter quarter_src quarter 200
vvocm vocm_src 0 pwl(0 0 {t_ramp} 0.9)
rvocm vocm_src vocm 1k
vvcmi vcmi 0 pwl(0 0 {t_ramp} 1.0)

* 0.4 V differential steps at the sources, back to 1.0 V during each reset
vsrcp srcp 0 pwl(0 0 {t_ramp} 1.0
+ {t_step1 - 0.5n} 1.0 {t_step1 + 0.5n} 1.2 {t_reset2 + 19.5n} 1.2 {t_reset2 + 20.5n} 1.0
+ {t_step2 - 0.5n} 1.0 {t_step2 + 0.5n} 0.8 {t_reset3 + 19.5n} 0.8 {t_reset3 + 20.5n} 1.0
+ {t_step3 - 0.5n} 1.0 {t_step3 + 0.5n} 1.2 {t_reset4 + 19.5n} 1.2 {t_reset4 + 20.5n} 1.0
+ {t_step4 - 0.5n} 1.0 {t_step4 + 0.5n} 0.8)
vsrcn srcn 0 pwl(0 0 {t_ramp} 1.0
+ {t_step1 - 0.5n} 1.0 {t_step1 + 0.5n} 0.8 {t_reset2 + 19.5n} 0.8 {t_reset2 + 20.5n} 1.0
+ {t_step2 - 0.5n} 1.0 {t_step2 + 0.5n} 1.2 {t_reset3 + 19.5n} 1.2 {t_reset3 + 20.5n} 1.0
+ {t_step3 - 0.5n} 1.0 {t_step3 + 0.5n} 0.8 {t_reset4 + 19.5n} 0.8 {t_reset4 + 20.5n} 1.0
+ {t_step4 - 0.5n} 1.0 {t_step4 + 0.5n} 1.2)
rsrcp srcp netp 200
rsrcn srcn netn 200

xref vdd vgen 0 ibias pd benchref
xnet vdd 0 netp netn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm ibias pd quarter rst ilmota

.tran 0.5n {t_end} uic

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata system.txt v(vdd) v(pd) v(rst) v(quarter) v(outp) v(outn) v(vocm) v(srcp) v(srcn)
.endc
.end
