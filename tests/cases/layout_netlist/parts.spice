.subckt bias vdd vss in out
XM1 out in vss vss sg13_lv_nmos w=2.5u l=0.13u
+ ng=2
XR_2 a b vss rppd w=1u l = 7.5u
XR_10 b out vss rppd w=1u l=7.5u ; last unit
XR_1 in a vss rppd w=1u l=7.5u
XH_1 out vss vss rppd w=1u l=7.5u
XH_2 out vss vss rppd w=1u l=7.5u
.ends bias

.subckt load vdd vss in out
XM2 out in x vdd sg13_lv_pmos w=1u l=0.5u ng=1
XC1 x vss cap_cmim w=5u l=5u
R9 x vdd 1k
.ends load
