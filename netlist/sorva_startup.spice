.subckt sorva_startup vdd vss pg va pd ready

* detector, four npn13G2 at the current density of q1
* self-heating is off in every npn13G2 here: at 0.1 uA it is under 1 mK, and the thermal node
* stalls the solver at zero current
XQDA col va vss vss npn13G2 Nx=1 selft=0
XQDB col va vss vss npn13G2 Nx=1 selft=0
XQDC col va vss vss npn13G2 Nx=1 selft=0
XQDD col va vss vss npn13G2 Nx=1 selft=0

* cascode, gate on va, so det swings alone; without it the operating point does not converge
* once the saturated detector pulls det down
XMCS det va col vss sg13_lv_nmos w=1u l=1u ng=1

* reference, a half-scale copy of one mirror leg (half width, twice the degeneration), switched
* in while ready is low, so release needs half the leg current in q1; once released only the
* keeper holds det, so the leg falls back only when the core has collapsed to zero
XMREF nref pg sref vdd sg13_lv_pmos w=1.1u l=6.65u ng=1
XRREF vdd sref vss rhigh w=0.5u l=67.6u
XMHY det ready nref vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* keeper, about 20 nA, defines det while the core carries no current
XMKP det vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1

* ready = nor(det, pd), long devices to limit the crossover current on the slow det edge
XMN1P n1 det vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XMN2P ready pd n1 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XMN1N ready det vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XMN2N ready pd vss vss sg13_lv_nmos w=0.15u l=2u ng=1

* start = nor(ready, pd)
XMS1P n2 ready vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMS2P start pd n2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMS1N start ready vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMS2N start pd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* pull-down on pg, strong enough to override the amplifier output stage
XMPU pg start vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* wire load, estimated from the floorplan
XCWDET det vss cparasitic c=5f
XCWCOL col vss cparasitic c=3f
XCWRDY ready vss cparasitic c=5f
XCWST start vss cparasitic c=3f

.ends sorva_startup
