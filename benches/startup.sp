startup: xo26 on the crystal from rest, amplitude growth and the loop's first settling
.include ../xo26/xo26.spice
.include crystal.spice

* supplies and pins
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tmdrive 0 0
rtm tmdrive tm 1k
xdut vdd 0 xi xo iref tm clk xo26
cclk clk 0 200f

* a 5 ua motional seed puts about 2.5 mv at xi, in the small-signal range and far below the
* loop's set point; from the thermal level the growth would take 5 ms more of simulation
xcrystal xi xo crystal r1=60 i0=5u
xboard xi xo 0 board

* 60 points a cycle, 0.75 ms: past the first overshoot at slow_hot
.tran 641.8p 0.75m 0 641.8p

.control
set wr_singlescale
set wr_vecnames
save v(xi) v(xdut.vctrl)
run
wrdata startup.txt v(xi) v(xdut.vctrl)
.endc
.end
