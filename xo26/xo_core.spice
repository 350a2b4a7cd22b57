.subckt xo_core XI XO ILS VSS

* gain device
* gm/id 19 at 300 ua (tt), 17 at slow_hot, 22 at fast_cold; l=0.5 keeps gm/gds above 100
xm1 XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=20 ad=81.2 as=81.2 pd=560.6 ps=560.6

* level shift and gate bias
* 46 kohm at the 10 ua ils copy holds xo about 0.46 v above the gate mean
xrls XO ILS VSS sky130_fd_pr__res_high_po w=0.35 l=42
* 590 kohm, 0.3 ohm of series loss at the crystal
xrb ILS XI VSS sky130_fd_pr__res_high_po w=0.35 l=640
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

* estimated wire loads
cw_xi XI VSS 20f
cw_xo XO VSS 20f
cw_ils ILS VSS 5f
.ends xo_core
