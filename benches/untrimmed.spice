Sorva untrimmed VREF at the centre code
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

Vsupply vdd 0 {vdd}
Rpd 0 pd 1k

* design-centre code 14, half unit in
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
* no plain Newton from zero: on some mismatch draws it left gmin and source stepping stuck
* last resort a power-up as on a tester, 20 us supply ramp in 100 ns steps
optran 0 1 1 100n 400u 20u
op
let vout = v(vref)
let up = v(ready) gt v(vdd) / 2
if vout gt 0.55 and vout lt 0.65 and up
  echo "vref = $&vout"
else
  echo "dead circuit: vref $&vout V, ready $&up"
end
.endc

.end
