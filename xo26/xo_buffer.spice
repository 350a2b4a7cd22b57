.subckt xo_buffer XI CLK IBUF VDD VSS

* input coupling
* bottom plate on XI, so its substrate load sits on the driven node
xcc1 gate XI sky130_fd_pr__cap_mim_m3_1 w=16 l=16
+ $ 0.5 pF against about 0.1 pF of gate, so the gate keeps 0.83 of xi

* current reference from IBUF
* the diode must leave the mirror's sink 0.3 V at slow_cold, which caps its vsg
xpd IBUF IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ 2.5 ua/um, gm/id 9.7 (tt) to 11.3 (fast_cold); ibuf sits at 0.36 v at slow_cold

* copy gate filter
* corner near 0.4 MHz, so the noise of the diode and of the mirror's sink is 37 dB down at 27 MHz
xrf1 IBUF pf1 VSS sky130_fd_pr__res_high_po w=0.35 l=268
xrf2 pf1 pg VSS sky130_fd_pr__res_high_po w=0.35 l=268
xcf VDD pg VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ gate capacitance, about 0.85 pF

* input stage, four units starved at 40 uA
* its gm of 0.66 to 0.9 mS sets the noise floor, and the copies add a fifth of the output noise
xp1a amp pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit copy, 10 ua
xp1b amp pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit copy, 10 ua
xp1c amp pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit copy, 10 ua
xp1d amp pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit copy, 10 ua
xc1a amp cb d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ cascode, 2 ua/um, gm/id 17 (tt)
xc1b amp cb d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ cascode, as xc1a
xc1c amp cb d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ cascode, as xc1a
xc1d amp cb d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ cascode, as xc1a
xn1a d1 gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1 ua/um, gm/id 19 (tt), 17 (slow_hot), 22 (fast_cold); 20 um2 in all, 1/f 9 to 16 % of the floor
xn1b d1 gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ unit, as xn1a
xn1c d1 gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ unit, as xn1a
xn1d d1 gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ unit, as xn1a

* cascode bias
* the cascodes keep the input stage's gain off the gate. Without them its miller capacitance
* loads xi with about 20 kohm at 26 MHz, some 10 ohm in series with the crystal.
* A branch of its own keeps their gate coupling away from rep
xpcb cb IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ quarter copy, 2.5 ua
xncb cb cb sb VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
+ $ 2 ua/um as the cascodes, so d1 sits near the 0.2 V across xrsb
xrsb sb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
+ $ about 50 kohm, 0.18 V to 0.19 V over the corners
xccb VSS cb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ gate capacitance, about 0.85 pF, holds the ripple on cb to about 45 mV

* replica bias of the first gate
* one unit of the input stage with its drain on its gate sits at the stage's trip point.
* The gate is fed from it through rb, so the gate's mean does not follow the duty of amp.
* rb trades the loss it puts across xi against the time a step of xi's mean stays on the gate
xpr rep pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit copy, 10 ua
xcr rep cb dr VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ cascode, as xc1a
xnr dr rep VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ unit, as xn1a
xrb1 rep rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=175
xrb2 rb1 gate VSS sky130_fd_pr__res_high_po w=0.35 l=175
+ $ about 350 kohm, a time constant of 0.2 us with xcc1

* second stage, a narrow copy of the input device on one unit of current
* at 1.7 ua/um it trips about 25 mV above rep, so with no signal mid rests high.
* Its copy and the cascode bias copy hang on the diode, not on pg: the kick of mid through
* a copy on pg moved the input stage's current with the same sign, and near balance the
* idle buffer chattered at about 0.7 MHz
xp2 mid IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit copy, 10 ua
xn2 mid amp VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ $ gm/id 18 (tt); narrow to keep the load on amp small

* third stage and output driver
xn3 drv mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size, a light load on mid
xp3 drv mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ twice xn3
xn4 CLK drv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ minimum length for the edges into 200 fF
xp4 CLK drv VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ three times xn4 for equal edges

* estimated wire loads
cw_gate gate VSS 2f
cw_amp amp VSS 2f
cw_d1 d1 VSS 2f
cw_mid mid VSS 2f
cw_drv drv VSS 2f
cw_rep rep VSS 2f
cw_dr dr VSS 1f
cw_cb cb VSS 5f
cw_sb sb VSS 1f
cw_pg pg VSS 5f
cw_rb1 rb1 VSS 2f
cw_pf1 pf1 VSS 2f
cw_clk CLK VSS 5f

.ends xo_buffer
