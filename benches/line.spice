Sorva line regulation, VREF against the supply at code 14
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

* power-up to 1.14 V from 1 us to 11 us, held until 150 us, then a ramp to 1.32 V by 350 us, held
Vsupply vdd 0 pwl(0 0 1u 0 11u 1.14 150u 1.14 350u 1.32)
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
* the supply is swept in one transient after a power-up, as on a tester: a DC sweep from scratch
* found no operating point at cross_slow
save v(vref) v(ready) v(vdd)
option chgtol=1e-16
tran 100n 400u 0 500n
wrdata line_sweep.txt v(vdd) v(vref) v(ready)

meas tran vref_low avg v(vref) from=140u to=150u
meas tran vref_high avg v(vref) from=390u to=400u
let line = (vref_high - vref_low) * 1e3
let slope = line / 0.18

* alive over the ramp and both plateaus
meas tran lowest min v(vref) from=140u to=400u
meas tran highest max v(vref) from=140u to=400u
let margin = v(ready) - v(vdd) / 2
meas tran margin_least min margin from=140u to=400u
if lowest gt 0.55 and highest lt 0.65 and margin_least gt 0
  echo "line_mv = $&line"
  echo "slope_mv_v = $&slope"
else
  echo "dead circuit: vref $&lowest to $&highest V, ready margin $&margin_least V"
end
.endc

.end
