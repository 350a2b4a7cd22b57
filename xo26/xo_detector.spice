.subckt xo_detector XI VDET VREF IDB VDD VSS

* bias input
xmpd IDB IDB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ $ gm/id 15, wide so that idb stays at 0.43 v at slow_cold
xmp1 y IDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ gm/id 14.5, 1:10 copy of idb

* resistor-tracking current
xm1 y x VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ gm/id 20, vgs across xrx sets the current
xm2 d2 y x VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ gm/id 22, wide so that y keeps headroom at slow_cold
xrx1 x rx_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.25
+ $ 2 ua at tt, 301 kohm
xrx2 rx_1 rx_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.25
xrx3 rx_2 rx_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.25
xrx4 rx_3 rx_4 VSS sky130_fd_pr__res_high_po w=0.35 l=42.25
xrx5 rx_4 rx_5 VSS sky130_fd_pr__res_high_po w=0.35 l=42.25
xrx6 rx_5 rx_6 VSS sky130_fd_pr__res_high_po w=0.35 l=42.25
xrx7 rx_6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42.25
xcy y VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
+ $ pole of the x-y loop

* level-shifted pmos diode
xmpa d2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ gm/id 13, long l for the mirror ratio
xmf VDD d2 pg VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ gm/id 19, follower, takes one vgs off the diode drop
xrf1 pg rf_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.03
+ $ follower load, 2.2 ua, 299 kohm
xrf2 rf_1 rf_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.03
xrf3 rf_2 rf_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.03
xrf4 rf_3 rf_4 VSS sky130_fd_pr__res_high_po w=0.35 l=42.03
xrf5 rf_4 rf_5 VSS sky130_fd_pr__res_high_po w=0.35 l=42.03
xrf6 rf_5 rf_6 VSS sky130_fd_pr__res_high_po w=0.35 l=42.03
xrf7 rf_6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42.03
* the capacitor on d2 puts the diode loop's crossover well below the pole on pg. Without it
* a kick from xi starts a limit cycle of 27 mhz to 46 mhz in this loop.
xcd2 d2 VDD sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* copies of the tracking current
xmpb vb pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ matched to xmpa
xmpn nd pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ matched to xmpa
xmnd nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ gm/id 17.5, sink diode
* vb is 0.97 v at slow_cold, which keeps the detector gate under 1.6 v at a 600 mv crest
xrb1 vb rb_1 VSS sky130_fd_pr__res_high_po w=0.35 l=42.57
+ $ 433 kohm
xrb2 rb_1 rb_2 VSS sky130_fd_pr__res_high_po w=0.35 l=42.57
xrb3 rb_2 rb_3 VSS sky130_fd_pr__res_high_po w=0.35 l=42.57
xrb4 rb_3 rb_4 VSS sky130_fd_pr__res_high_po w=0.35 l=42.57
xrb5 rb_4 rb_5 VSS sky130_fd_pr__res_high_po w=0.35 l=42.57
xrb6 rb_5 rb_6 VSS sky130_fd_pr__res_high_po w=0.35 l=42.57
xrb7 rb_6 rb_7 VSS sky130_fd_pr__res_high_po w=0.35 l=42.57
xrb8 rb_7 rb_8 VSS sky130_fd_pr__res_high_po w=0.35 l=42.57
xrb9 rb_8 rb_9 VSS sky130_fd_pr__res_high_po w=0.35 l=42.57
xrb10 rb_9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42.57
xcb vb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
+ $ holds vb against the swing through xrgd

* detector
xcc gd XI sky130_fd_pr__cap_mim_m3_1 w=20 l=20
+ $ xi coupling, top plate on the gate
xrgd1 vb rgd_1 VSS sky130_fd_pr__res_high_po w=0.35 l=18.3
+ $ 5.4 mhz corner with xcc, so that slow swings of the xi mean barely reach the gate
xrgd2 rgd_1 gd VSS sky130_fd_pr__res_high_po w=0.35 l=18.3
xmdet VDD gd sd VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ gm/id 23 at the bleed current, weak inversion
xchd sd VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
+ $ hold
xrset1 sd rset_1 VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
+ $ set point, 254 kohm, 0.23 v at the bleed current
xrset2 rset_1 rset_2 VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
xrset3 rset_2 rset_3 VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
xrset4 rset_3 rset_4 VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
xrset5 rset_4 rset_5 VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
xrset6 rset_5 VDET VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
xcfd VDET VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
+ $ ripple filter
xmsd VDET nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ gm/id 18, half of xmnd, set current and bleed

* replica
xccr gr VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
+ $ matched to xcc
xrgr1 vb rgr_1 VSS sky130_fd_pr__res_high_po w=0.35 l=18.3
+ $ matched to xrgd
xrgr2 rgr_1 gr VSS sky130_fd_pr__res_high_po w=0.35 l=18.3
xmrep VDD gr sr VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ matched to xmdet
xchr sr VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
+ $ matched to xchd
xrrep1 sr rrep_1 VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
+ $ matched to xrset, carries no dc current
xrrep2 rrep_1 rrep_2 VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
xrrep3 rrep_2 rrep_3 VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
xrrep4 rrep_3 rrep_4 VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
xrrep5 rrep_4 rrep_5 VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
xrrep6 rrep_5 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=41.63
xcfr VREF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
+ $ matched to xcfd
xmsr sr nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ matched to xmsd

.ends xo_detector
