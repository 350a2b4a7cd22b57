.subckt xo_detector XI VDET VREF IDB VDD VSS

* bias input
xmpd IDB IDB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 
+ $ gm/id 16, 0.25 ua/um keeps idb high at slow_cold
xmp1 y IDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 
+ $ 1:10 copy of idb

* resistor-tracking current
xm1 y x VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 
+ $ gm/id 21, vgs across rx sets the current
xm2 d2 y x VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 
+ $ gm/id 24, wide so that y keeps headroom at slow_cold
xrx x VSS VSS sky130_fd_pr__res_high_po w=0.5 l=450
xcy y VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* level-shifted pmos diode
xmpa d2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 
+ $ gm/id 17, long l for the mirror ratio
xmf VDD d2 pg VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 
+ $ follower, lowers the diode drop by its vgs
xrf pg VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300

* copies of the tracking current
xmpb vb pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 
+ $ matched to xmpa
xmpn nd pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 
+ $ matched to xmpa
xmnd nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 
+ $ gm/id 19, sink diode
xrb vb VSS VSS sky130_fd_pr__res_high_po w=0.5 l=700
xcb vb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* detector
xcc XI gd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrgd vb gd VSS sky130_fd_pr__res_high_po w=0.35 l=300
xmdet VDD gd sd VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 
+ $ gm/id 24 at the bleed current, weak inversion
xchd sd VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrset sd VDET VSS sky130_fd_pr__res_high_po w=0.5 l=350
xcfd VDET VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmsd VDET nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 
+ $ half of xmnd, set current and bleed

* replica
xccr VSS gr sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrgr vb gr VSS sky130_fd_pr__res_high_po w=0.35 l=300
xmrep VDD gr sr VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 
+ $ matched to xmdet
xchr sr VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrrep sr VREF VSS sky130_fd_pr__res_high_po w=0.5 l=350
xcfr VREF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmsr sr nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 
+ $ matched to xmsd

* estimated wire loads
cw_y y VSS 2f
cw_x x VSS 2f
cw_d2 d2 VSS 2f
cw_pg pg VSS 5f
cw_nd nd VSS 5f
cw_vb vb VSS 5f
cw_gd gd VSS 2f
cw_sd sd VSS 2f
cw_gr gr VSS 2f
cw_sr sr VSS 2f

.ends xo_detector
