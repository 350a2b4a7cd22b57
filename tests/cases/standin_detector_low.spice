* stand-in for xo_detector whose output never reaches vref
.subckt xo_detector XI VDET VREF IDB VDD VSS
bref VREF VSS v=0.5
bdet VDET VSS v=0.3
ridb VDD IDB 10k
rxi XI VSS 1meg
.ends xo_detector
