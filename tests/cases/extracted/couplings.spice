* sorva_bgr, extracted by Magic
.subckt sorva_bgr vdd vss va vb ne pg
X0 va va vss vss npn13g2 nx=1
X1 ne ne vss vss npn13g2 nx=1
X2 va ne vss rhigh l=35u w=2u b=0
Cw0 va vb 4.2e-16
Cw1 va ne 2.5e-15
Cw2 va vdd 3e-17
Cw3 vb ne 8.1e-17
Cw4 ne pg 0.6f
Cw5 pg vss 2.2e-16
Cw6 vb pg 1e-15
Cw7 va pg 9.99e-16
.ends sorva_bgr
