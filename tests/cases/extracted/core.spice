* sorva_bgr, extracted by Magic
.subckt sorva_bgr vdd vss va ne
X0 va va vss vss npn13g2 nx=1
X1 ne ne vss vss npn13g2 nx=1
X2 vss vss vss vss npn13g2 nx=1
X3 va ne vss rhigh l=35u w=2u b=0
Cw0 va ne 1.2e-15
.ends sorva_bgr
