* quad: whole source tuned to 75 MHz (hi = 0) or 300 MHz (hi = 1), or to a band end, quadrature measured
.include $ROOT/cells/qosc.spice
.include $ROOT/benches/mixer_load.spice

* TARGET AND FIRST GUESS
* band_end -1 and 1 move the target to the bottom and top of the range (50
* and 100 MHz, 200 and 400 MHz), and 0 keeps it at the centre.
.param band_end = 0
.param ftarget = {(hi > 0.5 ? 300e6 : 75e6) * (1 + band_end / 3)}
.csparam ftarget = {ftarget}
.include $ROOT/benches/start_points.spice

* A band end starts from the corner's centre point moved by the step that
* tt takes there (quad runs at tt, 50, 100, 200 and 400 MHz).
.param vbottom_tt = {hi > 0.5 ? 0.4448 : 0.4159}
.param vtop_tt = {hi > 0.5 ? 0.5758 : 0.517}
.param vband_step = {band_end < -0.5 ? vbottom_tt - vstart_tt : (band_end > 0.5 ? vtop_tt - vstart_tt : 0)}
bguess vguess 0 v={v(vstart) + vband_step}
rguess vguess 0 1meg

* SUPPLIES AND PINS
vvdd vdd 0 {vdd}
iiref vdd iref 20u
vvctrl vctrl_src 0 {vstart_tt}
rvctrl vctrl_src vctrl 2k
vhi hi_src 0 {hi*vdd}
rhi hi_src hi 200
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 200

xdut vdd 0 iref vctrl en hi 0 lo_ip lo_in lo_qp lo_qn qosc
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load

.control
set wr_singlescale
set wr_vecnames

* START POINT
* The operating point (en low, clamped) gives the corner's start point. Its
* plot is dropped, so that the start point lives in the constant plot that
* every search step keeps.
op
let start = v(vguess)
let celsius = v(tsense)
set start = "$&start"
set celsius = "$&celsius"
setplot const
destroy all
let vstart = $start
echo "quad: start point $&vstart V at $celsius C"

* vgm is within 0.01 mV of its final value 0.13 us after enable at tt, so
* the measured 20 cycles start after 0.15 us and four spare cycles. The
* project row quad_vgm_settled holds every window to 1 mV.
let ten = 20.05e-9
let tstop = ten + 0.15e-6 + 24 / ftarget
let tstep = 1 / (ftarget * 100)
let tfrom = tstop - 12 / ftarget

* SECANT SEARCH ON LOG FREQUENCY
* Each run is a full measured run, so the last one is kept. The first step
* takes 6 per volt of vctrl in ln f. With the extracted core the slope at tt
* is 5.3 (300 MHz) and 6.9 (75 MHz), and 4.1 to 7.2 over the corners.
let vc = vstart
let slope = 6
let vprev = -1
let lnprev = 0
let step = 0
let converged = 0
while step < 6
  let step = step + 1
  alter vvctrl dc = $&vc
  tran $&tstep $&tstop 0 $&tstep
  let vi = v(lo_ip) - v(lo_in)
  let ta = -1
  let tb = -1
  meas tran ta when vi=0 rise=1 from=$&tfrom
  meas tran tb when vi=0 rise=6 from=$&tfrom
  if tb > ta
    if ta > 0
      let lnf = ln(5 / (tb - ta) / ftarget)
      echo "quad: step $&step vctrl $&vc V frequency error $&lnf (ln)"
      if abs(lnf) < 0.004
        let converged = 1
        break
      end
      if vprev > 0
        let slope = (lnf - lnprev) / (vc - vprev)
      end
      if slope < 1
        let slope = 1
      end
      let vprev = vc
      let lnprev = lnf
      let vc = vc - lnf / slope
    else
      let vc = vc + 0.05
    end
  else
    echo "quad: step $&step vctrl $&vc V runs too slowly to measure"
    let vc = vc + 0.05
  end
  if vc > 0.75
    let vc = 0.75
  end
  if vc < 0.2
    let vc = 0.2
  end
  destroy all
end
if converged < 1
  echo "quad: error: frequency search did not converge in six runs"
end

let vi = v(lo_ip) - v(lo_in)
let vq = v(lo_qp) - v(lo_qn)
let vgm = v(xdut.vgm)
wrdata wave.txt vi vq vgm
echo $&ten > enable.txt
echo "vctrl_v = $&vc"
.endc
.end
