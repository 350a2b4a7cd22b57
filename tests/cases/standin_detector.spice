* stand-in for xo_detector: vref at 0.5 V, vdet above it by the mean of |xi - 0.4 V| times pi/2,
* less 0.45 V, so that the cycle means balance at an xi amplitude of exactly 450 mV
.subckt xo_detector XI VDET VREF IDB VDD VSS
bref VREF VSS v=0.5
bdet VDET VSS v=0.05+1.5707963*abs(v(XI)-0.4)
ridb VDD IDB 10k
rxi XI VSS 1meg
.ends xo_detector
