xo_detector set point: xi amplitude at which the detector and its replica balance
.include ../xo26/xo_detector.spice
.include detector_drive.spice

* the detector bench's transfer on the amplitudes that bracket the set point. The difference
* settles to 1 uv within 1.5 us (slow_hot, extracted), so 2 us stand in for the detector bench's 6 us.
.control
set amps = ( 300 400 500 600 )
let count = 4
let xi_list = vector(count)
let diff_list = vector(count)
let k = 0

foreach a $amps
  alterparam amp=$a*1e-3
  reset
  save v(xi) v(vdet) v(vref)
  tran 192.3p 3u 2u
  meas tran vdet_avg avg v(vdet) from=2u to=3u
  meas tran vref_avg avg v(vref) from=2u to=3u
  meas tran xi_max max v(xi) from=2u to=3u
  meas tran xi_min min v(xi) from=2u to=3u
  let xi_list[k] = 500*(xi_max - xi_min)
  let diff_list[k] = 1000*(vdet_avg - vref_avg)
  let k = k + 1
end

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
  print a_set_mv
else
  echo "error: vdet never crosses vref between 300 and 600 mV"
end
.endc

.end
