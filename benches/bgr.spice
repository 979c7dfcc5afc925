Sorva drawn core alone, VREF at the design-centre code after a start-up kick
.include ../netlist/sorva_bgr.spice

* supply ramp from 1 us to 11 us
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 10
Rpd 0 pd 1k

* design-centre code 14, half unit in, on the fuse pins following the supply
Vhigh high 0 pwl(0 0 1u 0 11u {vdd})
Rb4 0 b4 1k
Rb3 high b3 1k
Rb2 high b2 1k
Rb1 high b1 1k
Rb0 0 b0 1k
Rshift 0 shift 1k

* the level above joins the amplifier output to the mirror gates
Xbgr vdd 0 loop loop va vref pd b0 b1 b2 b3 b4 shift kick sorva_bgr
Cload vref 0 2p

* start-up kick in place of the start-up leg: the leg's weak pull-down on the mirror gates for
* 40 us after the ramp, with the amplifier's start pin raised as the leg raises it
Vkick kicksource 0 pwl(0 0 11u 0 11.1u {vdd} 51u {vdd} 51.1u 0)
Rkick kicksource kick 1k
XMkick loop kick 0 0 sg13_lv_nmos w=0.15u l=50u ng=1

.control
save v(vref)
option chgtol=1e-16
tran 50n 200u 0 200n
meas tran vout avg v(vref) from=180u to=200u
echo "vref = $&vout"
.endc

.end
