* xo_buffer block bench

.include ../xo26/xo_buffer.spice

.param amp=0.4
.param vstart={vdd}
.param step=0

* supply, held at vdd except in the power-up run
vdd vdd 0 pwl(0 {vstart} 10u {vdd})
vss vss 0 0

* the step run raises the reference by a tenth at 10 us
iref 0 ng pwl(0 10u 10u 10u 10.01u {10u*(1+step)})
.include buffer_drive.spice
vprobe xi xin 0
xdut xin clk ibuf vdd vss xo_buffer

.control
set wr_singlescale
let period = 1/26e6
let points = 1000
let first = 10*points
let cycles = 40
let last = (10+cycles)*points - 1

* input admittance at the operating point
* the feedback resistor around a lagging inverter looks inductive, so cin_ff can come out negative
save v(xi) i(vprobe)
ac lin 1 26meg 26meg
let admittance = i(vprobe)/v(xi)
let cin_ff = 1e15*imag(admittance)/(2*pi*26e6)
let rin_kohm = 1e-3/real(admittance)
print cin_ff rin_kohm
destroy all

* duty and supply current against amplitude
foreach tag 70 150 400 600
  alterparam amp = {$tag}m
  reset
  save v(clk) v(vdd) i(vdd) v(xi) i(vprobe)
  tran 38.46p 1.9231u 0 192.3p
  linearize v(clk) v(vdd) i(vdd) v(xi) i(vprobe)
  let half = mean(v(vdd))/2
  let clock = v(clk)
  let window = clock[first,last]
  let high = window gt half
  let duty = 100*mean(high)
  echo "duty_{$tag}_pct = $&duty"
  if $tag = 400
    let supply = -i(vdd)
    let idd_ua = 1e6*mean(supply[first,last])
    print idd_ua

    * input admittance at the fundamental, large signal
    let phase = 2*pi*26e6*time
    let cosine = cos(phase[first,last])
    let sine = sin(phase[first,last])
    let drive = v(xi)
    let current = i(vprobe)
    let vc = 2*mean(drive[first,last]*cosine)
    let vs = 2*mean(drive[first,last]*sine)
    let ic = 2*mean(current[first,last]*cosine)
    let is = 2*mean(current[first,last]*sine)
    let magnitude = vc^2 + vs^2
    let cin_400_ff = 1e15*(ic*vs - is*vc)/magnitude/(2*pi*26e6)
    let rin_400_kohm = 1e-3*magnitude/(ic*vc + is*vs)
    print cin_400_ff rin_400_kohm
  end
  if $tag = 70
    let missing = 0
    let cycle = 0
    while cycle < cycles
      let start = first + cycle*points
      let piece = clock[start,start+points-1]
      if vecmax(piece) < 1.8*half
        let missing = missing + 1
      else
        if vecmin(piece) > 0.2*half
          let missing = missing + 1
        end
      end
      let cycle = cycle + 1
    end
    let pulses_missing = missing
    print pulses_missing
  end
  destroy all
end

* smallest amplitude with a full clk pulse in every judged cycle, by bisection of the source's
* amplitude between 5 mV and 140 mV
let quiet = 5m
let clean = 140m
let halving = 0
while halving < 7
  let trial = (quiet + clean)/2
  alterparam amp = $&trial
  reset
  save v(clk) v(vdd)
  tran 38.46p 1.9231u 0 192.3p
  linearize v(clk) v(vdd)
  let half = mean(v(vdd))/2
  let clock = v(clk)
  let missing = 0
  let cycle = 0
  while cycle < cycles
    let start = first + cycle*points
    let piece = clock[start,start+points-1]
    if vecmax(piece) < 1.8*half
      let missing = missing + 1
    else
      if vecmin(piece) > 0.2*half
        let missing = missing + 1
      end
    end
    let cycle = cycle + 1
  end
  set missing = "$&missing"
  destroy all
  if $missing = 0
    let clean = trial
  else
    let quiet = trial
  end
  let halving = halving + 1
end

* the figure is the amplitude at xi, below the source's, and is printed only if the last run is clean
alterparam amp = $&clean
reset
save v(clk) v(vdd) v(xi)
tran 38.46p 1.9231u 0 192.3p
linearize v(clk) v(vdd) v(xi)
let half = mean(v(vdd))/2
let clock = v(clk)
let drive = v(xi)
let missing = 0
let cycle = 0
while cycle < cycles
  let start = first + cycle*points
  let piece = clock[start,start+points-1]
  if vecmax(piece) < 1.8*half
    let missing = missing + 1
  else
    if vecmin(piece) > 0.2*half
      let missing = missing + 1
    end
  end
  let cycle = cycle + 1
end
if missing = 0
  let threshold_mv = 1e3*(vecmax(drive[first,last]) - vecmin(drive[first,last]))/2
  print threshold_mv
end
destroy all

* idle current and bias step response, no oscillation
* overshoot of the first gate's bias is read against its settled change from the step
alterparam amp = 0
alterparam step = 0.1
reset
save v(xdut.gate) i(vdd)
tran 10n 40u
linearize v(xdut.gate) i(vdd)
let supply = -i(vdd)
let bias = v(xdut.gate)
let idle_ua = 1e6*mean(supply[500,999])
let before = mean(bias[800,999])
let after = mean(bias[3600,4000])
let bias_overshoot_pct = 100*(vecmax(bias[1000,4000]) - after)/(after - before)
print idle_ua bias_overshoot_pct
destroy all

* power-up from a 10 us ramp with a 400 mV sine present
* settling is counted from the end of the ramp, over whole cycles, against the mean of the last ten
alterparam vstart = 0
alterparam amp = 400m
alterparam step = 0
reset
save v(clk) v(xdut.gate) v(xdut.gate_p) v(vdd)
tran 0.3846n 40u 0 192.3p
linearize v(clk) v(xdut.gate) v(xdut.gate_p) v(vdd)
let points = 100
let total = 1040
let ramp = 260
let clock = v(clk)
let bias = v(xdut.gate)
let bias_p = v(xdut.gate_p)
let half = v(vdd)[total*points-1]/2
let final = mean(bias[(total-10)*points,total*points-1])
let final_p = mean(bias_p[(total-10)*points,total*points-1])
let bias_late = ramp
let clock_late = ramp
let cycle = 0
while cycle < total
  let start = cycle*points
  let stop = start + points - 1
  if abs(mean(bias[start,stop]) - final) > 5m
    let bias_late = cycle + 1
  end
  if abs(mean(bias_p[start,stop]) - final_p) > 5m
    let bias_late = cycle + 1
  end
  let piece = clock[start,stop]
  let duty = 100*mean(piece gt half)
  if vecmax(piece) < 1.8*half
    let clock_late = cycle + 1
  end
  if vecmin(piece) > 0.2*half
    let clock_late = cycle + 1
  end
  if abs(duty - 50) > 5
    let clock_late = cycle + 1
  end
  let cycle = cycle + 1
end
if bias_late < ramp
  let bias_late = ramp
end
if clock_late < ramp
  let clock_late = ramp
end
let bias_settle_us = 1e6*(bias_late - ramp)*period
let clk_settle_us = 1e6*(clock_late - ramp)*period
print bias_settle_us clk_settle_us
.endc

.end
