xo_core with the mirror on the crystal, vctrl held from a source
.include ../xo26/xo_core.spice
.include ../xo26/xo_mirror.spice
.include crystal.spice
.param vctrl=0 i0=1.25m pts=200 cycles=300

vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tm 0 0
vctrl vctrlsrc 0 {vctrl}
rctrl vctrlsrc vctrl 100k
xcore xi xo ils 0 xo_core
xmirror iref tm vctrl xo ils idb iota ibuf vdd 0 xo_mirror
vidb idb 0 1
viota iota 0 1
vibuf ibuf 0 1
xcrystal xi xo crystal r1=60 i0={i0}
xboard xi xo 0 board
cnext xi 0 1.5p

.tran {1/(26e6*pts)} {cycles/26e6}
.control
* saturation margins in the start-up state, vctrl low and xi at rest
op
foreach dev xpca xpcb xpcc
  let margin = 1000*(abs(@m.xmirror.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmirror.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "sat_{$dev}_mv = $&margin"
end
let xo_dc_v = v(xo)
let ils_dc_v = v(ils)
let xi_dc_v = v(xi)
print xo_dc_v ils_dc_v xi_dc_v
destroy all

* crest headroom near the regulated current, xi preset above the highest regulated amplitude
alterparam vctrl = 0.88
reset
set wr_singlescale
set wr_vecnames
save v(xi) v(xo)
run
wrdata core.txt v(xi) v(xo)
meas tran xi_max max v(xi) from=10u
meas tran xi_min min v(xi) from=10u
meas tran xo_min min v(xo) from=10u
let vds_crest_mv = 1000*xo_min
print vds_crest_mv
.endc
.end
