buffer_duty: duty of xo_buffer at 400 mV on xi, for mismatch samples

.include ../xo26/xo_buffer.spice

vdd vdd 0 {vdd}
vss vss 0 0

* crystal node: 440 ohm source impedance and the core's 14 pF
vsig src 0 dc 0.4 sin(0.4 0.4 26meg)
rsrc src xi 440
cxi xi 0 14p

* ibuf as the mirror gives it, a sink copy of an nmos master at 10 ua
iref 0 ng 10u
xnm ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnc ibuf ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
cw_ng ng 0 10f
cw_ibuf ibuf 0 10f

xdut xi clk ibuf vdd vss xo_buffer
cload clk 0 200f

* ten cycles to settle, then forty judged at 1000 points a cycle
.control
set wr_singlescale
let points = 1000
let first = 10*points
let last = 50*points - 1
save v(clk) v(vdd)
tran 38.46p 1.9231u 0 38.46p
linearize v(clk) v(vdd)
let clock = v(clk)
let half = mean(v(vdd))/2
let high = clock[first,last] gt half
let duty_pct = 100*mean(high)
print duty_pct
.endc
.end
