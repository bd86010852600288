* ilmota: bias and core, the CM sense joined to the error pairs

.subckt ilmota vdd vss inp inn outp outn vocm ibias pd quarter rst
xbias vdd vss ibias pd quarter vbn vbnc vbp vbpc vbpo vbt en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_bias
xcore vdd vss inp inn outp outn vocm rst sense sense vbn vbnc vbp vbpc vbpo vbt en0 en1 en2 en3 enb0 enb1 enb2 enb3 ilmota_core
.ends
