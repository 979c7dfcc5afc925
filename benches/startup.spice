Sorva start-up from a 10 us supply ramp and from power-down
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

* supply ramp from 1 us to 11 us
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 10

* power-down pulse from 150 us to 170 us
Vpd pdsource 0 pwl(0 0 150u 0 150.1u {vdd} 170u {vdd} 170.1u 0)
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
* with the default charge tolerance gear stops with a timestep too small in q1 on some
* mismatch samples, near 0.5 V of the ramp or at release after power-down
option chgtol=1e-16
tran 20n 320u 0 500n

* waveform for the datasheet plot
wrdata startup_wave.txt v(vref) v(ready)

* final values of the two phases
meas tran vfinal_ramp avg v(vref) from=130u to=150u
meas tran vfinal_pd avg v(vref) from=300u to=320u
let half = v(vdd)[length(v(vdd)) - 1] / 2

* overshoot of each phase above its final value
meas tran vpeak_ramp max v(vref) from=0 to=150u
meas tran vpeak_pd max v(vref) from=170u to=320u
let peak_ramp = (vpeak_ramp / vfinal_ramp - 1) * 100
let peak_pd = (vpeak_pd / vfinal_pd - 1) * 100
let peak = peak_ramp
if peak_pd gt peak_ramp
  let peak = peak_pd
end

* ready must rise after the ramp and again after power-down
let ramp_ready = -1
let pd_ready = -1
meas tran ramp_ready when v(ready)=$&half rise=1 from=1u to=150u
meas tran pd_ready when v(ready)=$&half rise=1 from=170u to=320u

* last time outside 1 % of final, from the start of each phase
let out_ramp = (abs(v(vref) - vfinal_ramp) gt 0.01 * vfinal_ramp) * (time lt 150e-6)
let out_pd = (abs(v(vref) - vfinal_pd) gt 0.01 * vfinal_pd) * (time gt 170e-6)
let settle_ramp = (vecmax(out_ramp * time) - 1e-6) * 1e6
let settle_pd = (vecmax(out_pd * time) - 170e-6) * 1e6
let settle = settle_ramp
if settle_pd gt settle_ramp
  let settle = settle_pd
end

* settling to 0.1 mV, which bounds the wait before the first trim decision
let fine_out_ramp = (abs(v(vref) - vfinal_ramp) gt 1e-4) * (time lt 150e-6)
let fine_out_pd = (abs(v(vref) - vfinal_pd) gt 1e-4) * (time gt 170e-6)
let fine_ramp = (vecmax(fine_out_ramp * time) - 1e-6) * 1e6
let fine_pd = (vecmax(fine_out_pd * time) - 170e-6) * 1e6
let fine = fine_ramp
if fine_pd gt fine_ramp
  let fine = fine_pd
end

* figure only from a live circuit
let alive_ramp = vfinal_ramp gt 0.55 and vfinal_ramp lt 0.65 and ramp_ready gt 0
let alive_pd = vfinal_pd gt 0.55 and vfinal_pd lt 0.65 and pd_ready gt 0
if alive_ramp and alive_pd
  echo "settle_us = $&settle"
  echo "fine_us = $&fine"
  echo "peak_pct = $&peak"
else
  echo "dead circuit: vref $&vfinal_ramp and $&vfinal_pd V, ready at $&ramp_ready and $&pd_ready s"
end
.endc

.end
