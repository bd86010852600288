* ilmota_core: four slices on shared o1p/o1n, compensation, CM sense, reset equalisers

.subckt ilmota_core vdd vss inp inn outp outn vocm rst sense sensg vbn vbnc vbp vbpc vbpo vbt vbe
+ en0 en1 en2 en3 enb0 enb1 enb2 enb3 scp scn sc p1 p2 pre

* sense (the resistors' midpoint) and sensg (the error pairs' gates) are one net, joined
* at the level above, so the loop bench can break the CM loop between them. So are scp/scn
* and outp/outn, where the SC network reaches the outputs. cms0 to cms3 are the slices'
* SC control nodes, named here so that a bench can reach them

* slices, repeated rather than multiplied so each keeps its own mismatch draw
xs0 vdd vss inp inn o1p o1n outp outn sensg vocm vbn vbnc vbp vbpc vbpo vbt vbe en0 enb0 scp scn cms0 sc p1 p2 pre ilmota_slice
xs1 vdd vss inp inn o1p o1n outp outn sensg vocm vbn vbnc vbp vbpc vbpo vbt vbe en1 enb1 scp scn cms1 sc p1 p2 pre ilmota_slice
xs2 vdd vss inp inn o1p o1n outp outn sensg vocm vbn vbnc vbp vbpc vbpo vbt vbe en2 enb2 scp scn cms2 sc p1 p2 pre ilmota_slice
xs3 vdd vss inp inn o1p o1n outp outn sensg vocm vbn vbnc vbp vbpc vbpo vbt vbe en3 enb3 scp scn cms3 sc p1 p2 pre ilmota_slice

* Miller compensation, Cc 1.0 pF per side (gm1/Cc about 110 MHz at tt). 0.8 pF left the
* extracted CM loop 52 deg at ff and its small-step overshoot at 22 %
* Rz near 1/gm2 plus a zero on the output pole; fixed, sized for full-rate. With the output
* stage at 110 uA, 1.2 kOhm (L = 2.5) gave 93 deg of DM margin and a slow, overdamped
* settle (61.6 ns at ss_hot); 0.75 kOhm gives 90 deg and 57 ns with the UGF still 86 MHz
xrza o1p cza vss sky130_fd_pr__res_high_po W=0.69 L=1.5 mult=1 m=1
xcca cza outp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xrzb o1n czb vss sky130_fd_pr__res_high_po W=0.69 L=1.5 mult=1 m=1
xccb czb outn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1

* CM sense, 2 x 60 kOhm at tt, each bypassed by about 1 pF, several times the error pairs' gate
* load, so the sense node has no pole near the CM crossover; 60 rather than 120 kOhm halves
* the slow tail that the bypass leaves after a large CM excursion (wake-up)
xrsa senp sense vss sky130_fd_pr__res_high_po W=0.35 L=59.35 mult=1 m=1
xrsb senn sense vss sky130_fd_pr__res_high_po W=0.35 L=59.35 mult=1 m=1
xcsa outp sense sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsb outn sense sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* In SC mode the sense resistors are cut from the outputs and sense is pulled to vss, so
* the CT sense draws no current. Only the resistors pass through the cut: with the bypass
* caps behind the switches as well, the switches' own capacitance sat on sense and
* senp/senn, and a vocm step's CM overshoot at ff, -40 C rose from 11 to 19 % on the
* extracted core. Each cut is a transmission gate at the output's end, low-threshold NMOS
* on ctc and PMOS on sc: with a full-scale output one half has the whole swing as its gate
* drive. At the sense node's end (0.9 V) both halves sat near threshold at 1.62 V, ss,
* -40 C, and the high output's branch read 30 kOhm against the resistor's 64 kOhm, so the
* output CM rose by 45 mV in a 0.8 V step; a 32 um low-threshold PMOS there cured that but
* loaded sense, and the CM overshoot at ff, -40 C rose to 26 %. In SC mode the bypass caps
* load each output with 1 pF to vss, the differential load they present in CT mode anyway.
xctp ctc sc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn ctc sc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsw1 outp ctc senp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 mult=2 m=2
xcsw2 outn ctc senn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 mult=2 m=2
xcsp1 outp sc senp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 mult=2 m=2
xcsp2 outn sc senn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 mult=2 m=2
xcsq sense sc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset equalisers across o1p-o1n and outp-outn, closed while rst is high. Low-threshold
* devices: at 1.62 V and -40 C a standard gate is nearly off at 0.8 to 1.0 V, where both
* pairs of nodes sit, and left the outputs unequalised after a full-scale sample. Twice the
* first width since the output stage doubled: half as wide, they left 2.7 mV of a full-scale
* sample after a 100 ns reset at ss_cold
xrstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn rstb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xe1n o1p rst o1n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.29 as=0.435 pd=2.29 ps=3.435 mult=4 m=4
xe1p o1p rstb o1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 mult=4 m=4
xe2n outp rst outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 as=0.87 pd=4.29 ps=6.435 mult=4 m=4
xe2p outp rstb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=0.58 as=0.725 pd=4.29 ps=5.3625 mult=8 m=8

* vbt decoupling: the error tails' drains follow vocm and the sensed CM and couple into
* vbt, which moves every tail current; 2 pF cut a vocm step's CM overshoot at 1.62 V,
* -40 C from 15 to 11 %
xcdt vbt vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1

* vbe decoupling, to vdd as vbe is a PMOS gate reference: each p1 edge couples into vbe
* through the refresh switches' gates and channels, and the refresh capacitors sample vbe
* on the falling edge
xcde vbe vdd sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1

* power-down pulls on the shared nodes
xd1 o1p enb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 o1n enb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3 outp enb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4 outn enb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
