.subckt sorva_amp vdd vss inp inn out pg pd start

* sizes from the robust sizing result; a test holds them to it

* input pair, 0.23 uA each; 786 um2 for 0.39 mV offset sigma with the loads
XM1 x inp tail vss sg13_lv_nmos w=40u l=19.65u ng=1
XM2 y inn tail vss sg13_lv_nmos w=40u l=19.65u ng=1

* mirror load, short enough for a first-stage gain of at least 30 and its pole
* above 1.6 MHz, eight times the core loop's crossover
XM3 x y vdd vdd sg13_lv_pmos w=13.45u l=4.4u ng=1
XM4 y y vdd vdd sg13_lv_pmos w=13.45u l=4.4u ng=1

* tail, 0.46 uA copied from nb, long for output resistance
XM5 tail nb vss vss sg13_lv_nmos w=0.65u l=20u ng=1

* second stage, twice the load width for zero systematic offset at equal current density
XM6 out x vdd vdd sg13_lv_pmos w=20.4u l=4.4u ng=1
XM7 out nb vss vss sg13_lv_nmos w=0.5u l=20u ng=1

* miller capacitor, 3.9 pF, with a 112 kOhm nulling resistor for the right-half-plane zero
XR3 x cz vss rppd w=0.5u l=217.9u
XC1 cz out cap_cmim w=51u l=51u

* bias low-pass, 3.8 MOhm and 2.1 pF, a decade below the loop crossover, so the
* bias copies of pg cannot close a positive loop through the output stage
* the transmission gate opens in power-down, so the capacitor keeps the bias gate voltage for
* the restart; the nmos half conducts while the start-up leg holds pg low, where the pmos is off
XM17 pg pd pgs vdd sg13_lv_pmos w=1u l=2u ng=1
XM18 pg pdb pgs vss sg13_lv_nmos w=1u l=2u ng=1
XR2 pgs pgf vss rhigh w=0.5u l=1169.7u
XC2 pgf vdd cap_cmim w=37.2u l=37.2u

* bias copy of one core leg at 0.93 uA, same length and current density as the mirror
XM10 se pd vdd vdd sg13_lv_pmos w=1u l=0.15u ng=1
XR1 se sb vss rhigh w=0.5u l=65.4u
XM9 nb pgf sb vdd sg13_lv_pmos w=2.65u l=3.5u ng=1
XM8 nb nb vss vss sg13_lv_nmos w=1.3u l=20u ng=1

* power-down, bias off
XM11 nb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* power-down inverter for the transmission gate, minimum width, no static current
XM19 pdb pd vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XM20 pdb pd vss vss sg13_lv_nmos w=0.15u l=1u ng=1

* start-up, while the start-up leg pulls pg
* the bias low-pass is bypassed, so the bias follows pg and the amplifier is biased before release
XM21 pg start pgf vss sg13_lv_nmos w=0.5u l=1u ng=1

* x is held through 240 kOhm to a replica of the second stage at half width and the same current
* density, so it starts from its working level and nothing steps onto pg through the miller
* capacitor at release; the first stage can pull x about 100 mV off the replica, enough for the
* second stage to hold the core against the leg's weak pull, while in the core's dead band, where
* va and vb are equal, the hold keeps the second stage at its bias and the pull wins
XM22 x startb hold vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XR4 hold xr vss rhigh w=0.5u l=74u
XM23 xr xr vdd vdd sg13_lv_pmos w=10.2u l=4.4u ng=1
XM25 xr start rs vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XM24 rs nb vss vss sg13_lv_nmos w=0.25u l=20u ng=1

* replica off after release, held at vdd so that no node of it floats
XM28 xr start vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1

* start inverter, minimum width, no static current
XM26 startb start vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XM27 startb start vss vss sg13_lv_nmos w=0.15u l=1u ng=1

.ends sorva_amp
