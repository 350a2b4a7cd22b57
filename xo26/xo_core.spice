.subckt xo_core XI XO ILS VSS

* gain device
* gm/id 19 at 300 ua (tt), 17 at slow_hot, 22 at fast_cold; l=0.5 keeps gm/gds above 100
xm1 XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=20 ad=81.2 as=81.2 pd=560.6 ps=560.6

* level shift and gate bias
* 43 kohm at the 10 ua ils copy holds xo about 0.43 v above the gate mean
xrls XO ILS VSS sky130_fd_pr__res_high_po w=0.35 l=42
* 638 kohm, 0.3 ohm of series loss at the crystal
* 16 equal segments; l=39.1 keeps the 637.7 kohm (tt) of one l=640 device within 0.1 %,
* because every segment adds a head of about 0.7 kohm
xrb1 ILS RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb12 RB11 RB12 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb13 RB12 RB13 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb14 RB13 RB14 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb15 RB14 RB15 VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
xrb16 RB15 XI VSS sky130_fd_pr__res_high_po w=0.35 l=39.1
* 2 pf holds the foot still, so the ils sink sees no swing through rls
xcfoot1 ILS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* load capacitors, tiled under the 40 um plate limit
* ca is the smaller because the gate of xm1 adds about 1.2 pf on xi
xca1 XI VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xca2 XI VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xca3 XI VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xca4 XI VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcb1 XO VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcb2 XO VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcb3 XO VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcb4 XO VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
.ends xo_core
