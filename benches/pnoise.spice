* pnoise: linear-oscillator estimate of phase noise at 1 MHz from 300 MHz, from .noise
.include $ROOT/cells/qosc.spice
.include $ROOT/benches/mixer_load.spice

* The estimate follows the impulse-sensitivity form of the linear-oscillator
* model: L = 10 log(G_rms^2 sum(i_n^2) / (2 q_max^2 dw^2)), with a sinusoidal
* sensitivity (G_rms^2 = 1/2) at each of the four integrator outputs. ngspice
* has no periodic noise analysis, so the noise currents are taken with the
* outputs held at their common-mode level. This is an estimate, not a
* simulation of the running oscillator's noise.

* vctrl for 300 MHz at tt. At the other corners the source runs elsewhere
* and the estimate is referred to 300 MHz by 20 log(300 MHz / f0).
.param vctrl300 = 0.516

* RUNNING SOURCE (amplitude, charge swing, frequency)
vvdd vdd 0 {vdd}
iiref vdd iref 20u
vvctrl vctrl_src 0 {vctrl300}
rvctrl vctrl_src vctrl 2k
vhi hi_src 0 {vdd}
rhi hi_src hi 200
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 200
xrun vdd 0 iref vctrl en hi lo_ip lo_in lo_qp lo_qn qosc
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load

* HELD CORE (noise currents and node capacitance)
* Its own bias and regulator, so their noise reaches vgm as in the product.
* Each output is held at the inverters' trip level (0.51 vgm at tt) through a
* sense source. The noise current barely depends on the exact level.
iirefh vdd irefh 20u
xbiash vdd 0 irefh vbnh ildoh ibufh bias
xldoh vdd 0 vctrl vgmh vgmh vbnh ildoh ldo
xcoreh vgmh 0 vdd vdd vdd hip hin hqp hqn tio_core
rbufh vdd ibufh 10k
vhip hip 0 dc {1.02 * vctrl300} ac 1
vhin hin 0 dc {1.02 * vctrl300}
vhqp hqp 0 dc {1.02 * vctrl300}
vhqn hqn 0 dc {1.02 * vctrl300}
hsip sip 0 vhip 1
hsin sin 0 vhin 1
hsqp sqp 0 vhqp 1
hsqn sqn 0 vhqn 1
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.control
* balanced equilibrium of the running core, the level its output crosses
op
let vcm = v(xrun.ip)
set vcm = "$&vcm"

* amplitude and frequency of the running core
tran 10p 320n 0 10p
let vnode = v(xrun.ip)
meas tran ta when vnode=$vcm rise=1 from=250n
meas tran tb when vnode=$vcm rise=11 from=250n
meas tran vmax max vnode from=250n to=320n
meas tran vmin min vnode from=250n to=320n
let f0 = 10 / (tb - ta)
let amp = (vmax - vmin) / 2

set f0 = "$&f0"
set amp = "$&amp"

* node capacitance from the held core's admittance at f0
ac lin 1 $f0 $f0
let cnode = abs(imag(i(vhip))) / (2 * pi * $f0)
set cnode = "$&cnode"

* noise current at each held output near f0
* Each noise run makes a new plot, so the results travel as shell variables.
set isum = 0
foreach out sip sin sqp sqn
  noise v($out) vnin lin 1 $f0 $f0
  let isum = $isum + onoise_spectrum^2
  set isum = "$&isum"
end

let qmax = $cnode * $amp
let dw = 2 * pi * 1e6
let pn = 10 * log10(0.5 * $isum / (2 * qmax^2 * dw^2)) + 20 * log10(300e6 / $f0)
echo "pnoise: linear-oscillator estimate, f0 $f0 Hz, node $cnode F, swing $amp V, noise current $isum A2/Hz"
echo "pn_dbc_hz = $&pn"
.endc
.end
