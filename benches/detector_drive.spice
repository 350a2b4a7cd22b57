* xi through the core's source impedance and load, mirror sink on idb, ota inputs
.param amp=0 fxo=26e6 rsrc=440 cload=14p
.param vsrc_amp={amp*sqrt(1+(2*3.14159265*fxo*rsrc*cload)**2)}

vdd vdd 0 {vdd}

vsig sig 0 dc 0.4 ac 1 sin(0.4 {vsrc_amp} {fxo})
rsrc sig xi {rsrc}
cload xi 0 {cload}
vmeas xi xipin 0

iidb idb 0 10u
ridb idb 0 10meg

xdut xipin vdet vref idb vdd 0 xo_detector

* lighter than the real pair, so that the ripple is not understated
cdet vdet 0 50f
cref vref 0 50f
