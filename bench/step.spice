* ilmota step bench: settling, settled error and overshoot in the gain-of-two network
.include ../spice/ilmota.spice
.include network.spice
.include phases.spice
.param vdd=1.8 quarter=0 sc=0 t_phases=0 t_pre=160n

* quarter-rate windows are four times longer; a reset lasts as long as the rate's
* settling limit (100 ns full-rate, 400 ns quarter-rate), as in a two-phase sampler
.param k={1 + 3*quarter}
.param tw={250n*k} tr={100n*k} t1={100n*k}
.param ta={t1 + 10n} tb={ta + tw} tc={tb + tw} td={tc + tw} te={td + tr}
.param tf={te + 10n} tg={tf + tw} th={tg + tw} tend={th + tw}

vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 200
vquarter quarter_src 0 {quarter*vdd}
rquarter quarter_src quarter 200
vvcmi vcmi 0 1.0

* reset until t1, then again with the output at full scale (td to te)
vrst rst_src 0 pwl(0 {vdd} {t1} {vdd} {t1+1n} 0 {td} 0 {td+1n} {vdd} {te} {vdd} {te+1n} 0)
rrst rst_src rst 200

* sources: 0.4 V differential steps up, down, up, (reset), down; then 10 mV
vsrcp srcp 0 pwl(0 0.9 {ta} 0.9 {ta+1n} 1.1 {tb} 1.1 {tb+1n} 0.9 {tc} 0.9 {tc+1n} 1.1
+ {tf} 1.1 {tf+1n} 0.9 {tg} 0.9 {tg+1n} 0.905)
vsrcn srcn 0 pwl(0 0.9 {ta} 0.9 {ta+1n} 0.7 {tb} 0.7 {tb+1n} 0.9 {tc} 0.9 {tc+1n} 0.7
+ {tf} 0.7 {tf+1n} 0.9 {tg} 0.9 {tg+1n} 0.895)
rsrcp srcp cinp 200
rsrcn srcn cinn 200

* vocm: a 20 mV step in the last window
vvocm vocm 0 pwl(0 0.9 {th} 0.9 {th+1n} 0.92)
rvocm vocm vocm_pin 1k

xref vdd vgen 0 ibias pd benchref
xnet vdd 0 cinp cinn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm_pin ibias pd quarter rst sc p1 p2 pre ilmota

* time step 0.4 ns full-rate and 0.8 ns quarter-rate, about 1 % of the settling times
* Only the vectors written out are kept: with every node kept, the long runs grew
* to several GB each (the SC system bench to 5.7 GB in 47 minutes) and the kernel
* killed runs for memory in a whole run
.save v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(rst)
.tran {0.4n*(1 + quarter)} {tend}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata step.txt v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(rst)
.endc
.end
