powerup: bias start-up of xo26 from a 10 us supply ramp
.include ../xo26/xo26.spice
.include crystal.spice

* supply ramp and pins
vdd vdd 0 pwl(0 0 10u {vdd})
iref iref 0 10u
rref iref 0 10meg
vtm tmdrive 0 0
rtm tmdrive tm 1k
xdut vdd 0 xi xo iref tm clk xo26
cclk clk 0 200f

* motional arm damped to 2 kohm, above the peak negative resistance, so nothing can grow
xcrystal xi xo crystal r1=2k i0=0
xboard xi xo 0 board

* klu matrix solver
.options klu

* the bias settles within 20 us of the ramp at every corner; the post script refuses a record
* whose last tenth still moves by more than 2.5 mV
.tran 2n 110u 0 2n

.control
set wr_singlescale
set wr_vecnames
save v(xi) v(xo) v(xdut.xbuffer.gate) v(xdut.vctrl) v(xdut.vdet) v(xdut.vref) v(xdut.xmirror.vpc) v(xdut.xmirror.pd2)
run
let bufin = v(xdut.xbuffer.gate)
let vpc = v(xdut.xmirror.vpc)
let pd2 = v(xdut.xmirror.pd2)
wrdata powerup.txt v(xi) v(xo) bufin v(xdut.vctrl) v(xdut.vdet) v(xdut.vref) vpc pd2
.endc
.end
