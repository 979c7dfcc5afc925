.include sorva_core.spice
.include sorva_amp.spice
.include sorva_ladder.spice

.subckt sorva_bgr vdd vss ea_out pg va vref pd b0 b1 b2 b3 b4 shift start

* the amplifier output and the mirror gates are separate pins, joined one level up,
* so the loop bench can open the loop between them
Xcore vdd vss pg va vb vref pd sorva_core
Xamp vdd vss vb va ea_out pg pd start sorva_amp
Xladder vdd vss vref b0 b1 b2 b3 b4 shift sorva_ladder

.ends sorva_bgr
