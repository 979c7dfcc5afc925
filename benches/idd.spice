Sorva idle supply current, whole macro with the comparator idle
.include ../netlist/sorva.spice
.include ../netlist/sorva_logic_leakage.spice

* supply ramp from 1 us to 11 us
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 10

* application pins: trim mode low, no clock, code 16 from the fuses, target undriven but held
Rmode 0 trim_mode 1k
Rclock 0 trim_clk 1k
Rpd 0 pd 1k
Vhigh high 0 pwl(0 0 1u 0 11u {vdd})
Rtrim4 high trim4 1k
Rtrim3 0 trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k
Rtarget 0 vtgt 1meg

* the logic's cell leakage, an estimate from the kit's Liberty, carried into the control section
Vleakage leakage 0 {logic_leakage_ua}

Xsorva vdd 0 pd trim0 trim1 trim2 trim3 trim4 trim_mode vtgt trim_clk
+ trim_done trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 vref sorva
Cload vref 0 2p

.control
save v(vref) i(vsupply) v(xsorva.ready) v(vdd) v(leakage)
tran 50n 200u 0 200n

* mean over the last 50 us, after start-up
meas tran supply avg i(vsupply) from=150u to=200u
meas tran vout avg v(vref) from=150u to=200u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let started = -1
meas tran started when v(xsorva.ready)=$&half rise=1
let transistors_ua = -supply * 1e6
let leakage_ua = v(leakage)[0]
let idd_ua = transistors_ua + leakage_ua
echo "transistors_ua = $&transistors_ua"
echo "logic_leakage_estimate_ua = $&leakage_ua"
if vout gt 0.55 and vout lt 0.65 and started gt 0
  echo "idd_ua = $&idd_ua"
else
  echo "dead circuit: vref $&vout V, ready at $&started s"
end
.endc

.end
