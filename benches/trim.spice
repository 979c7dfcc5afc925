Sorva production trim at 27 C with the trim FSM in the loop
.include ../netlist/sorva.spice

* supply ramp from 1 us to 11 us
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 10

* tester: 600 mV target, 25 kHz clock from 60 us, trim mode from 115 us, the datasheet's 100 us
* after VDD is in range, to 430 us, 10 us after TRIM_DONE; VREF read over the last 5 us
Vtarget target 0 0.6
Rtarget target vtgt 1k
Ctarget vtgt 0 5p
Vmode mode 0 pwl(0 0 115u 0 115.1u {vdd} 430u {vdd} 430.1u 0)
Rmode mode trim_mode 1k
Vclock clock 0 pulse(0 {vdd} 60u 100n 100n 19.9u 40u)
Rclock clock trim_clk 1k
Rpd 0 pd 1k

* tester latch: stores TRIM_Q on the rising TRIM_DONE and drives it back on the TRIM pins
Adone [trim_done] [done_digital] tester_input
Aq [trim_q0 trim_q1 trim_q2 trim_q3 trim_q4] [q0 q1 q2 q3 q4] tester_input
Alatch0 q0 done_digital null null stored0 null tester_flop
Alatch1 q1 done_digital null null stored1 null tester_flop
Alatch2 q2 done_digital null null stored2 null tester_flop
Alatch3 q3 done_digital null null stored3 null tester_flop
Alatch4 q4 done_digital null null stored4 null tester_flop
Adrive [stored0 stored1 stored2 stored3 stored4] [drive0 drive1 drive2 drive3 drive4] tester_output
Rtrim0 drive0 trim0 1k
Rtrim1 drive1 trim1 1k
Rtrim2 drive2 trim2 1k
Rtrim3 drive3 trim3 1k
Rtrim4 drive4 trim4 1k
.model tester_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model tester_flop d_dff clk_delay=10n
.model tester_output dac_bridge out_low=0 out_high={vdd} t_rise=100n t_fall=100n

Xsorva vdd 0 pd trim0 trim1 trim2 trim3 trim4 trim_mode vtgt trim_clk
+ trim_done trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 vref sorva
Cload vref 0 2p

.control
save v(vref) v(trim_done) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
save v(xsorva.code0) v(xsorva.code1) v(xsorva.code2) v(xsorva.code3) v(xsorva.code4) v(xsorva.shift)
* steps of 1 us, or trtol set back from 1 to 7 with xtrtol, stopped the solver in a core npn13G2
* during start-up on some mismatch samples
tran 50n 480u 0 200n
wrdata trim_wave.txt v(vref) v(trim_done) v(xsorva.code0) v(xsorva.code1) v(xsorva.code2) v(xsorva.code3) v(xsorva.code4) v(xsorva.shift)

let half = v(vdd)[length(v(vdd)) - 1] / 2
let done = -1
meas tran done when v(trim_done)=$&half rise=1 from=115u to=430u
meas tran vout avg v(vref) from=475u to=480u
meas tran bit0 find v(trim0) at=480u
meas tran bit1 find v(trim1) at=480u
meas tran bit2 find v(trim2) at=480u
meas tran bit3 find v(trim3) at=480u
meas tran bit4 find v(trim4) at=480u
let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half)
let done_us = (done - 115e-6) * 1e6

* figures only from a live circuit that finished its trim
if vout gt 0.55 and vout lt 0.65 and done gt 0
  echo "vref = $&vout"
  echo "code = $&code"
  echo "done_us = $&done_us"
else
  echo "dead circuit: vref $&vout V, trim done at $&done s"
end
.endc

.end
