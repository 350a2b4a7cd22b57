.subckt xo_mirror IREF TM VCTRL IB ILS IDB IOTA IBUF VDD VSS

* reference master, low-voltage cascode
* units of 10 ua at 0.25 ua/um, gm/id 13 (tt) to 15 (fast_cold), l=2 for matching and gm/gds near 900
* cascodes at 0.5 ua/um, gm/id 15, l=0.5 for a low saturation voltage
xpm0 PA IREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpc0 IREF VPC PA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* cascode gate bias
* a 1/6 diode at l=2 runs at about 1.7 ua/um and gm/id 6, so vpc sits a vdsat below the master gate
xpvc VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xnvc VPC NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* copy into the nmos bias master
* left without a cascode so that the cascode bias can start: with vpc high and the
* cascodes off this copy still feeds ng, which pulls vpc down
xpm1 NG IREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xnb NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* bias sinks for the other blocks
* 0.5 ua/um at l=4, gm/id 15, long for output resistance and matching
xnls ILS NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xndb IDB NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnota IOTA NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnbuf IBUF NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* core branch copy, diode and steal device
xpm2 PB2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpc2 NC VPC PB2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnc NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* steal device over its source resistor
* 8/2 at about 0.6 ua/um near the 60 ohm point, gm/id 17 (tt) to 20 (fast_cold); the 12 kohm
* resistor brings its transconductance back to that of the former 1/2 lvt device, about 40 us.
* The wide device puts the curve where the lvt one was, so a 15 ohm crystal regulates near
* 0.83 v at slow_hot, below the ota's top
xnst NC VCTRL NS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrst NS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12

* core pmos master, fed by the branch copy and by a fixed floor
* the floor sink takes its 1 ua from the nmos bias master, out of the steal device's reach, so
* that a railed ota leaves the core about 25 ua. The copy is 18/20 of the diode, so that the
* start-up current stays 300 ua
xncc PD2 NC VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xnfl PD2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3 PD2 VPC PA2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xpm3 PA2 PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* core output units, three groups of ten
* same unit as the master; 40 x 2 um is well above the 8 um2 mismatch floor
xpua1 GA PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpua2 GA PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpua3 GA PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpua4 GA PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpua5 GA PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpua6 GA PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpua7 GA PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpua8 GA PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpua9 GA PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpua10 GA PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpub1 GB PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpub2 GB PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpub3 GB PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpub4 GB PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpub5 GB PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpub6 GB PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpub7 GB PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpub8 GB PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpub9 GB PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpub10 GB PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpuc1 GC PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpuc2 GC PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpuc3 GC PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpuc4 GC PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpuc5 GC PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpuc6 GC PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpuc7 GC PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpuc8 GC PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpuc9 GC PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpuc10 GC PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* group cascodes, b and c cut in test mode
* 100 ua each at 0.5 ua/um, gm/id 15, so xo can rise to vdd - 0.27 v
xpca IB VPC GA VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xpcb IB VPCT GB VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xpcc IB VPCT GC VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=10 ad=58 as=58 pd=405.8 ps=405.8

* test-mode switch
* an nmos pass device, because at slow_cold vpc sits near 0.2 v where a pmos pass cannot conduct
xpinv TMB TM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xninv TMB TM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpass VPCT TMB VPC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoff VPCT TMB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends xo_mirror
