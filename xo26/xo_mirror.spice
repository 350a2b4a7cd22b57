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
* the steal device is long and low-threshold, so vctrl spans it from about 0.4 v (off) to 0.9 v.
* A 15 ohm crystal at slow_hot then regulates below the ota's top of about 1 v, and the slope
* at the 60 ohm point stays that of the plain 1/2 device, which the fast_cold loop needs
xpm2 PB2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpc2 NC VPC PB2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnc NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnst NC VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core pmos master
xncc PD2 NC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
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
