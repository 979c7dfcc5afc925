Sorva trim comparator offset, kickback and preamplifier current
.include ../netlist/sorva_comp.spice
.include sg13g2_stdcell.spice

.param vtgt=0.6

* supplies, drivers on their own rail so i(vdd) is the comparator alone
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* vref as the macro drives it, vtgt as the tester forces it
vref vsrc 0 0.6
rout vsrc inp 600k
cref inp 0 2p
vtgt tsrc 0 {vtgt}
rtgt tsrc inn 1k
ctgt inn 0 5p

* en high from 1 to 43 us, one evaluation from 21 to 41 us
ven ens 0 pwl(0 0 1u 0 1.01u {vdd} 43u {vdd} 43.01u 0)
ren ens ena 1k
xben en ena vio 0 sg13g2_buf_1
vclk clks 0 pwl(0 0 21u 0 21.01u {vdd} 41u {vdd} 41.01u 0)
rclk clks clka 1k
xbclk clk clka vio 0 sg13g2_buf_1

xcomp vdd 0 inp inn clk en outp outn sorva_comp

* next stage
xlp outp_b outp vio 0 sg13g2_inv_1
xln outn_b outn vio 0 sg13g2_inv_1

* the sr latch has a balanced operating point that draws crowbar current, so it starts reset
.ic v(outp)=0

.control
save v(vdd) v(inp) v(outp) v(outn) v(xcomp.lp) v(xcomp.ln) i(vdd)
let lo = 0.596
let hi = 0.604
let nhigh = 0
let nlow = 0
let nbad = 0
let ndead = 0
let kick = 0
let ien = 1
let idle = 1
let step = 0

* near balance both gear and the default charge tolerance stop at the clock edges with a
* timestep too small on inp, so this bench integrates by the trapezoidal rule at 1e-16 C; on the
* extracted cell one slow sample still stopped there until the truncation error was held to trtol 1
option method=trap chgtol=1e-16 trtol=1
while step lt 9
  let mid = (lo + hi) / 2
  alter vtgt = $&mid
  tran 10n 45u 0 200n

  * a transient that stopped early gives no decision
  let tend = time[length(time) - 1]
  let sup = -1
  let pre = -1
  let low = -1
  let lp_eval = -1
  let ln_eval = -1
  let outp_eval = -1
  let outn_eval = -1
  let outp_hold = -1
  let outn_hold = -1
  if tend gt 44.9e-6
    let sup = v(vdd)[0]
    meas tran pre find v(inp) at=20.9u
    meas tran low min v(inp) from=21u to=42.9u
    meas tran lp_eval find v(xcomp.lp) at=40.5u
    meas tran ln_eval find v(xcomp.ln) at=40.5u
    meas tran outp_eval find v(outp) at=40.5u
    meas tran outn_eval find v(outn) at=40.5u
    meas tran outp_hold find v(outp) at=42.5u
    meas tran outn_hold find v(outn) at=42.5u
    if step eq 0
      meas tran ien avg i(vdd) from=25u to=42.9u
      meas tran idle avg i(vdd) from=0.1u to=0.9u
    end
  end

  * decision: strongarm settled by the end of evaluation, latch full swing and holding in reset
  let high_level = 0.8 * sup
  let low_level = 0.2 * sup
  let alive = (pre gt 0.55) and (pre lt 0.65)
  let arm = ((lp_eval lt low_level) and (ln_eval gt high_level)) or ((ln_eval lt low_level) and (lp_eval gt high_level))
  let up = (outp_eval gt high_level) and (outn_eval lt low_level) and (outp_hold gt high_level) and (outn_hold lt low_level)
  let down = (outn_eval gt high_level) and (outp_eval lt low_level) and (outn_hold gt high_level) and (outp_hold lt low_level)
  if not alive
    let ndead = ndead + 1
  end
  if alive and arm and up
    let nhigh = nhigh + 1
    let lo = mid
  else
    if alive and arm and down
      let nlow = nlow + 1
      let hi = mid
    else
      let nbad = nbad + 1
    end
  end
  if alive and ((pre - low) gt kick)
    let kick = pre - low
  end
  echo "step $&step vtgt $&mid high $&nhigh low $&nlow invalid $&nbad"
  let step = step + 1
end

let offset = 1e3 * (0.6 - (lo + hi) / 2)
let kick_mv = 1e3 * kick
let ien_ua = -1e6 * ien
let idle_na = -1e9 * idle
echo "decisions high $&nhigh low $&nlow invalid $&nbad"
if (nhigh gt 0) and (nlow gt 0) and (nbad eq 0)
  echo "offset_mv = $&offset"
else
  if nbad gt 0
    echo "no offset: $&nbad invalid decisions, $&ndead with inp outside 0.55 to 0.65 V"
  else
    echo "no offset: every decision went one way, so the offset is outside the 4 mV window"
  end
end
if (nbad eq 0) and (ndead eq 0)
  echo "kick_mv = $&kick_mv"
end
if ien lt 0
  echo "ien_ua = $&ien_ua"
end
if idle lt 0
  echo "idle_na = $&idle_na"
end
.endc
.end
