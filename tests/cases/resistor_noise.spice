Thermal noise of the kit's poly resistors against 4kTR
.lib cornerRES.lib res_typ
.temp 27

* open far ends for the noise, grounded copies for the resistance
vhigh high 0 dc 0 ac 1
xhigh high nhigh 0 rhigh w=1.5u l=940u
vppd ppd 0 dc 0 ac 1
xppd ppd nppd 0 rppd w=0.5u l=50u
vhigh_dc high_dc 0 0.1
xhigh_dc high_dc 0 0 rhigh w=1.5u l=940u
vppd_dc ppd_dc 0 0.1
xppd_dc ppd_dc 0 0 rppd w=0.5u l=50u

.control
set num_threads=1
* klu breaks .noise
option sparse
op
let r_high = -0.1 / i(vhigh_dc)
let r_ppd = -0.1 / i(vppd_dc)
set r_high = $&r_high
set r_ppd = $&r_ppd
let kt4 = 4 * 1.380649e-23 * 300.15

noise v(nhigh) vhigh dec 1 1k 10k
let high_ratio = noise1.onoise_spectrum[0] ^ 2 / (op1.kt4 * $r_high)
echo "r_high = $r_high"
echo "high_ratio = $&high_ratio"

noise v(nppd) vppd dec 1 1k 10k
let ppd_ratio = noise3.onoise_spectrum[0] ^ 2 / (op1.kt4 * $r_ppd)
echo "r_ppd = $r_ppd"
echo "ppd_ratio = $&ppd_ratio"
.endc
.end
