xo_ota block bench: gain, offset, output range and loop filter

.include ../xo26/xo_ota.spice

.param vcm=0.34

vdd vdd 0 {vdd}

* inputs through the detector's output resistance and filter cap
vcm cm 0 {vcm}
vdiff pos cm 0
rinp pos inp 227k
cinp inp 0 100f
rinn cm inn 227k
cinn inn 0 100f

* bias sink from the mirror
ibias ibias 0 10u
rbias ibias 0 10meg

* steal device gate, and the probe for the impedance run
cgate vctrl 0 10f
iprobe 0 vctrl dc 0 ac 1

xdut inp inn vctrl ibias vdd 0 xo_ota

* second copy with its output held, for the transconductance
vddh vddh 0 {vdd}
ibiash ibiash 0 10u
rbiash ibiash 0 10meg
vhold held 0 0.88
xheld inp inn held ibiash vddh 0 xo_ota

.control
* vctrl at balance and at the ends of the steal range
let mid = 0.88
* ends of the regulated range, 60 ohm crystal at the low end and 15 ohm at the high end
let regulated_low = 0.73
let regulated_high = 0.89
let bottom = 0.5
let top = 1.0
alter vhold dc = $&mid

* both ends of the vref range over corners, worst case printed
set levels = ( 280 320 )
let gain_list = vector(2)
let gm_list = vector(2)
let offset_list = vector(2)
let range_list = vector(2)
let bottom_list = vector(2)
let top_list = vector(2)
let margin_list = vector(2)
let low_list = vector(2)
let high_list = vector(2)
let idd_list = vector(2)
let k = 0

foreach level $levels
  let common = $level*1e-3
  alter vcm dc = $&common

  * transfer, open and held outputs
  alter vdiff dc = 0
  dc vdiff -50m 50m 20u
  let slope = deriv(v(vctrl))
  let transconductance = deriv(i(vhold))
  meas dc input_v when v(vctrl)=$&mid
  meas dc bottom_v when v(vctrl)=$&bottom
  meas dc top_v when v(vctrl)=$&top
  meas dc slope_vv find slope when v(vctrl)=$&mid
  meas dc low_v when v(vctrl)=$&regulated_low
  meas dc high_v when v(vctrl)=$&regulated_high
  let range_list[k] = 1e3*max(abs(low_v), abs(high_v))
  meas dc gm_s find transconductance when i(vhold)=0
  set balance = "$&input_v"
  let offset_list[k] = 1e3*input_v
  let bottom_list[k] = 1e3*bottom_v
  let top_list[k] = 1e3*top_v
  let gain_list[k] = 20*log10(slope_vv)
  let gm_list[k] = 1e6*gm_s

  * tail headroom at balance, with v_dsat taken as 2/(gm/id)
  alter vdiff dc = $balance
  op
  let source_drain = v(vdd) - v(xdut.tail)
  let dsat = 2*@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[id]/@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[gm]
  let margin_list[k] = 1e3*(source_drain - dsat)
  let shown_offset = offset_list[k]
  let shown_top = top_list[k]
  let shown_margin = margin_list[k]
  echo "offset_{$level}_mv = $&shown_offset"
  let shown_range = range_list[k]
  echo "offset_range_{$level}_mv = $&shown_range"
  echo "offset_top_{$level}_mv = $&shown_top"
  echo "tail_margin_{$level}_mv = $&shown_margin"

  * output range
  alter vdiff dc = 50m
  op
  let high_list[k] = v(vctrl)
  alter vdiff dc = -50m
  op
  let low_list[k] = v(vctrl)

  * supply current at balance, from a transient
  alter vdiff dc = $balance
  tran 1u 200u
  meas tran supply_a avg i(vdd) from=100u to=200u
  let idd_list[k] = -1e6*supply_a
  let k = k + 1
end

let gain_db = vecmin(gain_list)
let gm_us = vecmin(gm_list)
let offset_mv = vecmax(abs(offset_list))
let offset_range_mv = vecmax(range_list)
let offset_bottom_mv = vecmax(abs(bottom_list))
let offset_top_mv = vecmax(abs(top_list))
let tail_margin_mv = vecmin(margin_list)
let vctrl_min_v = vecmax(low_list)
let vctrl_max_v = vecmin(high_list)
let idd_ua = vecmax(idd_list)
print gain_db gm_us offset_mv offset_range_mv offset_bottom_mv offset_top_mv tail_margin_mv
print vctrl_min_v vctrl_max_v idd_ua

* vctrl impedance at balance, mid common mode
* y = 1/ro + 1/(r_z + 1/(jw c_int)): c_int from the susceptance at 10 hz,
* r_z from the conductance at 100 khz less that at 10 hz
alter vcm dc = 0.34
alter vdiff dc = 0
dc vdiff -50m 50m 20u
meas dc input_v when v(vctrl)=$&mid
alter vdiff dc = $&input_v
ac dec 10 1 1meg
let admittance = 1/v(vctrl)
let conductance = real(admittance)
let susceptance = imag(admittance)
meas ac g_low_s find conductance at=10
meas ac b_low_s find susceptance at=10
meas ac g_high_s find conductance at=100k
let rout_mohm = 1e-6/g_low_s
let cint_pf = 1e12*b_low_s/(2*pi*10)
let rz_mohm = 1e-6/(g_high_s - g_low_s)
let tz_us = rz_mohm*cint_pf
let f_zero_khz = 1e3/(2*pi*tz_us)
print rout_mohm cint_pf rz_mohm tz_us f_zero_khz
.endc

.end
