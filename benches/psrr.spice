Sorva supply rejection against frequency
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

Vsupply vdd 0 dc {vdd} ac 1
Rpd 0 pd 1k

* centre code 16, half unit in; the fuse pins follow the supply
Rb4 vdd b4 1k
Rb3 0 b3 1k
Rb2 0 b2 1k
Rb1 0 b1 1k
Rb0 0 b0 1k
Rshift 0 shift 1k

Xbgr vdd 0 pg pg va vref pd b0 b1 b2 b3 b4 shift start sorva_bgr
Xstartup vdd 0 pg va pd ready start sorva_startup
Cload vref 0 2p

.control
* a fallback transient operating point must outlast start-up and the bias low-pass
optran 1 1 1 1u 400u 0
op
let vout = v(vref)
let up = v(ready) gt v(vdd) / 2
ac dec 20 1 10meg
meas ac gain_1k find vdb(vref) at=1e3
let rejection = -gain_1k

* curve for the datasheet plot, and the decades around the limit
let psrr_db = -vdb(vref)
wrdata psrr_curve.txt psrr_db
meas ac psrr_10 find psrr_db at=10
meas ac psrr_10k find psrr_db at=1e4
meas ac psrr_100k find psrr_db at=1e5
let vout = op1.vout
let up = op1.up
if vout gt 0.55 and vout lt 0.65 and up
  echo "psrr_1k_db = $&rejection"
  echo "psrr_10_db = $&psrr_10"
  echo "psrr_10k_db = $&psrr_10k"
  echo "psrr_100k_db = $&psrr_100k"
else
  echo "dead circuit: vref $&vout V, ready $&up"
end
.endc

.end
