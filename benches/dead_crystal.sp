dead_crystal: xo26 on a crystal of 600 ohm, which cannot start, ringing down from 5 mV at xi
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

* r1 lies above the start-up negative resistance at every corner, so the ring decays;
* the motional seed gives about 5 mV at xi
xcrystal xi xo crystal r1=600 i0=16.4u
xboard xi xo 0 board

* klu matrix solver
.options klu

* 50 points a cycle for 100 us
.tran 0.7692n 100u 0 0.7692n

.control
set wr_singlescale
set wr_vecnames
save v(xi) v(clk)
run
wrdata dead_crystal.txt v(xi) v(clk)
.endc
.end
