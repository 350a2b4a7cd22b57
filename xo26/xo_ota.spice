.subckt xo_ota INP INN VCTRL IBIAS VDD VSS

* bias diode, ten 1 ua units
xmpb0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ gm/id 17
xmpb1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to xmpb0
xmpb2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to xmpb0
xmpb3 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to xmpb0
xmpb4 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to xmpb0
xmpb5 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to xmpb0
xmpb6 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to xmpb0
xmpb7 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to xmpb0
xmpb8 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to xmpb0
xmpb9 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to xmpb0

* tail, one unit
xmpt tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ gm/id 17, 1 ua keeps g_ota/c_int low

* input pair, bodies on the tail
* l=2 doubles the pair's output resistance, so that the systematic offset stays under 0.5 mv
* over the regulated vctrl range of 0.73 v to 0.89 v. The pair width sets the tail voltage:
* wider gives the tail more headroom at slow_cold, narrower gives vctrl more range at fast and
* hot corners on 1.62 v.
xmp1 dio INP tail tail sky130_fd_pr__pfet_01v8 w=100 l=2 nf=2 ad=29 as=29 pd=200.6 ps=200.6
+ $ gm/id 17.5
xmp2 VCTRL INN tail tail sky130_fd_pr__pfet_01v8 w=100 l=2 nf=2 ad=29 as=29 pd=200.6 ps=200.6
+ $ matched to xmp1

* mirror load
xmn3 dio dio VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ $ gm/id 8, its vgs of 0.78 v to 0.84 v lies inside the regulated vctrl range
xmn4 VCTRL dio VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
+ $ matched to xmn3

* loop zero, r_z times c_int 118 us at tt
xrz1 VCTRL z1 VSS sky130_fd_pr__res_high_po w=0.35 l=585
xrz2 z1 z2 VSS sky130_fd_pr__res_high_po w=0.35 l=585
xrz3 z2 z3 VSS sky130_fd_pr__res_high_po w=0.35 l=585
xrz4 z3 hold VSS sky130_fd_pr__res_high_po w=0.35 l=585

* step limit across r_z, one diode each way
* a railed ota drives its 1 ua tail through r_z, a 2.35 v step that would carry vctrl to the top
* of its range at once. Each diode clips the step near 0.6 v and is off near balance
xclu VCTRL VCTRL hold VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ gm/id 22 at 0.1 ua/um
xcld hold hold VCTRL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ matched to xclu

* integrating capacitor, twenty 2.5 pf tiles
* with 20 pf the integrator wound up to the top of the steal range during the first overshoot
* on a 15 ohm crystal, and the envelope came back with an undershoot of a third of it. At 40 pf
* the undershoot was still 2.4 % of the overshoot at tt
xci1 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci2 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci3 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci4 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci5 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci6 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci7 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci8 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci9 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci10 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci11 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci12 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci13 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci14 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci15 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci16 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci17 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci18 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci19 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25
xci20 hold VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=31.25

* a pole near 70 khz on vctrl. Without it the path through r_z closed a loop around the
* core at 1.4 mhz at fast_cold.
xcp VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads
cw_tail tail VSS 5f
cw_dio dio VSS 2f
cw_z1 z1 VSS 2f
cw_z2 z2 VSS 2f
cw_z3 z3 VSS 2f
cw_hold hold VSS 10f

.ends xo_ota
