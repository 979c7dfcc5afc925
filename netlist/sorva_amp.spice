.subckt sorva_amp vdd vss inp inn out pg pd start

* sizes from the robust sizing result; a test holds them to it

* input pair, 0.19 uA each; 936 um2 for 0.38 mV offset sigma with the loads
* input range 0.46 to 0.70 V: va falls to 0.48 V at fast, 85 C and 1.14 V, where the tail sits at
* 0.46 V, 0.17 V above the sink's saturation voltage
XM1 x inp tail vss sg13_lv_nmos w=71.45u l=13.1u ng=1
XM2 y inn tail vss sg13_lv_nmos w=71.45u l=13.1u ng=1

* mirror load, short enough for a first-stage gain of at least 30 and its pole
* above 1.6 MHz, eight times the core loop's crossover
XM3 x y vdd vdd sg13_lv_pmos w=17.45u l=3.55u ng=1
XM4 y y vdd vdd sg13_lv_pmos w=17.45u l=3.55u ng=1

* tail, 0.38 uA copied from nb, long for output resistance
XM5 tail nb vss vss sg13_lv_nmos w=0.75u l=20u ng=1

* second stage, at the load's current density for zero systematic offset
XM6 out x vdd vdd sg13_lv_pmos w=22.6u l=3.55u ng=1
XM7 out nb vss vss sg13_lv_nmos w=0.5u l=20u ng=1

* miller capacitor, 3.4 pF, with a 146 kOhm nulling resistor for the right-half-plane zero
XR3 x cz vss rppd w=0.5u l=283u
XC1 cz out cap_cmim w=47.8u l=47.8u

* bias low-pass, 3.1 MOhm and 2.6 pF, a decade below the loop crossover, so the
* bias copies of pg cannot close a positive loop through the output stage
* the transmission gate opens in power-down, so the capacitor keeps the bias gate voltage for
* the restart; the nmos half conducts while the start-up leg holds pg low, where the pmos is off
XM17 pg pd pgs vdd sg13_lv_pmos w=1u l=2u ng=1
XM18 pg pdb pgs vss sg13_lv_nmos w=1u l=2u ng=1
XR2 pgs pgf vss rhigh w=0.5u l=942.4u
XC2 pgf vdd cap_cmim w=41.3u l=41.3u

* bias copy of one core leg at 0.25 uA, same length and current density as the mirror
XM10 se pd vdd vdd sg13_lv_pmos w=1u l=0.15u ng=1
XR1 se sb vss rhigh w=0.5u l=251u
XM9 nb pgf sb vdd sg13_lv_pmos w=1u l=5u ng=1
XM8 nb nb vss vss sg13_lv_nmos w=0.5u l=20u ng=1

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
XM23 xr xr vdd vdd sg13_lv_pmos w=11.3u l=3.55u ng=1
XM25 xr start rs vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XM24 rs nb vss vss sg13_lv_nmos w=0.25u l=20u ng=1

* replica off after release, held at vdd so that no node of it floats
XM28 xr start vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1

* start inverter, minimum width, no static current
XM26 startb start vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XM27 startb start vss vss sg13_lv_nmos w=0.15u l=1u ng=1

.ends sorva_amp
