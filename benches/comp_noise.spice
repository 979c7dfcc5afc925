Sorva trim comparator input-referred noise, an estimate from .noise
.include ../netlist/sorva_comp.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vio vio 0 {vdd}

* both inputs at the decision level, with the noise input between them
* no source resistance, so the figure is the comparator's own and VREF's noise is left out
vcm inn 0 0.6
vin inp inn dc 0 ac 1

* en high, one clock edge at 2 ns for the integration time
ven ens 0 {vdd}
ren ens ena 1k
xben en ena vio 0 sg13g2_buf_1
vclk clks 0 pwl(0 0 2n 0 2.01n {vdd})
rclk clks clka 1k
xbclk clk clka vio 0 sg13g2_buf_1

xcomp vdd 0 inp inn clk en outp outn sorva_comp
xlp outp_b outp vio 0 sg13g2_inv_1
xln outn_b outn vio 0 sg13g2_inv_1

* copy for the strongarm pair while it integrates: clock high, gates driven at the
* preamplifier's output level, drains 0.2 V below the supply and the latch held high
* by noiseless conductances, so only the pair and its tail make noise
xsa vdd 0 inp inn vdd vdd saoutp saoutn sorva_comp
vgate xsa.xn 0 0.8
vgates xsa.xp xsa.xn dc 0 ac 1
vdrain drain 0 {vdd - 0.2}
gdp xsa.dp drain xsa.dp drain 1
gdn xsa.dn drain xsa.dn drain 1
glp xsa.lp vdd xsa.lp vdd 1
gln xsa.ln vdd xsa.ln vdd 1

.control
* klu breaks .noise
option sparse

* each analysis opens a new plot, so the figures are carried in variables
op
let out_cm = (v(xcomp.xp) + v(xcomp.xn)) / 2
let half = v(vdd) / 2
let latch = 0.9 * v(vdd)
set out_cm = $&out_cm
set half = $&half
set latch = $&latch
alter vgate dc = $out_cm

* preamplifier, output noise on the hold capacitors referred by the low-frequency gain
* dec 20 from 1 Hz puts 10 kHz at index 80
noise v(xcomp.xp, xcomp.xn) vin dec 20 1 10g
let pre_gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let pre_density = 1e9 * noise1.inoise_spectrum[80]
let pre = 1e6 * noise2.onoise_total / pre_gain
set pre_gain = $&pre_gain
set pre_density = $&pre_density
set pre = $&pre

* strongarm pair, density at its gates
* dec 20 from 1 Hz puts 100 MHz at index 160
noise v(xsa.dp, xsa.dn) vgates dec 20 1 100g
setplot noise3
let sa_density = 1e9 * inoise_spectrum[160]
set sa_density = $&sa_density

* integration time, from the clock's mid-swing to the latch's nmos turning on
* (lp 10 % below the supply), inputs balanced
save v(clk) v(xcomp.lp)
tran 2p 3n 0 2p
meas tran t_clock when v(clk)=$half rise=1
meas tran t_latch when v(xcomp.lp)=$latch fall=1
let t_int = t_latch - t_clock
set t_int = $&t_int

* an integrator over t_int weights the density by sinc squared
setplot noise3
let freq = real(frequency)
let x = pi * freq * $t_int
let weighted = inoise_spectrum * inoise_spectrum * (sin(x) / x) * (sin(x) / x)
let n = length(freq)
let steps = (freq[1, n - 1] - freq[0, n - 2]) * (weighted[1, n - 1] + weighted[0, n - 2]) / 2
let sa = 1e6 * sqrt(mean(steps) * (n - 1)) / $pre_gain
let t_int_ps = 1e12 * $t_int
let total = sqrt($pre * $pre + sa * sa)

* a preamplifier off its operating point or a clock that never latched gives no figure
let alive = ($out_cm gt 0.3) and ($out_cm lt 2 * $half - 0.1) and ($pre_gain gt 2) and ($t_int gt 0)
if alive
  echo "pre_gain = $pre_gain"
  echo "pre_density_nv = $pre_density"
  echo "pre_uv = $pre"
  echo "sa_density_nv = $sa_density"
  echo "t_int_ps = $&t_int_ps"
  echo "sa_uv = $&sa"
  echo "noise_uv = $&total"
else
  echo "no noise figure: preamplifier output $out_cm V, gain $pre_gain, integration time $t_int s"
end
.endc
.end
