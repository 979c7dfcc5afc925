.subckt sorva_amp vdd vss inp inn out pg pd

* sizes from the robust sizing result; a test holds them to it

* input pair, 0.26 uA each; 503 um2 for 0.6 mV offset sigma with the loads
XM1 x inp tail vss sg13_lv_nmos w=32.05u l=15.7u ng=1
XM2 y inn tail vss sg13_lv_nmos w=32.05u l=15.7u ng=1

* mirror load, short enough for the first-stage gain of 30
XM3 x y vdd vdd sg13_lv_pmos w=6.9u l=3.05u ng=1
XM4 y y vdd vdd sg13_lv_pmos w=6.9u l=3.05u ng=1

* tail, 0.5 uA copied from nb, long for output resistance
XM5 tail nb vss vss sg13_lv_nmos w=0.5u l=20u ng=1

* second stage, twice the load width for zero systematic offset at equal current density
XM6 out x vdd vdd sg13_lv_pmos w=13.75u l=3.05u ng=1
XM7 out nb vss vss sg13_lv_nmos w=0.5u l=20u ng=1

* miller capacitor, 4 pF, with an 81 kOhm nulling resistor for the right-half-plane zero
XR3 x cz vss rppd w=0.5u l=157.1u
XC1 cz out cap_cmim w=51.9u l=51.9u

* bias low-pass, 3.9 MOhm and 1.9 pF, a decade below the loop crossover, so the
* bias copies of pg cannot close a positive loop through the output stage
XR2 pg pgf vss rhigh w=0.5u l=1316u
XC2 pgf vdd cap_cmim w=35.9u l=35.9u

* bias copy of one core leg at 0.92 uA, same length and current density as the mirror
XM10 se pd vdd vdd sg13_lv_pmos w=1u l=0.15u ng=1
XR1 se sb vss rhigh w=0.5u l=36.9u
XM9 nb pgf sb vdd sg13_lv_pmos w=2u l=6.65u ng=1
XM8 nb nb vss vss sg13_lv_nmos w=0.9u l=20u ng=1

* power-down, bias and first stage off, out pulled to vdd
XM11 nb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XM12 x pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* wire load, estimated from route length
XCWX x vss cparasitic c=10f
XCWY y vss cparasitic c=5f
XCWTAIL tail vss cparasitic c=5f
XCWNB nb vss cparasitic c=10f
XCWPGF pgf vss cparasitic c=5f
XCWSB sb vss cparasitic c=2f
XCWSE se vss cparasitic c=2f
XCWCZ cz vss cparasitic c=3f

.ends sorva_amp
