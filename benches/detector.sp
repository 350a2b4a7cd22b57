xo_detector transfer: dc output against sine amplitude at xi
.include ../xo26/xo_detector.spice
.include detector_drive.spice
.param probe_y=0 probe_x=0 probe_d2=0 probe_pg=0

* test currents at both ends of the two bias loops, off unless a loop run sets them
iprobe_y 0 xdut.y dc 0 ac {probe_y}
iprobe_x 0 xdut.x dc 0 ac {probe_x}
iprobe_d2 0 xdut.d2 dc 0 ac {probe_d2}
iprobe_pg 0 xdut.pg dc 0 ac {probe_pg}

* saturation margins come from bench copies of the devices at the block's sizes, driven at the
* block's node voltages, because device probes inside the block do not survive extraction
e_y y_copy 0 xdut.y 0 1
e_x x_copy 0 xdut.x 0 1
e_d2 d2_copy 0 xdut.d2 0 1
e_pg pg_copy 0 xdut.pg 0 1
e_vb vb_copy 0 xdut.vb 0 1
e_nd nd_copy 0 xdut.nd 0 1
e_sr sr_copy 0 xdut.sr 0 1
e_vdet vdet_copy 0 vdet 0 1
e_idb idb_copy 0 idb 0 1
xmp1 y_copy idb_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xmpa d2_copy pg_copy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
xmpb vb_copy pg_copy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
xmpn nd_copy pg_copy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
xm1 y_copy x_copy 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1
xm2 d2_copy y_copy x_copy 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmsd vdet_copy nd_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xmsr sr_copy nd_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

.control
set amps = ( 0 100 200 300 400 500 600 )
set pmos = ( xmp1 xmpa xmpb xmpn )
set nmos = ( xm1 xm2 xmsd xmsr )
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
foreach a $amps
  alterparam amp=$a*1e-3
  reset
  save v(xi) v(vdet) v(vref) v(xdut.sd) v(xdut.gd) v(xdut.vb)
  foreach dev $pmos
    save @m.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  end
  foreach dev $nmos
    save @m.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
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
  let margin = 1000*vecmin(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "sat_{$dev}_mv = $&margin"
end
foreach dev $nmos
  let margin = 1000*vecmin(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "sat_{$dev}_mv = $&margin"
end

* loop gains at rest: a test current into one end of a loop and then into the other gives
* T = -(v2/v1 with current into 1)(v1/v2 with current into 2). Nothing is cut, so the dc point holds.

* bias loop, y to x
alterparam amp=0
alterparam probe_y=1
reset
ac dec 40 1k 10g
let forward = v(xdut.x)/v(xdut.y)
set forward_plot = $curplot
alterparam probe_y=0
alterparam probe_x=1
reset
ac dec 40 1k 10g
let loop = -{$forward_plot}.forward*v(xdut.y)/v(xdut.x)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac bias_crossover_hz when loop_db=0 fall=1
meas ac bias_phase_deg find loop_deg at=bias_crossover_hz
let bias_gain_db = loop_db[0]
let bias_pm_deg = 180 + bias_phase_deg
print bias_gain_db bias_pm_deg

* diode loop, d2 to pg
alterparam probe_x=0
alterparam probe_d2=1
reset
ac dec 40 1k 10g
let forward = v(xdut.pg)/v(xdut.d2)
set forward_plot = $curplot
alterparam probe_d2=0
alterparam probe_pg=1
reset
ac dec 40 1k 10g
let loop = -{$forward_plot}.forward*v(xdut.d2)/v(xdut.pg)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac diode_crossover_hz when loop_db=0 fall=1
meas ac diode_phase_deg find loop_deg at=diode_crossover_hz
let diode_gain_db = loop_db[0]
let diode_pm_deg = 180 + diode_phase_deg
print diode_gain_db diode_pm_deg
.endc

.end
