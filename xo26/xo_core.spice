* xo_core: current-starved nmos pierce core

.subckt xo_core XI XO ILS VSS

* gain device
xm1 XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=20 ad=81.2 as=81.2 pd=560.6 ps=560.6

* level shift and gate bias
xrls XO ILS VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb ILS XI VSS sky130_fd_pr__res_high_po w=0.35 l=640
xcfoot1 ILS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* load capacitors, tiled under the 40 um plate limit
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
