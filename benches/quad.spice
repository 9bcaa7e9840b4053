* quad: whole source tuned to 75 MHz (hi = 0) or 300 MHz (hi = 1), quadrature measured
.include $ROOT/cells/qosc.spice
.include $ROOT/benches/mixer_load.spice

* TARGET AND FIRST GUESS
* Starting control voltages come from tune runs at each corner. The corner is
* told apart by its supply, the only corner setting that reaches a deck:
* 1.62 V is ss_cold, 1.98 V ff_hot, anything else typical.
.param ftarget = {hi > 0.5 ? 300e6 : 75e6}
.param vstart_tt = {hi > 0.5 ? 0.516 : 0.512}
.param vstart_ss = {hi > 0.5 ? 0.577 : 0.585}
.param vstart_ff = {hi > 0.5 ? 0.45 : 0.446}
.param vstart = {vdd < 1.7 ? vstart_ss : (vdd > 1.9 ? vstart_ff : vstart_tt)}
.csparam ftarget = {ftarget}
.csparam vstart = {vstart}

* SUPPLIES AND PINS
vvdd vdd 0 {vdd}
iiref vdd iref 20u
vvctrl vctrl_src 0 {vstart}
rvctrl vctrl_src vctrl 2k
vhi hi_src 0 {hi*vdd}
rhi hi_src hi 200
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 200

xdut vdd 0 iref vctrl en hi lo_ip lo_in lo_qp lo_qn qosc
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load

.control
set wr_singlescale
set wr_vecnames
let ten = 20.05e-9
let tstop = ten + 0.5e-6 + 30 / ftarget
let tstep = 1 / (ftarget * 200)
let tfrom = tstop - 12 / ftarget

* SECANT SEARCH ON LOG FREQUENCY
* Each run is a full measured run, so the last one is kept. The first step
* takes the typical slope, 5.8 per volt of vctrl in ln f.
let vc = vstart
let slope = 5.8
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
