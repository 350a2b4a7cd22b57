* xo_detector transfer, dc output against sine amplitude at xi

.include ../xo26/xo_detector.spice

.param amp=0
.param fxo=26e6
.param rsrc=440
.param cload=14p
.param vsrc_amp={amp*sqrt(1+(2*3.14159265*fxo*rsrc*cload)**2)}

vdd vdd 0 {vdd}

* drive and core load
vsig sig 0 dc 0.4 ac 1 sin(0.4 {vsrc_amp} {fxo})
rsrc sig xi {rsrc}
cload xi 0 {cload}
vmeas xi xipin 0

* bias current from the mirror
iidb idb 0 10u
ridb idb 0 10meg

xdut xipin vdet vref idb vdd 0 xo_detector

* ota input gates
cdet vdet 0 50f
cref vref 0 50f

.control
set amps = ( 0 200 300 400 500 600 )
let amp_list = vector(6)
let xi_list = vector(6)
let diff_list = vector(6)
let hold_list = vector(6)
let k = 0

ac lin 1 26e6 26e6
let cin = imag(i(vmeas)/v(xipin))/(2*pi*26e6)
let cin_ff = cin*1e15
print cin_ff

foreach a $amps
  alterparam amp=$a*1e-3
  reset
  tran 192.3p 8u 6u
  meas tran vdet_avg avg v(vdet) from=7u to=8u
  meas tran vref_avg avg v(vref) from=7u to=8u
  meas tran hold_avg avg v(xdut.sd) from=7u to=8u
  meas tran hold_early avg v(xdut.sd) from=6u to=7u
  meas tran xi_max max v(xi) from=7u to=8u
  meas tran xi_min min v(xi) from=7u to=8u
  meas tran vdet_max max v(vdet) from=7.8u to=8u
  meas tran vdet_min min v(vdet) from=7.8u to=8u
  let val = 1000*(vdet_avg - vref_avg)
  echo "diff_{$a}_mv = $&val"
  let drift = 1000*(hold_avg - hold_early)
  echo "drift_{$a}_mv = $&drift"
  let amp_list[k] = $a
  let xi_list[k] = 500*(xi_max - xi_min)
  let diff_list[k] = val
  let hold_list[k] = hold_avg
  let vref_last = vref_avg
  let ripple_last = 1000*(vdet_max - vdet_min)
  let k = k + 1
end

* set point between the two runs that bracket vdet = vref
let j = 0
let found = 0
while j < 5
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
  let lo1 = lo + 1
  let frac = -diff_list[lo]/(diff_list[lo1] - diff_list[lo])
  let a_set_mv = xi_list[lo] + frac*(xi_list[lo1] - xi_list[lo])
  let gain_det = (hold_list[lo1] - hold_list[lo])/(1e-3*(xi_list[lo1] - xi_list[lo]))
  print a_set_mv gain_det
else
  echo "error: vdet never crosses vref between 0 and 600 mV"
end
let vref_v = vref_last
let ripple_mv = ripple_last
print vref_v ripple_mv
print xi_list
.endc

.end
