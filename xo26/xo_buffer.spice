.subckt xo_buffer XI CLK IBUF VDD VSS

* input coupling
* bottom plates on XI, so their substrate load sits on the driven node
xcc1 gate XI sky130_fd_pr__cap_mim_m3_1 w=16 l=16
+ $ 0.5 pF against the units' gates and the sense, so the gate keeps 0.78 of xi (tt, small signal)
xcc2 gate_p XI sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
+ $ 0.25 pF, so the pmos gate keeps 0.77 of xi as the nmos gate does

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

* input inverter, four units of 10 uA
xp1a d1p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ copy of xpd, 2.5 ua/um, gm/id 10 (tt), about half the gm of xn1a
xp1b d1p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit, as xp1a
xp1c d1p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit, as xp1a
xp1d d1p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit, as xp1a
xpc1a amp cbp d1p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ cascode, 2.5 ua/um as the units
xpc1b amp cbp d1p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ cascode, as xpc1a
xpc1c amp cbp d1p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ cascode, as xpc1a
xpc1d amp cbp d1p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ cascode, as xpc1a
xc1a amp cb d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ cascode, 2 ua/um, gm/id 17 (tt)
xc1b amp cb d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ cascode, as xc1a
xc1c amp cb d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ cascode, as xc1a
xc1d amp cb d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ cascode, as xc1a
xn1a d1 gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1 ua/um, gm/id 19 (tt), 17 (slow_hot), 22 (fast_cold); 20 um2 in all for 1/f
xn1b d1 gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ unit, as xn1a
xn1c d1 gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ unit, as xn1a
xn1d d1 gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ unit, as xn1a

* capacitance on amp
* it lowers the small-signal gain at 26 MHz, and with it the loss that the swing of amp puts
* on both gates through the cascodes
xcamp amp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
+ $ about 20 fF, rin at the operating point from 159 kohm to 195 kohm (tt)

* cascode bias
* the cascodes keep the inverter's gain off both gates. Without them its miller capacitance
* loads xi with about 20 kohm at 26 MHz, some 10 ohm in series with the crystal.
* Branches of their own keep their gate coupling away from rep
xpcb cb IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ quarter copy, 2.5 ua
xncb cb cb sb VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
+ $ 2 ua/um as the cascodes, so d1 sits near the 0.2 V across xrsb
xrsb sb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
+ $ about 50 kohm, 0.18 V to 0.19 V over the corners
xccb VSS cb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ gate capacitance, about 0.85 pF
* the pmos cascode bias takes its sink from a diode of its own: on rep it could rest with the
* replica and the cascodes off
xpnb nb IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ quarter copy, 2.5 ua
xnnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ $ quarter unit, 1 ua/um
xnsbp cbp nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ $ copy of xnnb, 2.5 ua; at 1 ua/um it keeps 0.1 V of vds at slow_cold
xpcbd cbp cbp sbp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ 2.5 ua/um as the cascodes, so d1p sits near the drop across xrsbp
xrsbp VDD sbp VSS sky130_fd_pr__res_high_po w=0.35 l=70
+ $ about 70 kohm, 0.18 V at 2.5 ua
xccbp VDD cbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ gate capacitance to vdd, about 0.85 pF

* replica bias of both gates
* one unit of the inverter with its output on its nmos gate sits at the trip point, and the
* pmos gate takes the filtered copy line. Each gate is fed through its own resistor, so the
* means of the gates do not follow the duty of amp.
* The resistors trade the loss they put across xi against the time a step of xi's mean stays
* on the gates
xpr dpr pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit, as xp1a
xpcr rep cbp dpr VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ cascode, as xpc1a
xcr rep cb dr VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ cascode, as xc1a
xnr dr rep VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ unit, as xn1a
xrb1 rep rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=175
xrb2 rb1 gate VSS sky130_fd_pr__res_high_po w=0.35 l=175
+ $ about 350 kohm, a time constant of 0.2 us with xcc1
xrbp1 pg rbp1 VSS sky130_fd_pr__res_high_po w=0.35 l=300
xrbp2 rbp1 rbp2 VSS sky130_fd_pr__res_high_po w=0.35 l=300
xrbp3 rbp2 gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=300
+ $ about 900 kohm, a time constant of 0.3 us with xcc2

* second stage, a narrow nmos on one unit of current
* Its copy and the cascode bias copies hang on the diode, not on pg: the kick of mid through
* a copy on pg moved the input stage's current with the same sign, and near balance the
* idle buffer chattered at about 0.7 MHz
xp2 mid IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ unit copy, 10 ua
xn2 mid amp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ 3.3 ua/um, three times the units' density, so it trips above rep and lets go of mid early

* amplitude sense
* a half unit on the nmos gate works against a pmos on the pmos gate that carries 1.25 times its
* current at rest, so sense falls only near the crest of an xi above about 30 mV
xsn dsn gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ half unit, 5 ua at rep; a quarter unit left the ratio's spread too near its margin
xsc sense cb dsn VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ $ cascode at the units' density, so xsn sees their vds
xsp sense gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ $ copy of xp1a at 6.25 ua, 1.25 times xsn at rest
xhn hit sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size
xhp hit sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size

* amplitude flag
* each hit empties hold at once, and a weak copy refills it, so en falls about 0.3 us after
* the last crest above the threshold
xfd hold hit VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size, empties 0.1 pF within a hit
xfu hold IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ long copy, about 0.45 ua
xch hold VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
+ $ 0.1 pF

* schmitt trigger on hold, so a hold that stops between its thresholds keeps the last state
xtp1 tp hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size
xtp2 en hold tp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size
xtn2 en hold tn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size
xtn1 tn hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size
xtfn VDD en tn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size, sets the upper threshold
xtfp VSS en tp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size, sets the lower threshold

* third stage, gated by the flag, and output driver
* with en low drv stays high and CLK low
xn3a drv mid n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ strong against xp3a, so drv trips early on the slow rise of mid
xn3b n3 en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ twice xn3a, so the pair falls almost as xn3a alone
xp3a drv mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size
xp3b drv en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum size, holds drv while en is low
xn4 CLK drv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ minimum length for the edges into 200 fF
xp4 CLK drv VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ three times xn4 for equal edges

* estimated wire loads
cw_gate gate VSS 2f
cw_gate_p gate_p VSS 2f
cw_amp amp VSS 2f
cw_d1 d1 VSS 2f
cw_d1p d1p VSS 2f
cw_mid mid VSS 2f
cw_drv drv VSS 2f
cw_n3 n3 VSS 1f
cw_rep rep VSS 2f
cw_dr dr VSS 1f
cw_dpr dpr VSS 1f
cw_cb cb VSS 5f
cw_sb sb VSS 1f
cw_cbp cbp VSS 5f
cw_sbp sbp VSS 1f
cw_nb nb VSS 2f
cw_pg pg VSS 5f
cw_rb1 rb1 VSS 2f
cw_rbp1 rbp1 VSS 2f
cw_rbp2 rbp2 VSS 2f
cw_pf1 pf1 VSS 2f
cw_dsn dsn VSS 1f
cw_sense sense VSS 2f
cw_hit hit VSS 1f
cw_hold hold VSS 2f
cw_tp tp VSS 1f
cw_tn tn VSS 1f
cw_en en VSS 2f
cw_clk CLK VSS 5f

.ends xo_buffer
