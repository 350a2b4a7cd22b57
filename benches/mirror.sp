xo_mirror alone: core current against vctrl and test mode
.include ../xo26/xo_mirror.spice
.param tm=0 vxo=1.2

vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tm 0 {tm}
vctrl vctrl 0 0.1
vib ib 0 {vxo}
vils ils 0 0.3
vidb idb 0 1.0
viota iota 0 1.0
vibuf ibuf 0 1.0
xmirror iref tm vctrl ib ils idb iota ibuf vdd 0 xo_mirror

.control
op
let vpc = v(xmirror.vpc)
let vref = v(iref)
let vpa = v(xmirror.pa)
let vng = v(xmirror.ng)
let ib_ua = i(vib) * 1e6
let ils_ua = i(vils) * 1e6
let idb_ua = i(vidb) * 1e6
print vpc vref vpa vng ib_ua ils_ua idb_ua
dc vib 0.8 1.6 0.05
let icore = i(vib) * 1e6
let vga = v(xmirror.ga)
print icore vga

* floor, steal device driven from the supply and ib at its start-up level
alter vib dc = 1.1
let top = v(vdd)[0]
alter vctrl dc = $&top
op
let ib_floor_ua = i(vib) * 1e6
let nc_floor = v(xmirror.nc)
print ib_floor_ua nc_floor
alter vctrl dc = 0.1
alterparam tm = 1.8
reset
op
let ib_tm_ua = i(vib) * 1e6
let vpc_tm = v(xmirror.vpc)
let vpct_tm = v(xmirror.vpct)
let vref_tm = v(iref)
let vpd2_tm = v(xmirror.pd2)
let vnc_tm = v(xmirror.nc)
print ib_tm_ua vpc_tm vpct_tm vref_tm vpd2_tm vnc_tm
.endc
.end
