mirror_ib: core current of xo_mirror alone, normal and test mode
.include ../xo26/xo_mirror.spice
.param tm=0

* pins held at their levels in the start-up state of the macro
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tm 0 {tm*vdd}
vctrl vctrl 0 0
vib ib 0 1.1
vils ils 0 0.65
vidb idb 0 0.65
viota iota 0 0.75
vibuf ibuf 0 0.55
xdut iref tm vctrl ib ils idb iota ibuf vdd 0 xo_mirror

.control
op
let ib_ua = i(vib) * 1e6
let ils_ua = -i(vils) * 1e6
let idb_ua = -i(vidb) * 1e6
let iota_ua = -i(viota) * 1e6
let ibuf_ua = -i(vibuf) * 1e6
let vpc_v = v(xdut.vpc)
let pd2_v = v(xdut.pd2)
print ib_ua ils_ua idb_ua iota_ua ibuf_ua vpc_v pd2_v
alterparam tm = 1
reset
op
let ib_test_ua = i(vib) * 1e6
print ib_test_ua
.endc
.end
