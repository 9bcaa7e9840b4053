* core: drawn core alone, vgm searched to 75 MHz (hi = 0) or 300 MHz (hi = 1)
.include $ROOT/cells/bias.spice
.include $ROOT/cells/lobuf.spice
.include $ROOT/benches/mixer_load.spice

* TARGET AND FIRST GUESS
* Starting vgm from core runs at each corner and range
.param ftarget = {hi > 0.5 ? 300e6 : 75e6}
.csparam ftarget = {ftarget}
.include $ROOT/benches/start_points.spice
.param vgm_tt = {hi > 0.5 ? 1.0349 : 0.95347}
.param vgm_ss_cold = {hi > 0.5 ? 1.1575 : 1.1058}
.param vgm_ss_hot = {hi > 0.5 ? 1.1464 : 1.0593}
.param vgm_ff_hot = {hi > 0.5 ? 0.93136 : 0.8175}
.param vgm_ff_hot_low_vdd = {hi > 0.5 ? 0.93343 : 0.81795}
bvgmstart vgmstart 0 v={by_corner(vgm_tt, vgm_ss_cold, vgm_ss_hot, vgm_ff_hot, vgm_ff_hot_low_vdd)}
rvgmstart vgmstart 0 1meg

* SUPPLIES AND PINS
* Above the regulator's unity-gain frequency its output looks like 1/gm of
* the pass device, about 20 ohm at the core's 5 mA, so vgm is fed through that.
vvdd vdd 0 {vdd}
iiref vdd iref 20u
vvgm vgm_src 0 1
rvgm vgm_src vgm 20
vhi hi_src 0 {hi*vdd}
rhi hi_src hi 200
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 200

* CORE, BUFFERS AND MIXER LOAD
xcore vgm 0 vdd en hi ip in qp qn tio_core
xbias vdd 0 iref vbn ildo ibuf 0 vdd pdb enc bias
xbuf vdd 0 ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn 0 pdb lobuf
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load

.control
set wr_singlescale
set wr_vecnames

* START POINT
* The operating point gives the corner's start. Its plot is dropped, so that
* the start lives in the constant plot that every search step keeps.
op
let start = v(vgmstart)
set start = "$&start"
setplot const
destroy all
echo "core: start point $start V"

* vgm comes through 20 ohm from a fixed source and settles within 0.1 us of
* enable, so the 20 measured cycles start after 0.15 us and four spare cycles.
let ten = 20.05e-9
let tstop = ten + 0.15e-6 + 24 / ftarget
let tstep = 1 / (ftarget * 100)
let tfrom = tstop - 12 / ftarget

* SECANT SEARCH ON LOG FREQUENCY
* The first step takes 2.9 per volt of vgm in ln f, the typical slope.
let vg = $start
let slope = 2.9
let vprev = -1
let lnprev = 0
let step = 0
let converged = 0
while step < 8
  let step = step + 1
  alter vvgm dc = $&vg
  tran $&tstep $&tstop 0 $&tstep
  let vi = v(lo_ip) - v(lo_in)
  let ta = -1
  let tb = -1
  meas tran ta when vi=0 rise=1 from=$&tfrom
  meas tran tb when vi=0 rise=6 from=$&tfrom
  if tb > ta
    if ta > 0
      let lnf = ln(5 / (tb - ta) / ftarget)
      echo "core: step $&step vgm $&vg V frequency error $&lnf (ln)"
      if abs(lnf) < 0.004
        let converged = 1
        break
      end
      if vprev > 0
        let slope = (lnf - lnprev) / (vg - vprev)
      end
      if slope < 0.5
        let slope = 0.5
      end
      let vprev = vg
      let lnprev = lnf
      let vg = vg - lnf / slope
    else
      let vg = vg + 0.1
    end
  else
    echo "core: step $&step vgm $&vg V runs too slowly to measure"
    let vg = vg + 0.1
  end
  if vg > 1.5
    let vg = 1.5
  end
  if vg < 0.4
    let vg = 0.4
  end
  destroy all
end
if converged < 1
  echo "core: error: frequency search did not converge in eight runs"
end

let vi = v(lo_ip) - v(lo_in)
let vq = v(lo_qp) - v(lo_qn)
let vgm = v(vgm)
wrdata wave.txt vi vq vgm
echo $&ten > enable.txt
echo "vgm_v = $&vg"
.endc
.end
