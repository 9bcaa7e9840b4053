* lobuf_gain: output buffers alone, driven in quadrature at 300 MHz into the mixer gates
.include $ROOT/cells/bias.spice
.include $ROOT/benches/mixer_load.spice

* by_corner() comes with the source's start points, which read hi
.param hi = 1
.include $ROOT/benches/start_points.spice

* DRIVE
* Common mode and fundamental of ip, in, qp, qn at the source's 300 MHz point,
* one side of each pair. They were read from the quad runs (hi 1) of make
* check on ebce6c2, extracted core, replayed with the four nodes saved:
* mean and fundamental over the last 12 cycles. Q lags I by a quarter period.
*   corner           common mode   differential fundamental
*   tt               0.478 V       0.884 V
*   ss_cold          0.487 V       1.010 V
*   ss_hot           0.522 V       0.953 V
*   ff_hot           0.471 V       0.738 V
*   ff_hot_low_vdd   0.471 V       0.741 V
.param fdrive = 300e6
.csparam fdrive = {fdrive}
bcm cm 0 v = by_corner(0.478, 0.487, 0.522, 0.471, 0.471)
bamp amp 0 v = by_corner(0.442, 0.505, 0.4765, 0.369, 0.3705)
bip ip 0 v = v(cm) + v(amp) * sin(2 * pi * fdrive * time)
bin in 0 v = v(cm) - v(amp) * sin(2 * pi * fdrive * time)
bqp qp 0 v = v(cm) - v(amp) * cos(2 * pi * fdrive * time)
bqn qn 0 v = v(cm) + v(amp) * cos(2 * pi * fdrive * time)

* SUPPLIES, BIAS AND LOAD
* The regulator's mirror output ildo is sunk to vdd in place of the regulator.
vvdd vdd 0 {vdd}
iiref vdd iref 20u
vpd pd 0 0
ven en 0 {vdd}
vildo vdd ildo 0
xbias vdd 0 iref vbn ildo ibuf pd en pdb enc bias
xdut vdd 0 ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn pd pdb lobuf
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load

.control
save ip in qp qn lo_ip lo_in lo_qp lo_qn

* The followers settle within a few cycles, so the last 10 of 30 are measured.
let f = fdrive
let tstop = 30 / f
let tstep = 1 / (f * 200)
let tfrom = tstop - 10 / f
tran $&tstep $&tstop 0 $&tstep

* FUNDAMENTALS
let wt = 2 * pi * f * time
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let li = v(lo_ip) - v(lo_in)
let lq = v(lo_qp) - v(lo_qn)
let vic = vi * cos(wt)
let vis = vi * sin(wt)
let vqc = vq * cos(wt)
let vqs = vq * sin(wt)
let lic = li * cos(wt)
let lis = li * sin(wt)
let lqc = lq * cos(wt)
let lqs = lq * sin(wt)
meas tran vic_int integ vic from=$&tfrom to=$&tstop
meas tran vis_int integ vis from=$&tfrom to=$&tstop
meas tran vqc_int integ vqc from=$&tfrom to=$&tstop
meas tran vqs_int integ vqs from=$&tfrom to=$&tstop
meas tran lic_int integ lic from=$&tfrom to=$&tstop
meas tran lis_int integ lis from=$&tfrom to=$&tstop
meas tran lqc_int integ lqc from=$&tfrom to=$&tstop
meas tran lqs_int integ lqs from=$&tfrom to=$&tstop
let scale = 2 * f / 10
let zvi = (vic_int - j(vis_int)) * scale
let zvq = (vqc_int - j(vqs_int)) * scale
let zli = (lic_int - j(lis_int)) * scale
let zlq = (lqc_int - j(lqs_int)) * scale

* FIGURES
* gain is the smaller pair's; quad_err_deg is how far the outputs' phase
* difference is from 90 degrees, with I leading.
let gain_i = mag(zli) / mag(zvi)
let gain_q = mag(zlq) / mag(zvq)
let gain = gain_i
if gain_q < gain_i
  let gain = gain_q
end
let quad_err_deg = ph(zli / zlq) * 180 / pi - 90
let lo_amp_mv = 1e3 * mag(zli)
if mag(zlq) < mag(zli)
  let lo_amp_mv = 1e3 * mag(zlq)
end
echo "gain_i = $&gain_i"
echo "gain_q = $&gain_q"
echo "gain = $&gain"
echo "quad_err_deg = $&quad_err_deg"
echo "lo_amp_mv = $&lo_amp_mv"
.endc
.end
