clock_tm: xo26 in test mode on the crystal, buffered clock at the self-limited level
.include ../xo26/xo26.spice
.include crystal.spice

* supplies and pins, tm high
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tmdrive 0 {vdd}
rtm tmdrive tm 1k
xdut vdd 0 xi xo iref tm clk xo26
cclk clk 0 200f

* preset to about 196 mV at xi at slow_hot, under the 209 mV or so that test mode holds there,
* the lowest self-limited level of the four corners
xcrystal xi xo crystal r1=60 i0=0.60m
xboard xi xo 0 board

* integrator at 0 V, where the loop leaves it in test mode with the amplitude below the set point.
* .ic rather than uic keeps the operating point solved around it
.ic v(xdut.vctrl)=0 v(xdut.xota.hold)=0

* klu matrix solver
.options klu

* 100 points a cycle, 300 cycles to settle the dc bias, 300 judged
.tran 0.3852n 23.112u 11.556u 0.3852n

.control
set wr_singlescale
set wr_vecnames
save v(xi) v(clk)
run
wrdata clock_tm.txt v(xi) v(clk)
.endc
.end
