* ilmota model check: one 0.8 V differential output step each way in the gain-of-two network
* model/fit.py fills in the @...@ lines, once with the transistors and once with the model
.include @HEADER@
@MODE@
.param t_phases=0 t_pre=160n
@CELLS@
.include @ROOT@/bench/network.spice
.include @ROOT@/bench/phases.spice

* As the step bench, with shorter windows: about three times the settling time. In SC
* mode the reset lasts four refresh periods beyond the preset, so the refresh has
* trimmed the output CM before the first step.
.param k={1 + 3*quarter}
.param tw={125n*k} t1={25n*k + sc*(t_pre + 320n)}
.param ta={t1 + 10n} tb={ta + tw} tend={tb + tw}

vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 200
vquarter quarter_src 0 {quarter*vdd}
rquarter quarter_src quarter 200
vvcmi vcmi 0 1.0
vvocm vocm 0 0.9
rvocm vocm vocm_pin 1k

vrst rst_src 0 pwl(0 {vdd} {t1} {vdd} {t1+1n} 0)
rrst rst_src rst 200

* 0.4 V differential source step up, then back
vsrcp srcp 0 pwl(0 0.9 {ta} 0.9 {ta+1n} 1.1 {tb} 1.1 {tb+1n} 0.9)
vsrcn srcn 0 pwl(0 0.9 {ta} 0.9 {ta+1n} 0.7 {tb} 0.7 {tb+1n} 0.9)
rsrcp srcp cinp 200
rsrcn srcn cinn 200

xref vdd vgen 0 ibias pd benchref
xnet vdd 0 cinp cinn inp inn outp outn vcmi rst network
@DUT@

* time step 0.2 ns full-rate and 0.8 ns quarter-rate, the same for model and transistors
.tran {0.2n*k} {tend}

.control
@PRE@
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata @OUTPUT@ v(outp) v(outn) v(srcp) v(srcn) v(rst)
.endc
.end
