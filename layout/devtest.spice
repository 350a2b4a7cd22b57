.subckt devtest N1D N1G N1S N2D N2G N2S P1D P1G P1S P1B P2D P2G P2S P2B RA RB QA QB CT CB VSS

xn1 N1D N1G N1S VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4
xn2 N2D N2G N2S VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=3
xp1 P1D P1G P1S P1B sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4
xp2 P2D P2G P2S P2B sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2

* four equal segments in series
xr1 RA R12 VSS sky130_fd_pr__res_high_po w=0.35 l=8
xr2 R12 R23 VSS sky130_fd_pr__res_high_po w=0.35 l=8
xr3 R23 R34 VSS sky130_fd_pr__res_high_po w=0.35 l=8
xr4 R34 RB VSS sky130_fd_pr__res_high_po w=0.35 l=8
xq QA QB VSS sky130_fd_pr__res_high_po w=0.69 l=4

xc CT CB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends devtest
