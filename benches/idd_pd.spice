Sorva power-down supply current, whole macro
.include ../netlist/sorva.spice
.include ../netlist/sorva_logic_leakage.spice

* supply ramp from 1 us to 11 us
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 10

* power-down from 80 us on, after start-up
Vpd pdsource 0 pwl(0 0 80u 0 80.1u {vdd})
Rpd pdsource pd 1k

* application pins: trim mode low, no clock, code 14 from the fuses, target undriven but held
Rmode 0 trim_mode 1k
Rclock 0 trim_clk 1k
Vhigh high 0 pwl(0 0 1u 0 11u {vdd})
Rtrim4 0 trim4 1k
Rtrim3 high trim3 1k
Rtrim2 high trim2 1k
Rtrim1 high trim1 1k
Rtrim0 0 trim0 1k
Rtarget 0 vtgt 1meg

* the logic's cell leakage, an estimate from the kit's Liberty, carried into the control section
Vleakage leakage 0 {logic_leakage_ua}

Xsorva vdd 0 pd trim0 trim1 trim2 trim3 trim4 trim_mode vtgt trim_clk
+ trim_done trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 vref sorva
Cload vref 0 2p

.control
save v(vref) i(vsupply) v(xsorva.ready) v(vdd) v(leakage)
tran 50n 200u 0 1u

* running before power-down
let vout = 0
meas tran vout avg v(vref) from=60u to=80u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let started = -1
meas tran started when v(xsorva.ready)=$&half rise=1

* mean over the last 50 us, from 70 us after pd rises, when the current is within about 1 % of its final value
let vout_pd = 1
let ready_pd = 1
meas tran supply avg i(vsupply) from=150u to=200u
meas tran vout_pd max v(vref) from=150u to=200u
meas tran ready_pd max v(xsorva.ready) from=150u to=200u
let transistors_na = -supply * 1e9
let leakage_na = v(leakage)[0] * 1e3
let idd_pd_na = transistors_na + leakage_na
echo "logic_leakage_estimate_na = $&leakage_na"

let alive = vout gt 0.55 and vout lt 0.65 and started gt 0 and started lt 80e-6
let off = vout_pd lt 0.05 and ready_pd lt half
if alive and off
  echo "transistors_pd_na = $&transistors_na"
  echo "idd_pd_na = $&idd_pd_na"
else
  echo "no power-down figure: vref $&vout V and ready at $&started s before, vref $&vout_pd V and ready $&ready_pd V after"
end
.endc

.end
