* xo26 amplitude loop ota and integrator

.subckt xo_ota INP INN VCTRL IBIAS VDD VSS

* bias diode, ten units at 1 uA each
xmpb0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb3 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb4 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb5 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb6 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb7 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb8 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb9 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, one unit, 1 uA
xmpt tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, bodies on the tail
xmp1 dio INP tail tail sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmp2 VCTRL INN tail tail sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* mirror load
xmn3 dio dio VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn4 VCTRL dio VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58

* loop zero
xrz1 VCTRL z1 VSS sky130_fd_pr__res_high_po w=0.35 l=627
xrz2 z1 z2 VSS sky130_fd_pr__res_high_po w=0.35 l=627
xrz3 z2 z3 VSS sky130_fd_pr__res_high_po w=0.35 l=627
xrz4 z3 hold VSS sky130_fd_pr__res_high_po w=0.35 l=627

* integrating capacitor
xci1 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci2 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci3 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci4 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci5 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci6 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci7 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci8 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25

* estimated wire loads
cw_tail tail VSS 2f
cw_dio dio VSS 2f
cw_z1 z1 VSS 2f
cw_z2 z2 VSS 2f
cw_z3 z3 VSS 2f
cw_hold hold VSS 10f

.ends xo_ota
