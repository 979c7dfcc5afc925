Sorva start-up from a 10 us supply ramp with PD held high, then release of PD
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

* supply ramp from 1 us to 11 us
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 10

* power-down follows the supply up and falls at 60 us
Vpd pdsource 0 pwl(0 0 1u 0 11u {vdd} 60u {vdd} 60.1u 0)
Rpd pdsource pd 1k

* design-centre code 14 on the fuse pins, following the supply: a typical part is trimmed to it,
* so it is the code that the part starts with at every power-up in the field
Vhigh high 0 pwl(0 0 1u 0 11u {vdd})
Rb4 0 b4 1k
Rb3 high b3 1k
Rb2 high b2 1k
Rb1 high b1 1k
Rb0 0 b0 1k
Rshift 0 shift 1k

Xbgr vdd 0 pg pg va vref pd b0 b1 b2 b3 b4 shift start sorva_bgr
Xstartup vdd 0 pg va pd ready start sorva_startup
Cload vref 0 2p

.control
save v(vref) v(ready) v(vdd)
* same charge tolerance as the startup bench
option chgtol=1e-16
tran 20n 200u 0 500n

meas tran vfinal avg v(vref) from=180u to=200u
let half = v(vdd)[length(v(vdd)) - 1] / 2

* overshoot above final, through power-down and after release
meas tran vpeak max v(vref) from=0 to=200u
let peak = (vpeak / vfinal - 1) * 100

* ready stays low in power-down and rises after release
meas tran ready_pd max v(ready) from=20u to=60u
let ready_rise = -1
meas tran ready_rise when v(ready)=$&half rise=1 from=60u to=200u

* last time outside 1 % and outside 0.1 mV of final, from the release
let out = (abs(v(vref) - vfinal) gt 0.01 * vfinal) * (time gt 60e-6)
let settle = (vecmax(out * time) - 60e-6) * 1e6
let fine_out = (abs(v(vref) - vfinal) gt 1e-4) * (time gt 60e-6)
let fine = (vecmax(fine_out * time) - 60e-6) * 1e6

* figure only from a live circuit
let alive = vfinal gt 0.55 and vfinal lt 0.65 and ready_pd lt half and ready_rise gt 0
if alive
  echo "settle_us = $&settle"
  echo "fine_us = $&fine"
  echo "peak_pct = $&peak"
else
  echo "dead circuit: vref $&vfinal V, ready $&ready_pd V in power-down, rising at $&ready_rise s"
end
.endc

.end
