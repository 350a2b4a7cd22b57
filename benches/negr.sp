negr: small-signal negative resistance of xo26 in its start-up state
.include ../xo26/xo26.spice
.include crystal.spice
.param tm=0

* supplies and pins
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tmdrive 0 {tm*vdd}
rtm tmdrive tm 1k
xdut vdd 0 xi xo iref tm clk xo26
cclk clk 0 200f

* crystal c0 and board; the probe stands in for the motional arm
xboard xi xo 0 board
c0 xi xo 2p
iprobe xo xi dc 0 ac 1

.control
ac lin 1 26meg 26meg
let rn_ohm = -real(v(xi) - v(xo))
let ctot_pf = -1e12 / (2 * pi * 26e6 * imag(v(xi) - v(xo)))
print rn_ohm ctot_pf
alterparam tm = 1
reset
ac lin 1 26meg 26meg
let rn_test_ohm = -real(v(xi) - v(xo))
print rn_test_ohm
.endc
.end
