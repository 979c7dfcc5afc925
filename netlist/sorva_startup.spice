.subckt sorva_startup vdd vss pg va pd ready start

* detector, sixteen npn13G2 at the current density of q1, one for each unit of q1, so it sinks the
* q1 current whatever q1's count; at eight with q1 of sixteen ready could stay low at the cold corners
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
XQDI col va vss vss npn13G2 Nx=1 selft=0
XQDJ col va vss vss npn13G2 Nx=1 selft=0
XQDK col va vss vss npn13G2 Nx=1 selft=0
XQDL col va vss vss npn13G2 Nx=1 selft=0
XQDM col va vss vss npn13G2 Nx=1 selft=0
XQDN col va vss vss npn13G2 Nx=1 selft=0
XQDO col va vss vss npn13G2 Nx=1 selft=0
XQDP col va vss vss npn13G2 Nx=1 selft=0

* cascode, gate on va, so det swings alone and the operating point converges once det is low
* long and wide for a low threshold in weak inversion, which keeps col near 0.35 V and the
* detectors out of saturation while det is high
XMCS det va col vss sg13_lv_nmos w=20u l=10u ng=1

* reference, an eighth of a mirror leg at the leg's length and current density, switched in
* while ready is low; the rhigh is eight times a leg's degeneration, 1.6 MOhm
* q1 carries 30 to 80 % of a leg at the final point over the corners, so the detectors outweigh
* reference and keeper at 62 to 90 % of the final current, where va - vb is 9 mV or more
* (below 20 to 40 % va and vb are within 1 mV and the amplifier's offset decides)
* once released only the keeper holds det
XMREF nref pg sref vdd sg13_lv_pmos w=0.5u l=5u ng=1
XRREF vdd sref vss rhigh w=0.5u l=491u
XMHY det ready nref vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* keeper, 20 to 50 nA over the corners, defines det while the core carries no current
* weak, so that q1 outweighs it four times at the final point in the coldest crossing, where a
* keeper of 210 nA left det halfway and the leg cycling on one mismatch sample
XMKP det vss vdd vdd sg13_lv_pmos w=0.15u l=160u ng=1

* det held high in power-down, so that the leg pulls again after a short pulse
* without it the cascode's gate pulled det 0.35 V below vss as va fell, the keeper took over
* 10 us to bring it back, and the core restarted on the amplifier alone with a 10 % overshoot
XMRP pdb pd vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMRN pdb pd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMRS det pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* det follows the supply up, so ready stays low from power-up until the leg releases
XCDET det vdd cap_cmim w=10u l=10u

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

* pull-down on pg, 0.24 to 0.48 uA over the corners
* it only has to outweigh the second stage held at its bias by the amplifier's start-up hold, and
* a weak pull lets pg fall slowly, so the amplifier holds the core at its final current before
* release instead of meeting it from twice that current
XMPU pg start vss vss sg13_lv_nmos w=0.15u l=50u ng=1

.ends sorva_startup
