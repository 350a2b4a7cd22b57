* crystal node: 440 ohm source impedance and the core's 14 pF
vsig src 0 dc 0.4 sin(0.4 {amp} 26meg) ac 1
rsrc src xi 440
cxi xi 0 14p

* ibuf as the mirror gives it, a sink copy of an nmos master at 10 ua
xnm ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnc ibuf ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
cw_ng ng 0 10f
cw_ibuf ibuf 0 10f

cload clk 0 200f
