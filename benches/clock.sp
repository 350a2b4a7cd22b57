clock: xo26 on the crystal, buffered clock frequency and duty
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

* crystal, integrator and vctrl preset near the regulated point, about 400 mV at xi
xcrystal xi xo crystal r1=60 i0=1.15m
xboard xi xo 0 board
.ic v(xdut.vctrl)=0.76 v(xdut.xota.hold)=0.76

* the window opens after 150 cycles, when xi's mean has followed the amplitude down
* 1000 points a cycle keep the trapezoidal frequency error near 3 ppm
.tran 38.52p 17.33u 5.77u 38.52p

.control
set wr_singlescale
set wr_vecnames
save v(xi) v(clk)
run
wrdata clock.txt v(xi) v(clk)
.endc
.end
