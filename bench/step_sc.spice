* ilmota step bench in SC mode: settling, settled error, overshoot, refresh ripple and vocm tracking
.include ../spice/ilmota.spice
.include network.spice
.include closure.spice
.param vdd=1.8 quarter=0 sc=1

* Windows as in the CT step bench, after a first reset of two refresh periods. The DM
* steps run with the refresh going. For the CM overshoot the refresh stops (Cr on the
* references) and a charge step on every control node moves the outputs' reference,
* as a vocm step does in CT mode; then the refresh restarts with a 20 mV vocm step.
.param k={1 + 3*quarter}
.param tw={250n*k} tr={100n*k} t1={100n*k + 160n}
.param ta={t1 + 10n} tb={ta + tw} tc={tb + tw} td={tc + tw} te={td + tr}
.param tf={te + 10n} tg={tf + tw} th={tg + tw} tk={th + tw} tend={tk + 640n}

vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 200
vquarter quarter_src 0 {quarter*vdd}
rquarter quarter_src quarter 200
vvcmi vcmi 0 1.0

* refresh phases as the controller makes them, p1 high for the first 20 ns of every 80
* and p2 for 40 to 60 ns, held from th - 20n (a p1 period) to tk with p1 high
vsc sc_src 0 {sc*vdd}
rsc sc_src sc 200
vpre pre 0 0
vp1run p1_run 0 pulse({vdd} 0 20n 1n 1n 59n 80n)
vp2run p2_run 0 pulse(0 {vdd} 40n 1n 1n 19n 80n)
vhold hold 0 pwl(0 0 {th - 20n} 0 {th - 19n} 1 {tk} 1 {tk + 1n} 0)
bp1 p1_src 0 v = v(p1_run) + v(hold)*({vdd} - v(p1_run))
bp2 p2_src 0 v = v(p2_run)*(1 - v(hold))
rp1 p1_src p1 200
rp2 p2_src p2 200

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

* the charge step: 10 fF from a 0.16 V step onto each control node, which ends on the
* slice's two Cs (80 fF) and so moves the outputs' reference down 20 mV; then the 20 mV
* vocm step once the refresh runs again
vkick kick 0 pwl(0 0 {th} 0 {th+1n} 0.16)
ckick0 kick xdut.xcore.cms0 10f
ckick1 kick xdut.xcore.cms1 10f
ckick2 kick xdut.xcore.cms2 10f
ckick3 kick xdut.xcore.cms3 10f
* vocm is the source's node and vocm_pin the amplifier's, behind 1 kOhm: each p1 puts the
* refresh capacitors' bottom plates on the pin, which kicks it (spikes of tens of mV at
* ss, -40 C, during the large steps), so the measurement reads its reference at the source
vvocm vocm 0 pwl(0 0.9 {tk} 0.9 {tk+1n} 0.92)
rvocm vocm vocm_pin 1k

xref vdd vgen 0 ibias pd benchref
xnet vdd 0 cinp cinn inp inn outp outn vcmi rst network
xdut vdd 0 inp inn outp outn vocm_pin ibias pd quarter rst sc p1 p2 pre ilmota

* the CT bench's steps: 0.4 ns full-rate, 0.8 ns quarter-rate
* Only the vectors written out are kept: with every node kept, the long runs grew
* to several GB each (the SC system bench to 5.7 GB in 47 minutes) and the kernel
* killed runs for memory in a whole run
.save v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(rst) v(kick) v(hold)
.tran {0.4n*(1 + quarter)} {tend}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
* the outputs' CM reference: vocm, less the charge step's move
let cmref = v(vocm) - 0.125*v(kick)
wrdata step.txt v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(rst) cmref v(hold)
.endc
.end
