Sorva trim ladder, switch resistance and the step from code 15 to 16
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0 shift=1
Vsupply vdd 0 {vdd}
Rpd 0 pd 1k

* code pins from the logic's drivers
Vb0 s0 0 {b0*vdd}
Vb1 s1 0 {b1*vdd}
Vb2 s2 0 {b2*vdd}
Vb3 s3 0 {b3*vdd}
Vb4 s4 0 {b4*vdd}
Vshift sh 0 {shift*vdd}
Rb0 s0 b0 1k
Rb1 s1 b1 1k
Rb2 s2 b2 1k
Rb3 s3 b3 1k
Rb4 s4 b4 1k
Rshift sh shift 1k

Xbgr vdd 0 pg pg va vref pd b0 b1 b2 b3 b4 shift start sorva_bgr
Xstartup vdd 0 pg va pd ready start sorva_startup
Cload vref 0 2p

* test current into the output leg; the mirror output is a current source, so all of
* it flows down through the ladder and the switch resistance is the change of a drop over it
Itest 0 vref dc 0

.control
* a fallback transient operating point must outlast start-up and the bias low-pass
optran 1 1 1 1u 400u 0
* code 0 during the search: every switch closed
op
let drop0 = v(xbgr.xladder.n4, xbgr.xladder.n3)
let drop1 = v(xbgr.xladder.n3, xbgr.xladder.n2)
let drop2 = v(xbgr.xladder.n2, xbgr.xladder.n1)
let drop3 = v(xbgr.xladder.n1, xbgr.xladder.n0)
let drop4 = v(xbgr.xladder.n0, xbgr.xladder.nh)
let drop5 = v(xbgr.xladder.nh)
set drop0 = $&drop0
set drop1 = $&drop1
set drop2 = $&drop2
set drop3 = $&drop3
set drop4 = $&drop4
set drop5 = $&drop5
alter itest dc = 1u
op
let delta = abs(v(xbgr.xladder.n4, xbgr.xladder.n3) - $drop0)
let delta = delta + (abs(v(xbgr.xladder.n3, xbgr.xladder.n2) - $drop1) - delta) * (abs(v(xbgr.xladder.n3, xbgr.xladder.n2) - $drop1) gt delta)
let delta = delta + (abs(v(xbgr.xladder.n2, xbgr.xladder.n1) - $drop2) - delta) * (abs(v(xbgr.xladder.n2, xbgr.xladder.n1) - $drop2) gt delta)
let delta = delta + (abs(v(xbgr.xladder.n1, xbgr.xladder.n0) - $drop3) - delta) * (abs(v(xbgr.xladder.n1, xbgr.xladder.n0) - $drop3) gt delta)
let delta = delta + (abs(v(xbgr.xladder.n0, xbgr.xladder.nh) - $drop4) - delta) * (abs(v(xbgr.xladder.n0, xbgr.xladder.nh) - $drop4) gt delta)
let delta = delta + (abs(v(xbgr.xladder.nh) - $drop5) - delta) * (abs(v(xbgr.xladder.nh) - $drop5) gt delta)
let switch_ohm = delta / 1e-6
set switch_ohm = $&switch_ohm
alter itest dc = 0
op
let low = v(vref)
let up = v(ready) gt v(vdd) / 2
let high = v(vdd)

* each op opens a new plot, so the figures are carried in variables
set low = $&low
set up = $&up
set high = $&high

* codes 15, 16 and 31
alter vb0 dc = $high
alter vb1 dc = $high
alter vb2 dc = $high
alter vb3 dc = $high
op
let v15 = v(vref)
set v15 = $&v15
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = $high
op
let v16 = v(vref)
set v16 = $&v16
alter vb0 dc = $high
alter vb1 dc = $high
alter vb2 dc = $high
alter vb3 dc = $high
op
let v31 = v(vref)

let low = $low
let v15 = $v15
let v16 = $v16
let up = $up
let switch_ohm = $switch_ohm
let lsb = (v31 - low) / 31
let step_lsb = (v16 - v15) / lsb
let lsb_mv = lsb * 1e3
echo "codes 0, 15, 16, 31: $&low $&v15 $&v16 $&v31 V"
if v16 gt 0.55 and v16 lt 0.65 and up
  echo "switch_ohm = $&switch_ohm"
  echo "step_lsb = $&step_lsb"
  echo "lsb_mv = $&lsb_mv"
else
  echo "dead circuit: vref $&v16 V at code 16, ready $&up"
end
.endc

.end
