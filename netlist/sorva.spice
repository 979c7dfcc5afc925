.include sorva_bgr.spice
.include sorva_startup.spice
.include sorva_comp.spice
.include sorva_logic.spice

.subckt sorva vdd vss pd trim0 trim1 trim2 trim3 trim4 trim_mode vtgt trim_clk
+ trim_done trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 vref

Xbgr vdd vss pg pg va vref pd code0 code1 code2 code3 code4 shift start sorva_bgr
Xstartup vdd vss pg va pd ready start sorva_startup
Xcomp vdd vss vref vtgt comp_clk comp_en dec decn sorva_comp
Xlogic vdd vss trim_clk trim_mode pd ready dec trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 shift comp_clk comp_en
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_done sorva_logic

* wire load, estimated from the macro floorplan
XCWVREF vref vss cparasitic c=30f
XCWDEC dec vss cparasitic c=5f
XCWCLK comp_clk vss cparasitic c=5f

.ends sorva
