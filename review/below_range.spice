* below_range: regulator below the control range, pd low and en low, vctrl stepped down from 0.46 V
.include $ROOT/cells/qosc.spice
.include $ROOT/benches/mixer_load.spice

* SUPPLIES AND PINS
* vctrl comes from the DAC's 2 kOhm. It starts inside the control range and
* steps down to the point under test 1 us after the start, which is how a DAC
* that is reset or ramped down leaves the regulator.
vvdd vdd 0 {vdd}
iiref vdd iref 20u
vvctrl vctrl_src 0 pwl(0 0.46 1u 0.46 1.01u {vctrl})
rvctrl vctrl_src vctrl 2k
vhi hi_src 0 {vdd}
rhi hi_src hi 200
ven en_src 0 0
ren en_src en 200
vpd pd_src 0 0
rpd pd_src pd 200

xdut vdd 0 iref vctrl en hi pd lo_ip lo_in lo_qp lo_qn qosc
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load

.save v(xdut.vgm) v(xdut.xldo.pgate) v(xdut.xldo.zero) v(xdut.xldo.foldl) v(xdut.xldo.foldr)
+ v(xdut.xldo.mirror) v(xdut.xldo.cascl) v(xdut.xldo.cascr) v(xdut.xldo.tail) v(xdut.xldo.fb)
+ v(vctrl) v(vdd) i(vvdd)

.control
set wr_singlescale
set wr_vecnames

* RUN
* 40 us after the step. The limit cycle seen at tt runs near 2 MHz, so the
* last 10 us hold about 20 of its periods. The 5 ns step limit keeps its edges.
let tstop = 41e-6
let tfrom = 31e-6
tran 1n $&tstop 0 5n

let vgm = v(xdut.vgm)
let pgate = v(xdut.xldo.pgate)
let ivdd = -i(vvdd)
wrdata wave.txt vgm pgate ivdd v(xdut.xldo.zero) v(xdut.xldo.foldl) v(xdut.xldo.foldr)
+ v(xdut.xldo.mirror) v(xdut.xldo.cascr) v(xdut.xldo.tail) v(xdut.xldo.fb) v(vctrl)

* LAST 10 US
let vgm_avg = -1
let vgm_max = -1
let vgm_min = -1
let pgate_max = -1
let pgate_min = -1
let supply_avg = -1
meas tran vgm_avg avg vgm from=$&tfrom to=$&tstop
meas tran vgm_max max vgm from=$&tfrom to=$&tstop
meas tran vgm_min min vgm from=$&tfrom to=$&tstop
meas tran pgate_max max pgate from=$&tfrom to=$&tstop
meas tran pgate_min min pgate from=$&tfrom to=$&tstop
meas tran supply_avg avg ivdd from=$&tfrom to=$&tstop
if pgate_min < 0
  echo "Error: below_range: window not measured"
  quit 1
end

* OSCILLATION
* vgm counts as settled when it moves less than 1 mV over the window, the
* project's own settling bar. Otherwise the rising crossings of its mean
* give the frequency, and fewer than three of them is an error.
let vgm_pp = vgm_max - vgm_min
let osc_hz = 0
let cycles = 0
if vgm_pp > 1e-3
  let count = 0
  let tfirst = -1
  let tlast = -1
  let k = 1
  while k <= 400
    let tcross = -1
    meas tran tcross when vgm=$&vgm_avg rise=$&k from=$&tfrom to=$&tstop
    if tcross < 0
      break
    end
    if k = 1
      let tfirst = tcross
    end
    let tlast = tcross
    let count = k
    let k = k + 1
  end
  if count < 3
    echo "Error: below_range: vgm moves by $&vgm_pp V but crosses its mean $&count times"
    quit 1
  end
  let cycles = count - 1
  let osc_hz = cycles / (tlast - tfirst)
else
  echo "below_range: vgm settled"
end

* FIGURES
let vgm_mean_mv = 1e3 * vgm_avg
let vgm_pp_mv = 1e3 * vgm_pp
let vgm_error_mv = 1e3 * (vgm_avg - 2 * v(vctrl)[length(vgm) - 1])
let pgate_min_v = pgate_min
let pgate_max_v = pgate_max
let pgate_swing_mv = 1e3 * (pgate_max - pgate_min)
let vgm_osc_mhz = osc_hz / 1e6
let supply_ma = 1e3 * supply_avg
echo "vgm_mean_mv = $&vgm_mean_mv"
echo "vgm_error_mv = $&vgm_error_mv"
echo "vgm_pp_mv = $&vgm_pp_mv"
echo "pgate_min_v = $&pgate_min_v"
echo "pgate_max_v = $&pgate_max_v"
echo "pgate_swing_mv = $&pgate_swing_mv"
echo "vgm_osc_mhz = $&vgm_osc_mhz"
echo "vgm_cycles = $&cycles"
echo "supply_ma = $&supply_ma"
.endc
.end
