* pdown: power-down, wake and the return to the 300 MHz point
.include $ROOT/cells/qosc.spice
.include $ROOT/benches/mixer_load.spice
.param hi = 1
.param misuse = 0
.include $ROOT/benches/start_points.spice

* SEQUENCE
* Fresh start at 20 ns, pd high for 1 us from 0.3 us with en falling inside
* it, then en again 2 us after pd falls, once vgm has woken. With misuse = 1
* en stays high and pd releases a running core. stretch lengthens both
* oscillating stretches for a source that runs below 300 MHz.
.param stretch = 1
.param ten = 20n
.param tpdon = {ten + 0.15u + 0.13u * stretch}
.param tenoff = {tpdon + 0.2u}
.param tpdoff = {tpdon + 1u}
.param tenon = {tpdoff + 2u}
.param edge = 0.1n
.csparam ten = {ten}
.csparam tpdon = {tpdon}
.csparam tenoff = {tenoff}
.csparam tpdoff = {tpdoff}
.csparam tenon = {tenon}
.csparam edge = {edge}
.csparam misuse = {misuse}

* SUPPLIES AND PINS
* iref comes from a PMOS mirror on a supply of its own, so the pin has a real
* compliance and an open path in power-down shows as current. The counted
* current is vdd's and the pin's together.
vvdd vdd 0 {vdd}
vmirror vmir 0 {vdd}
iiref0 dref 0 20u
xmref dref dref vmir vmir sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xmout irefo dref vmir vmir sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
viref irefo iref 0
vvctrl vctrl_src 0 {vstart_tt}
rvctrl vctrl_src vctrl 2k
vhi hi_src 0 {vdd}
rhi hi_src hi 200
ven en_src 0 pwl(0 0 {ten} 0 {ten+edge} {vdd} {tenoff} {vdd} {tenoff+edge} {misuse*vdd}
+ {tenon} {misuse*vdd} {tenon+edge} {vdd})
ren en_src en 200
vpd pd_src 0 pwl(0 0 {tpdon} 0 {tpdon+edge} {vdd} {tpdoff} {vdd} {tpdoff+edge} 0)
rpd pd_src pd 200

xdut vdd 0 iref vctrl en hi pd lo_ip lo_in lo_qp lo_qn qosc
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load

.control
set wr_singlescale
set wr_vecnames

* START POINT
op
let start = v(vstart)
set start = "$&start"
setplot const
destroy all

* RUN
* 50 points a cycle throughout, which both measured stretches share, and
* 0.27 us after the second enable for vgm to settle and 30 cycles to be
* measured, as after the first.
* The skewed corners start from the typical point (sf and fs read as tt) and
* can run well below 300 MHz, so the fresh start is judged first. With fewer
* than 34 cycles in either measured stretch at its frequency, both stretches
* and the step are scaled by 300 MHz over that frequency and the run is made
* again, or doubled when no frequency is found.
let stretch = 1
let attempt = 0
set judged = 0
while attempt < 4
  alter vvctrl dc = $start
  let tstep = stretch / (300e6 * 50)
  let tstop = tenon + edge + 0.15e-6 + stretch * 36 / 300e6
  let tfresh = ten + edge / 2 + 0.15e-6
  tran $&tstep $&tstop 0 $&tstep
  let vi = v(lo_ip) - v(lo_in)
  let ta = -1
  let tb = -1
  meas tran ta when vi=0 rise=1 from=$&tfresh to=$&tpdon
  meas tran tb when vi=0 rise=11 from=$&tfresh to=$&tpdon
  set freq = 0
  if tb > ta
    if ta > 0
      let freq = 10 / (tb - ta)
      let fresh = freq * (tpdon - tfresh)
      let again = freq * stretch * 36 / 300e6
      set freq = "$&freq"
      if fresh >= 34
        if again >= 34
          set judged = 1
        end
      end
    end
  end
  if $judged = 1
    break
  end
  if attempt = 3
    break
  end

  destroy all
  let attempt = attempt + 1
  if $freq > 0
    let stretch = 300e6 / $freq
  else
    let stretch = 2 * stretch
  end
  echo "pdown: too few cycles at $freq Hz, stretch $&stretch"
  alterparam stretch = $&stretch
  reset
end
let vq = v(lo_qp) - v(lo_qn)
let vgm = v(xdut.vgm)
let ipin = -i(vvdd) + i(viref)
wrdata wave.txt vi vq vgm ipin

* EVENTS
* Each at the middle of its edge
let half = edge / 2
let t_enable = ten + half
let t_pd_rise = tpdon + half
let t_en_fall = tenoff + half
let t_pd_fall = tpdoff + half
let t_en_rise = tenon + half
echo "enable $&t_enable pd_rise $&t_pd_rise en_fall $&t_en_fall pd_fall $&t_pd_fall en_rise $&t_en_rise misuse $&misuse" > events.txt
echo "pdown: start point $start V, stretch $&stretch, run $&tstop s"
.endc
.end
