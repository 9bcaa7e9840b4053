* pnoise: linear-oscillator estimate of phase noise at 1 MHz from 300 MHz, from .noise
.include $ROOT/cells/qosc.spice
.include $ROOT/benches/mixer_load.spice
.param hi = 1
.include $ROOT/benches/start_points.spice

* The estimate has two terms, both from .noise, so it stays a linear
* oscillator estimate. Flicker noise of the core, upconverted by the running
* oscillator, is in neither of them.
* Core: the impulse-sensitivity form of the linear-oscillator model,
* L = 10 log(G_rms^2 sum(i_n^2) / (2 q_max^2 dw^2)), with a sinusoidal
* sensitivity (G_rms^2 = 1/2) at each of the four integrator outputs, noise
* currents taken with the outputs held at their common-mode level.
* Tuning: frequency follows vgm, so L = 10 log(K_vgm^2 S_vgm / (2 f_m^2)),
* with K_vgm from two runs a few mV of vctrl apart and S_vgm from .noise at vgm
* with the held core as load.

* RUNNING SOURCE (amplitude, frequency, tuning gain, supply pushing)
* vctrl comes from the chip's DAC, 2 kOhm, whose noise counts in the total.
vvdd vdd 0 {vdd}
iiref vdd iref 20u
vvctrl vctrl_src 0 {vstart_tt}
rvctrl vctrl_src vctrl 2k
vhi hi_src 0 {vdd}
rhi hi_src hi 200
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 200
xrun vdd 0 iref vctrl en hi 0 lo_ip lo_in lo_qp lo_qn qosc
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load

* HELD CORE (noise currents, node capacitance, vgm noise, supply rejection)
* Its own bias and regulator on a supply of its own. Each output is held
* near the inverters' trip level (0.51 vgm at tt) through a sense source,
* and the noise current barely depends on the exact level. The 2 kOhm is
* silent here, so vgm noise is the source's own; the DAC's share is added
* from the gain between the vctrl pin and vgm.
vvddh vddh 0 dc {vdd} ac 0
iirefh vddh irefh 20u
vvctrlh vctrlh_src 0 dc {vstart_tt} ac 0
rvctrlh vctrlh_src vctrlh 2k noisy=0
xbiash vddh 0 irefh vbnh ildoh ibufh 0 vddh pdbh ench bias
xldoh vddh 0 vctrlh vgmh vgmh vbnh ildoh 0 pdbh ldo
xcoreh vgmh 0 vddh vddh vddh hip hin hqp hqn tio_core
rbufh vddh ibufh 10k
vhip hip 0 dc {1.02 * vstart_tt} ac 1
vhin hin 0 dc {1.02 * vstart_tt}
vhqp hqp 0 dc {1.02 * vstart_tt}
vhqn hqn 0 dc {1.02 * vstart_tt}
hsip sip 0 vhip 1
hsin sin 0 vhin 1
hsqp sqp 0 vhqp 1
hsqn sqn 0 vhqn 1
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.control
* START POINT
* Results live in the constant plot, which every analysis keeps.
op
let start = v(vstart)
let celsius = v(tsense)
let supply = v(vdd)
set start = "$&start"
set celsius = "$&celsius"
set supply = "$&supply"
setplot const
destroy all
let vhold = 1.02 * $start
alter vvctrl dc = $start
alter vvctrlh dc = $start
alter vhip dc = $&vhold
alter vhin dc = $&vhold
alter vhqp dc = $&vhold
alter vhqn dc = $&vhold

* RUNNING SOURCE
* Three short runs from enable: at the start point, with vctrl 5 mV higher,
* and with vdd 30 mV nearer 1.8 V. vgm settles within 0.13 us of enable, so
* ten cycles are measured after 0.15 us.
let tmeas = 20.05e-9 + 0.15e-6
let tstop = tmeas + 12 / 300e6
let tstep = 1 / (300e6 * 100)
let stretch = 1
let attempt = 0
set judged = 0
let dvctrl = 0.005
let dvdd = 0.03
if $supply > 1.9
  let dvdd = -0.03
end
let freq = vector(3)
let vgm = vector(3)
let amp = 0
let run = 0
while run < 3
  if run = 1
    let vc = $start + dvctrl
    alter vvctrl dc = $&vc
  end
  if run = 2
    let vd = $supply + dvdd
    alter vvctrl dc = $start
    alter vvdd dc = $&vd
  end
  tran $&tstep $&tstop 0 $&tstep
  let vi = v(lo_ip) - v(lo_in)
  let ta = -1
  let tb = -1
  meas tran ta when vi=0 rise=1 from=$&tmeas
  meas tran tb when vi=0 rise=11 from=$&tmeas

* FIRST RUN
* Corners off the locked five start from the typical point (sf and fs read
* as tt), so run 0 is judged before it counts. Too few cycles double its
* window, up to five times. More than 3 % off 300 MHz takes one secant step
* at 6 per volt of vctrl in ln f (as quad), and run 0 is made again there.
  set action = 0
  if $judged = 0
    set action = 1
    if tb > ta
      if ta > 0
        let lnf = ln(10 / (tb - ta) / 300e6)
        let first_mhz = 10 / (tb - ta) / 1e6
        echo "pnoise: first run at vctrl $start V, $&first_mhz MHz"
        set lnf = "$&lnf"
        set judged = 1
        set action = 0
        if abs(lnf) > 0.03
          set action = 2
        end
        if stretch > 1
          set action = 2
        end
      end
    end
  end
  if $action = 1
    if attempt < 5
      destroy all
      let attempt = attempt + 1
      let stretch = 2 * stretch
      let tstop = tmeas + stretch * 12 / 300e6
      let tstep = stretch / (300e6 * 100)
      echo "pnoise: fewer than ten cycles at the start point, window of $&stretch times 12 cycles"
      continue
    end
  end
  if $action = 2
    destroy all
    let vstep = $start - ($lnf) / 6
    if vstep > 0.675
      let vstep = 0.675
    end
    if vstep < 0.25
      let vstep = 0.25
    end
    set start = "$&vstep"
    let vhold = 1.02 * $start
    alter vvctrl dc = $start
    alter vvctrlh dc = $start
    alter vhip dc = $&vhold
    alter vhin dc = $&vhold
    alter vhqp dc = $&vhold
    alter vhqn dc = $&vhold

* The step may fall short of 300 MHz, so the measured window after it is
* 15 cycles of 300 MHz instead of 12.
    let stretch = 1
    let tstop = tmeas + 15 / 300e6
    let tstep = 1 / (300e6 * 100)
    echo "pnoise: one secant step to vctrl $start V"
    continue
  end

  if ta < 0
    echo "Error: pnoise: no oscillation in run $&run"
    quit 1
  end
  if tb < ta
    echo "Error: pnoise: fewer than ten cycles in run $&run"
    quit 1
  end
  let vgm_run = 0
  meas tran vgm_run avg v(xrun.vgm) from=$&ta to=$&tb
  let freq[run] = 10 / (tb - ta)
  let vgm[run] = vgm_run

* swing of one integrator output about its mean
  if run = 0
    let vmax = 0
    let vmin = 0
    meas tran vmax max v(xrun.ip) from=$&ta to=$&tb
    meas tran vmin min v(xrun.ip) from=$&ta to=$&tb
    let amp = (vmax - vmin) / 2
  end
  let freq_run = freq[run]
  echo "pnoise: run $&run, frequency $&freq_run Hz, vgm $&vgm_run V"
  destroy all
  let run = run + 1
end
alter vvdd dc = $supply
let kvgm = (freq[1] - freq[0]) / (vgm[1] - vgm[0])
let pushing = (freq[2] - freq[0]) / dvdd
let pushing_vgm = kvgm * (vgm[2] - vgm[0]) / dvdd
let f0 = freq[0]

* HELD CORE
* Each analysis makes a new plot, so its results travel as shell variables.

* node capacitance from the held core's admittance at f0
ac lin 1 $&f0 $&f0
let cnode = abs(imag(i(vhip))) / (2 * pi * f0)
set cnode = "$&cnode"
destroy all

* supply rejection of the regulator at 1 MHz
alter vhip acmag = 0
alter vvddh acmag = 1
ac lin 1 1e6 1e6
let psrr = -db(v(vgmh))
set psrr = "$&psrr"
destroy all
alter vvddh acmag = 0

* noise current at each held output near f0
set isum = 0
foreach out sip sin sqp sqn
  noise v($out) vnin lin 1 $&f0 $&f0
  let isum = $isum + onoise_spectrum^2
  set isum = "$&isum"
  destroy all
end

* vgm noise at 1 MHz, the source's own. Every contribution is written to
* the run folder, so a silent resistor model shows.
alter vvctrlh acmag = 1
noise v(vgmh) vvctrlh lin 1 1e6 1e6 1
let vgm_own = onoise_spectrum
let vctrl_equivalent = inoise_spectrum
set vgm_own = "$&vgm_own"
set vctrl_equivalent = "$&vctrl_equivalent"
print all > vgm_noise_contributions.txt
destroy all

* TERMS
let psrr = $psrr
let vgm_own = $vgm_own
let vctrl_equivalent = $vctrl_equivalent
let boltzmann = 1.380649e-23
let dac_share = vgm_own / vctrl_equivalent * sqrt(4 * boltzmann * ($celsius + 273.15) * 2e3)
let svgm = vgm_own^2 + dac_share^2
let dw = 2 * pi * 1e6
let qmax = $cnode * amp
let pn_core = 10 * log10(0.5 * $isum / (2 * qmax^2 * dw^2)) + 20 * log10(300e6 / f0)
let pn_fm = 10 * log10(kvgm^2 * svgm / (2 * 1e6^2))
let pn = 10 * log10(10^(pn_core / 10) + 10^(pn_fm / 10))
echo "pnoise: linear-oscillator estimate from .noise at f0 $&f0 Hz, node $cnode F, swing $&amp V"
echo "pnoise: flicker upconversion in the core is not included"
let kvgm_mhz_v = kvgm / 1e6
let vgm_noise_nv = 1e9 * vgm_own
let vgm_dac_noise_nv = 1e9 * dac_share
let vctrl_equivalent_nv = 1e9 * vctrl_equivalent
let pushing_mhz_v = pushing / 1e6
let pushing_vgm_mhz_v = pushing_vgm / 1e6
echo "pn_core_dbc_hz = $&pn_core"
echo "pn_fm_dbc_hz = $&pn_fm"
echo "pn_dbc_hz = $&pn"
echo "kvgm_mhz_v = $&kvgm_mhz_v"
echo "vgm_noise_nv = $&vgm_noise_nv"
echo "vgm_dac_noise_nv = $&vgm_dac_noise_nv"
echo "vctrl_equivalent_nv = $&vctrl_equivalent_nv"
echo "psrr_db = $&psrr"
echo "pushing_mhz_v = $&pushing_mhz_v"
echo "pushing_vgm_mhz_v = $&pushing_vgm_mhz_v"
.endc
.end
