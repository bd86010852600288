* ilmota: bias and core, the CM sense joined to the error pairs and the SC network to the outputs

.subckt ilmota vdd vss inp inn outp outn vocm ibias pd quarter rst sc p1 p2 pre
xbias vdd vss ibias pd quarter vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_bias
xcore vdd vss inp inn outp outn vocm rst sense sense vbn vbnc vbp vbpc vbpo vbt vbe en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ outp outn sc p1 p2 pre ilmota_core
.ends
