* tune: whole source at one range and one control voltage, started by en
.include $ROOT/cells/qosc.spice
.include $ROOT/benches/mixer_load.spice

* SUPPLIES AND PINS
* iref comes from the chip's reference, vctrl from a DAC of about 2 kOhm
* source resistance, en and hi from vdd logic through 200 ohm with 100 ps edges.
vvdd vdd 0 {vdd}
iiref vdd iref 20u
vvctrl vctrl_src 0 {vctrl}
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
let ten = 20.05e-9

* FIRST RUN
* The period is unknown: ss_cold at vctrl 0.25 runs below 1 MHz. Lengthen
* the run tenfold until two rising edges of I follow enable, up to 0.5 s.
* The first try is short because at the top of the range it costs as much
* as the measured run.
let tstop = 100e-9
let period = -1
let attempt = 0
while attempt < 8
  let attempt = attempt + 1
  let tstep = tstop / 4000
  let tfrom = ten + tstop / 4
  tran $&tstep $&tstop
  let vi = v(lo_ip) - v(lo_in)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vi=0 rise=1 from=$&tfrom
  meas tran t2 when vi=0 rise=2 from=$&tfrom
  if t2 > t1
    if t1 > 0
      let period = t2 - t1
      break
    end
  end
  destroy all
  let tstop = tstop * 10
  if tstop > 0.5
    let tstop = 0.5
  end
end
if period < 0
  echo "tune: error: no oscillation within 0.5 s"
  quit 1
end

* MEASURED RUN
* vgm comes back within 0.01 mV of its final value 0.13 us after enable at
* tt, so 0.15 us and a few spare cycles pass before 30 cycles are measured at
* 100 points a cycle. The project row tune_vgm_settled holds every window to it.
let tstop = ten + 0.15e-6 + 36 * period
if tstop < ten + 45 * period
  let tstop = ten + 45 * period
end
destroy all
let tstep = period / 100
tran $&tstep $&tstop 0 $&tstep
let vi = v(lo_ip) - v(lo_in)
let vq = v(lo_qp) - v(lo_qn)
let vgm = v(xdut.vgm)
let ivdd = -i(vvdd)
wrdata wave.txt vi vq vgm ivdd
echo $&ten > enable.txt
echo "tune: period $&period s, run $&tstop s"
.endc
.end
