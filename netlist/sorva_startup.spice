.subckt sorva_startup vdd vss pg va pd ready

* detector, eight npn13G2 at the current density of q1, so it sinks twice the q1 current
* self-heating is off in every npn13G2 here: at 0.1 uA it is under 1 mK, and the thermal node
* stalls the solver at zero current
XQDA col va vss vss npn13G2 Nx=1 selft=0
XQDB col va vss vss npn13G2 Nx=1 selft=0
XQDC col va vss vss npn13G2 Nx=1 selft=0
XQDD col va vss vss npn13G2 Nx=1 selft=0
XQDE col va vss vss npn13G2 Nx=1 selft=0
XQDF col va vss vss npn13G2 Nx=1 selft=0
XQDG col va vss vss npn13G2 Nx=1 selft=0
XQDH col va vss vss npn13G2 Nx=1 selft=0

* cascode, gate on va, so det swings alone and the operating point converges once det is low
* long and wide for a low threshold in weak inversion, which keeps col near 0.35 V and the
* detectors out of saturation while det is high
XMCS det va col vss sg13_lv_nmos w=20u l=10u ng=1

* reference, a quarter-scale copy of one mirror leg, switched in while ready is low
* q1 carries 26 to 35 % of a leg at the final point, so eight detectors pass a quarter leg at
* about 80 % of the final current, above the dead band; once released only the keeper holds det,
* and the leg pulls again only when the core has collapsed
XMREF nref pg sref vdd sg13_lv_pmos w=0.55u l=6.85u ng=1
XRREF vdd sref vss rhigh w=0.5u l=123.4u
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

* pull-down on pg
XMPU pg start vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* wire load, estimated from the floorplan
XCWDET det vss cparasitic c=5f
XCWCOL col vss cparasitic c=3f
XCWRDY ready vss cparasitic c=5f
XCWST start vss cparasitic c=3f

.ends sorva_startup
