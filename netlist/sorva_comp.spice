.subckt sorva_comp vdd vss inp inn clk en outp outn

* preamplifier input pair
* 640 um2 each for 0.22 mV pair sigma, w/l 6.4 keeps it in weak inversion at 0.5 uA
XM1 xn inp tail vss sg13_lv_nmos w=64u l=10u ng=8
XM2 xp inn tail vss sg13_lv_nmos w=64u l=10u ng=8

* loads and tail
* 0.4 V drop for a gain near 12; 1.5 um wide, 1410 um2 each, keeps load mismatch near 0.1 mV at the input
XR1 vdd xn vss rhigh w=1.5u l=940u
XR2 vdd xp vss rhigh w=1.5u l=940u
* sets about 1 uA and tracks the loads over the resistor corners
XR3 foot vss vss rhigh w=0.5u l=139u
* tail switch, so the pair's channel floats up with en low instead of drawing gate current from vref
XM28 tail en foot vss sg13_lv_nmos w=1u l=0.13u ng=1

* kickback hold capacitors
* about 2 pF each keeps the strongarm's clock-edge kick on xp and xn, and through the pair's overlap on inp, small
XC1 xp vss cap_cmim w=36u l=36u
XC2 xn vss cap_cmim w=36u l=36u

* strongarm
* pair of 32 um2 and latch of 8 um2 per device, so its own offset divided by the preamplifier gain stays near 0.2 mV
XM5 st clk vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XM6 dp xp st vss sg13_lv_nmos w=16u l=2u ng=4
XM7 dn xn st vss sg13_lv_nmos w=16u l=2u ng=4
XM8 lp ln dp vss sg13_lv_nmos w=8u l=1u ng=1
XM9 ln lp dn vss sg13_lv_nmos w=8u l=1u ng=1
XM10 lp ln vdd vdd sg13_lv_pmos w=8u l=1u ng=1
XM11 ln lp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
* reset switches, minimum size since reset lasts 20 us
XM12 lp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM13 ln clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM14 dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM15 dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* strongarm output inverters
* equal loads on lp and ln whatever the latch holds, to avoid a state-dependent offset
XM16 set lp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM17 set lp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM18 rst ln vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM19 rst ln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* sr latch, nor pair
* series pmos twice as wide as the nmos for a centred trip point
XM20 up rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM21 outp outn up vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM22 outp rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM23 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM24 un set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM25 outn outp un vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM26 outn set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM27 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
