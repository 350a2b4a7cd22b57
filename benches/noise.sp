noise: phase-noise floor estimate of xo26 from .noise at the start-up operating point
.include ../xo26/xo26.spice
.include crystal.spice

* supplies and pins
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tmdrive 0 0 ac 0
rtm tmdrive tm 1k
xdut vdd 0 xi xo iref tm clk xo26
cclk clk 0 200f
xcrystal xi xo crystal r1=60
xboard xi xo 0 board

* ngspice has no periodic noise analysis, so the floor is an estimate: S_v(xi) / A^2 at 1 mhz
* offset, with A = 400 mv, the set point at tt
.control
noise v(xi) vtm lin 1 27meg 27meg
setplot noise1
let sv_xi = onoise_spectrum * onoise_spectrum
let pn_floor_dbc = 10 * log10(sv_xi / 0.16)
print sv_xi pn_floor_dbc
.endc
.end
