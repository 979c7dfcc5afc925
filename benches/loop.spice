Sorva error amplifier loop, Tian probe between ea_out and pg
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

.param sw=0
Vsupply vdd 0 {vdd}
Rpd 0 pd 1k

* centre code 16, half unit in
Rb4 vdd b4 1k
Rb3 0 b3 1k
Rb2 0 b2 1k
Rb1 0 b1 1k
Rb0 0 b0 1k
Rshift 0 shift 1k

* probe: voltage injection for sw=0, current injection for sw=1
Vprobe pg ea_out dc 0 ac {1 - sw}
Iprobe 0 ea_out dc 0 ac {sw}

Xbgr vdd 0 ea_out pg va vref pd b0 b1 b2 b3 b4 shift start sorva_bgr
Xstartup vdd 0 pg va pd ready start sorva_startup
Cload vref 0 2p

.control
* a fallback transient operating point must outlast start-up and the bias low-pass
optran 1 1 1 1u 400u 0
op
let vout = v(vref)
let up = v(ready) gt v(vdd) / 2
ac dec 40 100 100meg
alterparam sw=1
reset
ac dec 40 100 100meg

* return ratio from the two injections
let tv = -ac1.v(ea_out) / ac1.v(pg)
let through = -i(vprobe)
let ti = (1 - through) / through
let ratio = (tv * ti - 1) / (tv + ti + 2)
let magnitude = db(ratio)
let phase = 180 / pi * cph(ratio)

let ugf = -1
meas ac ugf when magnitude=0 fall=1
meas ac phase_ugf find phase at=$&ugf
let pm = 180 + phase_ugf
let ugf_khz = ugf / 1e3
let f180 = -1
meas ac f180 when phase=-180 cross=1
if f180 gt 0
  meas ac gain_180 find magnitude at=$&f180
  let gm = -gain_180
  echo "gm_db = $&gm"
end

let vout = op1.vout
let up = op1.up
if vout gt 0.55 and vout lt 0.65 and up and ugf gt 0
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugf_khz"
else
  echo "dead circuit: vref $&vout V, ready $&up, crossover $&ugf Hz"
end
.endc

.end
