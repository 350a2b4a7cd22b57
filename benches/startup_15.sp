startup_15: xo26 on a 15 ohm crystal from rest, the loop's first overshoot and the core current
.include ../xo26/xo_core.spice
.include ../xo26/xo_mirror.spice
.include ../xo26/xo_detector.spice
.include ../xo26/xo_ota.spice
.include ../xo26/xo_buffer.spice
.include crystal.spice

* the top level of xo26/xo26.spice with a 0 v probe in the core current, from the mirror into xo
.subckt xo26_probe VDD VSS XI XO IREF TM CLK
xcore XI XO ILS VSS xo_core
xmirror IREF TM VCTRL IB ILS IDB IOTA IBUF VDD VSS xo_mirror
vcore IB XO 0
xdetector XI VDET VREF IDB VDD VSS xo_detector
xota VDET VREF VCTRL IOTA VDD VSS xo_ota
xbuffer XI CLK IBUF VDD VSS xo_buffer
cw_vctrl VCTRL VSS 10f
cw_vdet VDET VSS 10f
cw_vref VREF VSS 10f
cw_idb IDB VSS 10f
cw_iota IOTA VSS 10f
cw_ibuf IBUF VSS 10f
.ends xo26_probe

* supplies and pins
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tmdrive 0 0
rtm tmdrive tm 1k
xdut vdd 0 xi xo iref tm clk xo26_probe
cclk clk 0 200f

* 4.5 ua of motional current puts about 1.55 mv at xi
xcrystal xi xo crystal r1=15 i0=4.5u
xboard xi xo 0 board

* 60 points a cycle, 0.7 ms: past the first overshoot, the floor and the return to the set point
.tran 641.8p 0.7m 0 641.8p

.control
set wr_singlescale
set wr_vecnames
save v(xi) v(xo) v(xdut.vctrl) v(xdut.xota.hold) i(v.xdut.vcore)
run
wrdata startup_15.txt v(xi) v(xo) v(xdut.vctrl) v(xdut.xota.hold) i(v.xdut.vcore)
.endc
.end
