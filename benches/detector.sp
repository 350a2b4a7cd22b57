xo_detector transfer: dc output against sine amplitude at xi
.include ../xo26/xo_detector.spice
.param amp=0 fxo=26e6 rsrc=440 cload=14p
.param vsrc_amp={amp*sqrt(1+(2*3.14159265*fxo*rsrc*cload)**2)}

vdd vdd 0 {vdd}

* xi through the core's source impedance and load
vsig sig 0 dc 0.4 ac 1 sin(0.4 {vsrc_amp} {fxo})
rsrc sig xi {rsrc}
cload xi 0 {cload}
vmeas xi xipin 0

* idb sink of the mirror
iidb idb 0 10u
ridb idb 0 10meg

xdut xipin vdet vref idb vdd 0 xo_detector

* ota inputs, lighter than the real pair so that the ripple is not understated
cdet vdet 0 50f
cref vref 0 50f

.control
set amps = ( 0 100 200 300 400 500 600 )
set pmos = ( xmp1 xmpa xmpb xmpn )
set nmos = ( xm2 xmsd xmsr )
let count = 7
let xi_list = vector(count)
let diff_list = vector(count)
let vref_list = vector(count)
let drift_list = vector(count)
let k = 0

* load on xi
ac lin 1 26e6 26e6
let cin_ff = 1e15*imag(i(vmeas)/v(xipin))/(2*pi*26e6)
print cin_ff

* transfer, 156 cycles to settle
* the device probes need --schematic once the detector is drawn, because extraction renumbers devices
foreach a $amps
  alterparam amp=$a*1e-3
  reset
  save v(xi) v(vdet) v(vref) v(xdut.sd) v(xdut.gd) v(xdut.vb)
  foreach dev $pmos
    save @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  end
  foreach dev $nmos
    save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  tran 192.3p 8u 6u
  meas tran vdet_avg avg v(vdet) from=7u to=8u
  meas tran vref_avg avg v(vref) from=7u to=8u
  meas tran hold_late avg v(xdut.sd) from=7u to=8u
  meas tran hold_early avg v(xdut.sd) from=6u to=7u
  meas tran xi_max max v(xi) from=7u to=8u
  meas tran xi_min min v(xi) from=7u to=8u
  if k = 0
    meas tran vb_v avg v(xdut.vb) from=7u to=8u
  end
  let diff = 1000*(vdet_avg - vref_avg)
  echo "diff_{$a}_mv = $&diff"
  let xi_list[k] = 500*(xi_max - xi_min)
  let diff_list[k] = diff
  let vref_list[k] = vref_avg
  let drift_list[k] = 1000*abs(hold_late - hold_early)
  let k = k + 1
end

* set point between the two amplitudes that bracket vdet = vref
let j = 0
let found = 0
while j < count - 1
  if found = 0
    if diff_list[j] <= 0
      if diff_list[j+1] > 0
        let found = 1
        let lo = j
      end
    end
  end
  let j = j + 1
end
if found = 1
  let hi = lo + 1
  let frac = -diff_list[lo]/(diff_list[hi] - diff_list[lo])
  let a_set_mv = xi_list[lo] + frac*(xi_list[hi] - xi_list[lo])
  let gain_det = (diff_list[hi] - diff_list[lo])/(xi_list[hi] - xi_list[lo])
  print a_set_mv gain_det
else
  echo "error: vdet never crosses vref between 0 and 600 mV"
end

let vref_v = vref_list[0]
let vref_shift_mv = 1000*vecmax(abs(vref_list - vref_list[0]))
let drift_mv = vecmax(drift_list)
print vref_v vref_shift_mv drift_mv

* ripple and headroom at the largest amplitude
meas tran vdet_max max v(vdet) from=7.8u to=8u
meas tran vdet_min min v(vdet) from=7.8u to=8u
meas tran gate_crest_v max v(xdut.gd)
let ripple_mv = 1000*(vdet_max - vdet_min)
print ripple_mv
foreach dev $pmos
  let margin = 1000*vecmin(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "sat_{$dev}_mv = $&margin"
end
foreach dev $nmos
  let margin = 1000*vecmin(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "sat_{$dev}_mv = $&margin"
end
.endc

.end
