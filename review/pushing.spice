* pushing: supply pushing at the 300 MHz point, split by the block whose vdd pin takes the step
.include $ROOT/benches/mixer_load.spice
.param hi = 1
.include $ROOT/benches/start_points.spice

* SUPPLIES
* The blocks of qosc are wired here by hand so that each vdd pin has a source
* of its own. hi and en stay on the nominal supply, as in pnoise. The bias
* block has no device on vdd and iref is an ideal source, so its share must
* read zero.
vbias vdd_bias 0 {vdd}
vldo vdd_ldo 0 {vdd}
vcore vdd_core 0 {vdd}
vbuf vdd_buf 0 {vdd}
iiref vdd_bias iref 20u
vvctrl vctrl_src 0 {vstart_tt}
rvctrl vctrl_src vctrl 2k
vhi hi_src 0 {vdd}
rhi hi_src hi 200
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 200

* BLOCKS
xbias vdd_bias 0 iref vbn ildo ibuf 0 en pdb enc bias
xldo vdd_ldo 0 vctrl vgm vgm vbn ildo 0 pdb ldo
xcore vgm 0 vdd_core enc hi ip in qp qn tio_core
xbuf vdd_buf 0 ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn 0 pdb lobuf
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load

* WIRE LOADS
* The same estimates as in cells/qosc.spice
cwbip ip 0 8f
cwbin in 0 8f
cwbqp qp 0 8f
cwbqn qn 0 8f
cwlip lo_ip 0 20f
cwlin lo_in 0 20f
cwlqp lo_qp 0 20f
cwlqn lo_qn 0 20f
cwvgm vgm 0 16f

.control
* START POINT
op
let start = v(vstart)
let supply = v(vdd_core)
set start = "$&start"
set supply = "$&supply"
setplot const
destroy all
alter vvctrl dc = $start

* RUNS
* Run 0 is nominal and run 1 has every pin stepped. Runs 2 to 5 step every pin
* but one, so the difference from run 1 is the share of that block. Run 6
* raises vctrl by 5 mV for the tuning gain against vgm. Runs 7 and 8 lift the
* followers' supply by 0.3 V and step it there, to show how much of their
* share is lost headroom at the top of the swing.
let tmeas = 20.05e-9 + 0.15e-6
let tstop = tmeas + 12 / 300e6
let tstep = 1 / (300e6 * 100)
let dvctrl = 0.005
let dvdd = 0.03
if $supply > 1.9
  let dvdd = -0.03
end
let stepped = $supply + dvdd
let lift = 0.3
let lifted = $supply + lift
let lifted_stepped = lifted + dvdd
let runs = 9
let freq = vector(runs)
let vgm_mean = vector(runs)
let amp = vector(runs)
let headroom = vector(runs)
let run = 0
while run < runs
  alter vbias dc = $supply
  alter vldo dc = $supply
  alter vcore dc = $supply
  alter vbuf dc = $supply
  alter vvctrl dc = $start
  if run > 0
    if run < 6
      alter vbias dc = $&stepped
      alter vldo dc = $&stepped
      alter vcore dc = $&stepped
      alter vbuf dc = $&stepped
    end
  end
  if run = 2
    alter vldo dc = $supply
  end
  if run = 3
    alter vbuf dc = $supply
  end
  if run = 4
    alter vcore dc = $supply
  end
  if run = 5
    alter vbias dc = $supply
  end
  if run = 6
    let vc = $start + dvctrl
    alter vvctrl dc = $&vc
  end
  if run = 7
    alter vbuf dc = $&lifted
  end
  if run = 8
    alter vbuf dc = $&lifted_stepped
  end

  tran $&tstep $&tstop 0 $&tstep
  let vi = v(lo_ip) - v(lo_in)
  let ta = -1
  let tb = -1
  meas tran ta when vi=0 rise=1 from=$&tmeas
  meas tran tb when vi=0 rise=11 from=$&tmeas
  if ta < 0
    echo "Error: pushing: no oscillation in run $&run"
    quit 1
  end
  if tb < ta
    echo "Error: pushing: fewer than ten cycles in run $&run"
    quit 1
  end
  let vgm_run = -1
  let vmax = -1
  let vmin = 10
  meas tran vgm_run avg v(vgm) from=$&ta to=$&tb
  meas tran vmax max v(ip) from=$&ta to=$&tb
  meas tran vmin min v(ip) from=$&ta to=$&tb
  let gap = v(vdd_buf) - v(lo_ip)
  let vlow = 10
  meas tran vlow min gap from=$&ta to=$&tb
  let headroom[run] = vlow
  let freq[run] = 10 / (tb - ta)
  let vgm_mean[run] = vgm_run
  let amp[run] = (vmax - vmin) / 2
  let freq_run = freq[run]
  let amp_run = amp[run]
  echo "pushing: run $&run, frequency $&freq_run Hz, vgm $&vgm_run V, swing $&amp_run V"
  destroy all
  let run = run + 1
end

* SHARES
let pushing = (freq[1] - freq[0]) / dvdd
let share_ldo = (freq[1] - freq[2]) / dvdd
let share_lobuf = (freq[1] - freq[3]) / dvdd
let share_core = (freq[1] - freq[4]) / dvdd
let share_bias = (freq[1] - freq[5]) / dvdd
let share_sum = share_ldo + share_lobuf + share_core + share_bias
let kvgm = (freq[6] - freq[0]) / (vgm_mean[6] - vgm_mean[0])
let pushing_vgm = kvgm * (vgm_mean[1] - vgm_mean[0]) / dvdd
let vgm_step = vgm_mean[1] - vgm_mean[0]
let swing_step = amp[1] - amp[0]
let share_lobuf_lifted = (freq[8] - freq[7]) / dvdd

let f0_mhz = freq[0] / 1e6
let pushing_mhz_v = pushing / 1e6
let share_ldo_mhz_v = share_ldo / 1e6
let share_lobuf_mhz_v = share_lobuf / 1e6
let share_core_mhz_v = share_core / 1e6
let share_bias_mhz_v = share_bias / 1e6
let share_sum_mhz_v = share_sum / 1e6
let sum_error_pct = 100 * (share_sum - pushing) / pushing
let pushing_vgm_mhz_v = pushing_vgm / 1e6
let kvgm_mhz_v = kvgm / 1e6
let vgm_step_mv_v = 1e3 * vgm_step / dvdd
let swing_step_mv_v = 1e3 * swing_step / dvdd
let headroom_mv = 1e3 * headroom[0]
let headroom_lifted_mv = 1e3 * headroom[7]
let f_lifted_mhz = freq[7] / 1e6
let share_lobuf_lifted_mhz_v = share_lobuf_lifted / 1e6
echo "f0_mhz = $&f0_mhz"
echo "pushing_mhz_v = $&pushing_mhz_v"
echo "share_ldo_mhz_v = $&share_ldo_mhz_v"
echo "share_lobuf_mhz_v = $&share_lobuf_mhz_v"
echo "share_core_mhz_v = $&share_core_mhz_v"
echo "share_bias_mhz_v = $&share_bias_mhz_v"
echo "share_sum_mhz_v = $&share_sum_mhz_v"
echo "sum_error_pct = $&sum_error_pct"
echo "kvgm_mhz_v = $&kvgm_mhz_v"
echo "pushing_vgm_mhz_v = $&pushing_vgm_mhz_v"
echo "vgm_step_mv_v = $&vgm_step_mv_v"
echo "swing_step_mv_v = $&swing_step_mv_v"
echo "headroom_mv = $&headroom_mv"
echo "headroom_lifted_mv = $&headroom_lifted_mv"
echo "f_lifted_mhz = $&f_lifted_mhz"
echo "share_lobuf_lifted_mhz_v = $&share_lobuf_lifted_mhz_v"
.endc
.end
