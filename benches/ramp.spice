Sorva start-up from a supply ramp of any length
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

.param ramp = 10u
.csparam ramp_end = {1u + ramp}
.csparam final_from = {1u + ramp + 180u}
.csparam tstop = {1u + ramp + 200u}

* supply ramp after 1 us at 0 V
Vsupply supply 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
Rsupply supply vdd 10

* PD held low
Rpd 0 pd 1k

* code 14 on the fuse pins, following the supply
Rb4 0 b4 1k
Rb3 supply b3 1k
Rb2 supply b2 1k
Rb1 supply b1 1k
Rb0 0 b0 1k
Rshift 0 shift 1k

Xbgr vdd 0 pg pg va vref pd b0 b1 b2 b3 b4 shift start sorva_bgr
Xstartup vdd 0 pg va pd ready start sorva_startup
Cload vref 0 2p

.control
save v(vref) v(ready) v(vdd)
* same charge tolerance as the startup bench; steps of 1 us stopped the solver in an npn13G2 at
* the slow edge of ready on the 1 ms ramp
option chgtol=1e-16
tran 1u $&tstop 0 500n
wrdata ramp_wave.txt v(vref) v(ready) v(vdd)

* final value and peak
meas tran vfinal avg v(vref) from=$&final_from to=$&tstop
meas tran vpeak max v(vref) from=0 to=$&tstop
let peak = (vpeak / vfinal - 1) * 100

* last entry into the 1 % band, interpolated between the samples on either side
let band = 0.01 * vfinal
let outside = abs(v(vref) - vfinal) gt band
let index = vector(length(time))
let last = vecmax(outside * index)
let settle = (tstop - ramp_end) * 1e6
if last lt length(time) - 1
  let bound = vfinal - band
  if v(vref)[last] gt vfinal
    let bound = vfinal + band
  end
  let t0 = time[last]
  let v0 = v(vref)[last]
  let crossing = t0 + (bound - v0) / (v(vref)[last + 1] - v0) * (time[last + 1] - t0)
  let settle = (crossing - ramp_end) * 1e6
end

* VREF can settle before a slow ramp ends, which counts as no settling time
if settle lt 0
  let settle = 0
end

* figure only from a live circuit
meas tran ready_end min v(ready) from=$&final_from to=$&tstop
let half = v(vdd)[length(v(vdd)) - 1] / 2
let alive = vfinal gt 0.55 and vfinal lt 0.65 and ready_end gt half
if alive
  echo "peak_pct = $&peak"
  echo "settle_us = $&settle"
else
  echo "dead circuit: vref $&vfinal V, ready $&ready_end V at the end"
end
.endc

.end
