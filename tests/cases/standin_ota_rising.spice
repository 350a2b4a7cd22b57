* stand-in for xo_ota: a tanh transconductor of 1 uA full scale into 500 Mohm to 0.8 V, r_z of
* 2.35 Mohm and c_int of 20 pF, the output held between 0.3 V and 1.3 V. Offset and gm move with the common mode (INN), so that the two
* levels of the bench differ: offset 1 mV and 3 mV, gm 10 uS and 12 uS, in the order of the name
.subckt xo_ota INP INN VCTRL IBIAS VDD VSS
bout VSS VCTRL i=1u*tanh((10u+50u*(v(INN)-0.28))*(v(INP)-v(INN)-(1m+50m*(v(INN)-0.28)))/1u)
rout VCTRL level 500meg
bclamp VCTRL VSS i=(v(VCTRL) > 1.3 ? (v(VCTRL) - 1.3) / 1k : 0) + (v(VCTRL) < 0.3 ? (v(VCTRL) - 0.3) / 1k : 0)
vlevel level VSS 0.8
rz VCTRL hold 2.35meg
cint hold VSS 20p

* bias diode and tail in parallel, so the supply current is the 10 uA sink plus 10 uA in rsupply
xmpb0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpt IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
rtail tail IBIAS 1
rsupply VDD VSS 180k
.ends xo_ota
