noise: phase-noise floor estimate of xo26 from .noise at the start-up operating point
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
xcrystal xi xo crystal r1=60
xboard xi xo 0 board

* test current into xi, zero at dc and noiseless, drives the gain run
iprobe 0 xi dc 0 ac 1

* ngspice has no periodic noise analysis, so the floor is an estimate: S_v / A^2 at 1 MHz
* offset, with A = 400 mV, the set point at tt. S_v is xi's own noise plus the buffer's
* input-referred noise, read at the first stage's output and divided by the gain from xi
.control
noise v(xi) iprobe lin 1 27meg 27meg
let sv_xi = onoise_spectrum^2
set xi_plot = $curplot

noise v(xdut.xbuffer.amp) iprobe lin 1 27meg 27meg
let sv_amp = onoise_spectrum^2
set amp_plot = $curplot

ac lin 1 27meg 27meg
let buffer_gain = mag(v(xdut.xbuffer.amp)/v(xi))
let sv_total = {$amp_plot}.sv_amp/buffer_gain^2
let sv_buffer = sv_total - {$xi_plot}.sv_xi
let xi_floor_dbc = 10*log10({$xi_plot}.sv_xi/0.16)
let buffer_floor_dbc = 10*log10(sv_buffer/0.16)
let pn_floor_dbc = 10*log10(({$xi_plot}.sv_xi + sv_buffer)/0.16)
print buffer_gain xi_floor_dbc buffer_floor_dbc pn_floor_dbc
.endc
.end
