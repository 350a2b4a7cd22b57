core_rn: small-signal negative resistance of xo_core alone at its start-up bias
.include ../xo26/xo_core.spice
.include crystal.spice

* start-up bias: all 30 mirror units into xo, the 10 ua level-shift copy out of ils
ib 0 xo dc 300u
ils ils 0 dc 10u
xdut xi xo ils 0 xo_core

* crystal c0 and board; the probe stands in for the motional arm
xboard xi xo 0 board
c0 xi xo 2p
iprobe xo xi dc 0 ac 1

.control
op
let xo_dc_v = v(xo)
let xi_dc_v = v(xi)
let ils_dc_v = v(ils)
print xo_dc_v xi_dc_v ils_dc_v
ac lin 1 26meg 26meg
let rn_ohm = -real(v(xi) - v(xo))
let ctot_pf = -1e12 / (2 * pi * 26e6 * imag(v(xi) - v(xo)))
print rn_ohm ctot_pf
.endc
.end
