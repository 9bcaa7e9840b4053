* pdown: power-down, wake and the return to the 300 MHz point
.include $ROOT/cells/qosc.spice
.include $ROOT/benches/mixer_load.spice
.param hi = 1
.param misuse = 0
.include $ROOT/benches/start_points.spice

* SEQUENCE
* Fresh start at 20 ns, pd high for 1 us from 0.3 us with en falling inside
* it, then en again 2 us after pd falls, once vgm has woken. With misuse = 1
* en stays high and pd releases a running core.
.param ten = 20n
.param tpdon = 0.3u
.param tenoff = 0.5u
.param tpdoff = 1.3u
.param tenon = 3.3u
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
alter vvctrl dc = $start
destroy all

* RUN
* 50 points a cycle throughout, which both measured stretches share, and
* 0.27 us after the second enable for vgm to settle and 30 cycles to be
* measured, as after the first.
let tstep = 1 / (300e6 * 50)
let tstop = tenon + edge + 0.15e-6 + 36 / 300e6
tran $&tstep $&tstop 0 $&tstep
let vi = v(lo_ip) - v(lo_in)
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
echo "pdown: start point $start V, run $&tstop s"
.endc
.end
