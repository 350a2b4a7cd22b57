buffer_duty: duty of xo_buffer at 400 mV on xi, for mismatch samples

.include ../xo26/xo_buffer.spice
.param amp=0.4

vdd vdd 0 {vdd}
vss vss 0 0

iref 0 ng 10u
.include buffer_drive.spice
xdut xi clk ibuf vdd vss xo_buffer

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
