Sorva line regulation, VREF against the supply at code 14
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

Vsupply vdd 0 {vdd}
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
* a fallback transient operating point must outlast start-up and the bias low-pass
optran 1 1 1 1u 400u 0
save v(vref) v(ready) v(vdd)
dc vsupply 1.14 1.32 0.01
wrdata line_sweep.txt v(vref) v(ready)

meas dc vref_low find v(vref) at=1.14
meas dc vref_high find v(vref) at=1.32
let line = (vref_high - vref_low) * 1e3
let slope = line / 0.18

* alive at every point of the sweep
let lowest = vecmin(v(vref))
let highest = vecmax(v(vref))
let margin = vecmin(v(ready) - v(vdd) / 2)
if lowest gt 0.55 and highest lt 0.65 and margin gt 0
  echo "line_mv = $&line"
  echo "slope_mv_v = $&slope"
else
  echo "dead circuit: vref $&lowest to $&highest V, ready margin $&margin V"
end
.endc

.end
