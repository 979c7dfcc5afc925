Sorva start-up release against the Q1 current, start-up leg alone
.include ../netlist/sorva_startup.spice

.param ileg=1u
.csparam ileg={ileg}

* supply ramp from 1 us to 11 us, PD low
Vsupply vdd 0 pwl(0 0 1u 0 11u {vdd})
Vpd pd 0 0

* one core mirror leg, diode-connected, with the devices of XMPA and its RDA string in sorva_core;
* pg is the amplifier's output in the core, so a buffer drives it here, and the start-up
* pull-down's half microampere cannot move the reference
* a lumped leg of twenty in one (81 um device, 55 um resistors) carried 1.8 times the current
* of twenty legs at the same gate voltage, and read the release at 0.29 of a leg at fast for 0.19
Ileg pgleg 0 pwl(0 0 1u 0 11u {ileg})
XMLEG pgleg pgleg sleg vdd sg13_lv_pmos w=4.05u l=5u ng=1
XRLEG_1 vdd rleg_1 0 rhigh w=2.8u l=49u
XRLEG_2 rleg_1 rleg_2 0 rhigh w=2.8u l=49u
XRLEG_3 rleg_2 rleg_3 0 rhigh w=2.8u l=49u
XRLEG_4 rleg_3 rleg_4 0 rhigh w=2.8u l=49u
XRLEG_5 rleg_4 rleg_5 0 rhigh w=2.8u l=49u
XRLEG_6 rleg_5 rleg_6 0 rhigh w=2.8u l=49u
XRLEG_7 rleg_6 rleg_7 0 rhigh w=2.8u l=49u
XRLEG_8 rleg_7 sleg 0 rhigh w=2.8u l=49u
Epg pg 0 pgleg 0 1

* q1 of sixteen npn13G2, fed through 1 MOhm (about r2a) from a ramp of 1 ms after the supply
Vramp ramp 0 pwl(0 0 20u 0 1020u 2)
Rsource ramp va 1meg
Vq1 va q1 0
XQ1_1 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_2 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_3 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_4 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_5 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_6 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_7 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_8 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_9 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_10 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_11 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_12 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_13 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_14 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_15 q1 q1 0 0 npn13G2 Nx=1 selft=0
XQ1_16 q1 q1 0 0 npn13G2 Nx=1 selft=0

Xstartup vdd 0 pg va pd ready start sorva_startup

.control
save v(ready) v(start) v(vdd) i(vq1)
tran 100n 1100u 0 500n

let half = v(vdd)[length(v(vdd)) - 1] / 2
let tenth = half / 5

* ready must be low once the supply is up and rise on the ramp, start must fall with it
let low_ready = 1
meas tran low_ready find v(ready) at=19u
let release = -1
let start_off = -1
meas tran release when v(ready)=$&half rise=1 from=12u
meas tran start_off when v(start)=$&half fall=1 from=12u

* figure only from a live circuit
* q1 is read as ready leaves the ground, because the switching pulls va down through the cascode
* and the detectors, and on the extraction the current read at the midpoint is a quarter low
if low_ready lt half and release gt 0 and start_off gt 0
  meas tran onset when v(ready)=$&tenth rise=1 from=12u
  meas tran q1_release find i(vq1) at=$&onset
  let fraction = q1_release / ileg
  echo "release_fraction = $&fraction"
else
  echo "dead circuit: ready $&low_ready V before the ramp, rose at $&release s, start fell at $&start_off s"
end
.endc

.end
