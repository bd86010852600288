* Gain-of-two test network and the bench's bias reference

* Cs 2 pF (two units of Cf, so the gain is two by construction) from each source
* terminal to the OTA input, Cf 1 pF from each output to the
* opposite input, CL 1 pF per output. While rst is high, transmission gates hold each
* OTA input at vcmi (1.0 V); cap_mim_m3_1 throughout. The switches are low-threshold
* devices, as an ADC's sampling switches would be: standard ones are nearly off near 1 V
* at 1.62 V and -40 C.
.subckt network vdd vss srcp srcn inp inn outp outn vcmi rst
xcsp1 srcp inp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcsp2 srcp inp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcsn1 srcn inn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcsn2 srcn inn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcfp outn inp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcfn outp inn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xclp outp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcln outn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* reset switches
xrip rstb rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrin rstb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnp inp rst vcmi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xspp inp rstb vcmi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsnn inn rst vcmi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xspn inn rstb vcmi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends

* 10 uA reference from vdd, gated by pd, as the chip's bias generator would be. The ideal
* current sets a PMOS diode on its own supply copy (vgen), so vdd carries only the
* mirrored 10 uA; the mirror output is a kit transistor, so ibias cannot run away when
* the core opens its path in power-down.
.subckt benchref vdd vgen vss ibias pd
gref pgate vss value={10u*max(0, min(1, 1 - v(pd, vss)/v(vdd, vss)))}
xpg pgate pgate vgen vgen sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
