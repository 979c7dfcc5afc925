Sorva logic trim sequence through power-up

.include ../../netlist/sorva_logic.spice

* tester driver, a kit buffer behind a source resistance
.subckt driver out in vdd vss
R1 in in_r 1k
Xbuf out in_r vdd vss sg13g2_buf_1
.ends driver

* supply ramps up with TRIM_MODE already high
Vvdd vdd 0 PWL(0 0 10u {vdd})
Vvss vss 0 0

* trim clock, rising edges at 20 us + n * 40 us
Vclk clk_src 0 PULSE(0 {vdd} 20u 2n 2n 20u 40u)
Xclk trim_clk clk_src vdd vss driver

* ready rises at 130 us, so edge 1 is at 140 us, and pd rises at 490 us, after edge 9
Vmode mode_src 0 {vdd}
Vready ready_src 0 PWL(0 0 130u 0 130.01u {vdd})
Vpd pd_src 0 PWL(0 0 490u 0 490.01u {vdd})
Xmode trim_mode mode_src vdd vss driver
Xready ready ready_src vdd vss driver
Xpd pd pd_src vdd vss driver

* static trim pins 01011
Xtrim0 trim0 vdd vdd vss driver
Xtrim1 trim1 vdd vdd vss driver
Xtrim2 trim2 vss vdd vss driver
Xtrim3 trim3 vdd vdd vss driver
Xtrim4 trim4 vss vdd vss driver

* comparator stand-in
* The code is weighted into one node that crosses the buffer threshold (0.607 V at tt, 1.2 V, 27 C)
* between codes 18 and 19, so the search must end at 18 and clear its last trial bit on edge 7.
* The resistors are large against the buffer output resistance to keep each bit weight within 1%.
* A flop clocked by comp_clk and cleared by comp_en holds the decision the way the latch after the
* StrongARM does.
Rw0 code0 sum 6.4meg
Rw1 code1 sum 3.2meg
Rw2 code2 sum 1.6meg
Rw3 code3 sum 800k
Rw4 code4 sum 400k
Rwl sum vss 1.15meg
Xsense above sum vdd vss sg13g2_buf_1
Xlatch dec comp_clk above comp_en vdd vss sg13g2_dfrbpq_1

Xlogic vdd vss trim_clk trim_mode pd ready dec trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 shift comp_clk comp_en trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_done
+ sorva_logic

.control
set num_threads=1
save v(vdd) v(trim_clk) v(dec) v(code0) v(code1) v(code2) v(code3) v(code4) v(shift) v(comp_clk) v(comp_en)
+ v(trim_q0) v(trim_q1) v(trim_q2) v(trim_q3) v(trim_q4) v(trim_done)
+ v(xlogic.code0_a) v(xlogic.code1_a) v(xlogic.code2_a) v(xlogic.code3_a) v(xlogic.code4_a)
+ v(xlogic.shift_a) v(xlogic.comp_clk_a) v(xlogic.comp_en_a) v(xlogic.trim_q0_a) v(xlogic.trim_q1_a)
+ v(xlogic.trim_q2_a) v(xlogic.trim_q3_a) v(xlogic.trim_q4_a) v(xlogic.trim_done_a)
tran 0.1u 540u 0 0.5u

let half = 0.5 * v(vdd)[length(v(vdd)) - 1]

* rising edges that moved each output
meas tran t_shift_up when v(shift)=half rise=1
meas tran t_shift_down when v(shift)=half fall=1
meas tran t_en_up when v(comp_en)=half rise=1
meas tran t_en_down when v(comp_en)=half fall=1
meas tran t_done_up when v(trim_done)=half rise=1
meas tran t_q3_up when v(trim_q3)=half rise=1
meas tran t_q3_down when v(trim_q3)=half fall=1
meas tran t_q0_down when v(trim_q0)=half fall=1
meas tran t_clk_first when v(comp_clk)=half rise=1
meas tran t_clk_last when v(comp_clk)=half rise=6
let shift_up_edge = floor((t_shift_up - 140u) / 40u + 1.5)
let shift_down_edge = floor((t_shift_down - 140u) / 40u + 1.5)
let comp_en_up_edge = floor((t_en_up - 140u) / 40u + 1.5)
let comp_en_down_edge = floor((t_en_down - 140u) / 40u + 1.5)
let trim_done_edge = floor((t_done_up - 140u) / 40u + 1.5)
let trim_q3_set_edge = floor((t_q3_up - 140u) / 40u + 1.5)
let trim_q3_clear_edge = floor((t_q3_down - 140u) / 40u + 1.5)
let trim_q0_clear_edge = floor((t_q0_down - 140u) / 40u + 1.5)
let comp_clk_first_after_edge = floor((t_clk_first - 160u) / 40u + 1.5)
let comp_clk_last_after_edge = floor((t_clk_last - 160u) / 40u + 1.5)
meas tran comp_clk_peak_after_done max v(comp_clk) from=425u to=485u
print shift_up_edge shift_down_edge comp_en_up_edge comp_en_down_edge trim_done_edge
print trim_q3_set_edge trim_q3_clear_edge trim_q0_clear_edge comp_clk_first_after_edge comp_clk_last_after_edge

* output samples
* Sample 0 follows the ramp before any clock edge, sample 1 has ready low with the clock running,
* samples 2 to 10 fall 10 us after edges 1 to 9, and sample 11 follows pd.
compose sample_times values 15u 110u 150u 190u 230u 270u 310u 350u 390u 430u 470u 530u
let n = 0
while n lt 12
  let t_sample = sample_times[n]
  meas tran c0 find v(code0) at=$&t_sample
  meas tran c1 find v(code1) at=$&t_sample
  meas tran c2 find v(code2) at=$&t_sample
  meas tran c3 find v(code3) at=$&t_sample
  meas tran c4 find v(code4) at=$&t_sample
  meas tran q0 find v(trim_q0) at=$&t_sample
  meas tran q1 find v(trim_q1) at=$&t_sample
  meas tran q2 find v(trim_q2) at=$&t_sample
  meas tran q3 find v(trim_q3) at=$&t_sample
  meas tran q4 find v(trim_q4) at=$&t_sample
  meas tran s find v(shift) at=$&t_sample
  meas tran e find v(comp_en) at=$&t_sample
  meas tran d find v(trim_done) at=$&t_sample
  meas tran k find v(dec) at=$&t_sample
  let code = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half) + 8 * (c3 gt half) + 16 * (c4 gt half)
  let trim_q = (q0 gt half) + 2 * (q1 gt half) + 4 * (q2 gt half) + 8 * (q3 gt half) + 16 * (q4 gt half)
  let shift_level = s gt half
  let comp_en_level = e gt half
  let trim_done_level = d gt half
  let dec_level = k gt half
  echo sample $&n
  print code trim_q shift_level comp_en_level trim_done_level dec_level
  let n = n + 1
end

* unknown outputs
* An unknown from the logic leaves its bridge at mid-supply. Count the points of a 0.1 us grid
* after the ramp where any bridge output sits between 10% and 90% of the supply.
let lo = 0.2 * half
let hi = 1.8 * half
set sim_plot = $curplot
linearize v(xlogic.code0_a) v(xlogic.code1_a) v(xlogic.code2_a) v(xlogic.code3_a) v(xlogic.code4_a)
+ v(xlogic.shift_a) v(xlogic.comp_clk_a) v(xlogic.comp_en_a) v(xlogic.trim_q0_a) v(xlogic.trim_q1_a)
+ v(xlogic.trim_q2_a) v(xlogic.trim_q3_a) v(xlogic.trim_q4_a) v(xlogic.trim_done_a)
let settled = time gt 12u
let mid = 0 * time
foreach node xlogic.code0_a xlogic.code1_a xlogic.code2_a xlogic.code3_a xlogic.code4_a xlogic.shift_a
+ xlogic.comp_clk_a xlogic.comp_en_a xlogic.trim_q0_a xlogic.trim_q1_a xlogic.trim_q2_a xlogic.trim_q3_a
+ xlogic.trim_q4_a xlogic.trim_done_a
  let mid = mid + settled * (v($node) gt {$sim_plot}.lo) * (v($node) lt {$sim_plot}.hi)
end
let unknown_samples = mean(mid gt 0) * length(mid)
print unknown_samples
.endc

.end
