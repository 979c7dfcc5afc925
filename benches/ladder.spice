Sorva trim ladder, switch resistance and the step from code 15 to 16
.include ../netlist/sorva_bgr.spice
.include ../netlist/sorva_startup.spice

* supply ramp from 1 us to 11 us, then one plateau of 50 us each from 150 us:
* code 0 until 200 us (test current on from 150 us), code 15, code 16, code 31
Vsupply vdd 0 pwl(0 0 1u 0 11u {vdd})
Rpd 0 pd 1k

* code pins from the logic's drivers, the half unit in
Vb0 s0 0 pwl(0 0 200u 0 200.1u {vdd} 250u {vdd} 250.1u 0 300u 0 300.1u {vdd})
Vb1 s1 0 pwl(0 0 200u 0 200.1u {vdd} 250u {vdd} 250.1u 0 300u 0 300.1u {vdd})
Vb2 s2 0 pwl(0 0 200u 0 200.1u {vdd} 250u {vdd} 250.1u 0 300u 0 300.1u {vdd})
Vb3 s3 0 pwl(0 0 200u 0 200.1u {vdd} 250u {vdd} 250.1u 0 300u 0 300.1u {vdd})
Vb4 s4 0 pwl(0 0 250u 0 250.1u {vdd})
Vshift sh 0 {vdd}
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
Itest 0 vref pwl(0 0 150u 0 150.1u 1u 200u 1u 200.1u 0)

.control
* a power-up as on a tester: from scratch, gmin stepping at one code after another landed on
* the zero-current state or stopped, so every code is a plateau of one transient
save v(vref) v(ready) v(vdd) v(xbgr.xladder.n4) v(xbgr.xladder.n3) v(xbgr.xladder.n2)
save v(xbgr.xladder.n1) v(xbgr.xladder.n0) v(xbgr.xladder.nh)
option chgtol=1e-16
tran 100n 350u 0 500n

* drop over each segment
let drop0 = v(xbgr.xladder.n4) - v(xbgr.xladder.n3)
let drop1 = v(xbgr.xladder.n3) - v(xbgr.xladder.n2)
let drop2 = v(xbgr.xladder.n2) - v(xbgr.xladder.n1)
let drop3 = v(xbgr.xladder.n1) - v(xbgr.xladder.n0)
let drop4 = v(xbgr.xladder.n0) - v(xbgr.xladder.nh)
let drop5 = v(xbgr.xladder.nh)

* code 0, without and with the test current
meas tran low avg v(vref) from=140u to=150u
meas tran up find v(ready) at=150u
meas tran a0 avg drop0 from=140u to=150u
meas tran a1 avg drop1 from=140u to=150u
meas tran a2 avg drop2 from=140u to=150u
meas tran a3 avg drop3 from=140u to=150u
meas tran a4 avg drop4 from=140u to=150u
meas tran a5 avg drop5 from=140u to=150u
meas tran b0 avg drop0 from=190u to=200u
meas tran b1 avg drop1 from=190u to=200u
meas tran b2 avg drop2 from=190u to=200u
meas tran b3 avg drop3 from=190u to=200u
meas tran b4 avg drop4 from=190u to=200u
meas tran b5 avg drop5 from=190u to=200u

* codes 15, 16 and 31
meas tran v15 avg v(vref) from=240u to=250u
meas tran v16 avg v(vref) from=290u to=300u
meas tran v31 avg v(vref) from=340u to=350u

* largest change of a segment's drop over the test current
let delta = abs(b0 - a0)
let delta = delta + (abs(b1 - a1) - delta) * (abs(b1 - a1) gt delta)
let delta = delta + (abs(b2 - a2) - delta) * (abs(b2 - a2) gt delta)
let delta = delta + (abs(b3 - a3) - delta) * (abs(b3 - a3) gt delta)
let delta = delta + (abs(b4 - a4) - delta) * (abs(b4 - a4) gt delta)
let delta = delta + (abs(b5 - a5) - delta) * (abs(b5 - a5) gt delta)
let switch_ohm = delta / 1e-6
let lsb = (v31 - low) / 31
let step_lsb = (v16 - v15) / lsb
let lsb_mv = lsb * 1e3
let half = v(vdd)[length(v(vdd)) - 1] / 2
echo "codes 0, 15, 16, 31: $&low $&v15 $&v16 $&v31 V"
if v16 gt 0.55 and v16 lt 0.65 and up gt half
  echo "switch_ohm = $&switch_ohm"
  echo "step_lsb = $&step_lsb"
  echo "lsb_mv = $&lsb_mv"
else
  echo "dead circuit: vref $&v16 V at code 16, ready $&up V"
end
.endc

.end
