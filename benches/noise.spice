Sorva output noise on VREF at code 14
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

Vsupply vdd 0 dc {vdd} ac 1
Rpd 0 pd 1k

* design-centre code 14, half unit in; the fuse pins follow the supply
Rb4 0 b4 1k
Rb3 vdd b3 1k
Rb2 vdd b2 1k
Rb1 vdd b1 1k
Rb0 0 b0 1k
Rshift 0 shift 1k

Xbgr vdd 0 pg pg va vref pd b0 b1 b2 b3 b4 shift start sorva_bgr
Xstartup vdd 0 pg va pd ready start sorva_startup
Cload vref 0 2p

.control
* klu breaks .noise
option sparse

* The dummy resistors at the ends of the strings float in the extraction, and the sparse solver
* took 130 s an operating point on that near-singular matrix. A 10 TOhm shunt on every node
* brings it to seconds and moves the densities and totals by under 0.01 %.
option rshunt=1e13

* a fallback transient operating point must outlast start-up and the bias low-pass
optran 1 1 1 1u 400u 0
op
let vout = v(vref)
let up = v(ready) gt v(vdd) / 2

* dec 20 from 0.1 Hz puts 10 Hz at index 40, 1 kHz at 80 and 100 kHz at 120
noise v(vref) vsupply dec 20 0.1 100k
setplot noise1
wrdata noise_curve.txt onoise_spectrum
let density_10 = 1e9 * onoise_spectrum[40]
let density_1k = 1e9 * onoise_spectrum[80]

* bands by the trapezoid rule on the power density, held against ngspice's own total
let freq = real(frequency)
let power = onoise_spectrum * onoise_spectrum
let steps = (freq[1, 120] - freq[0, 119]) * (power[1, 120] + power[0, 119]) / 2
let low_band = 1e6 * sqrt(mean(steps[0, 39]) * 40)
let audio_band = 1e6 * sqrt(mean(steps[40, 119]) * 80)
let trapezoid = sqrt(mean(steps) * 120)
let agreement = trapezoid / noise2.onoise_total

let vout = op1.vout
let up = op1.up
let consistent = agreement gt 0.99 and agreement lt 1.01 and length(freq) eq 121
if vout gt 0.55 and vout lt 0.65 and up and consistent
  echo "density_10_nv = $&density_10"
  echo "density_1k_nv = $&density_1k"
  echo "noise_lf_uv = $&low_band"
  echo "noise_10_100k_uv = $&audio_band"
else
  echo "no noise figure: vref $&vout V, ready $&up, trapezoid against ngspice total $&agreement"
end
.endc

.end
