* vps_cosim: source, phase shifter and phase_ctrl through d_cosim, four codes in one transient
.include $ROOT/cells/qosc.spice
.include $ROOT/benches/mixer_load.spice

* SCHEDULE
* One code in each quadrant, so that a wrong sign shows. Each is loaded on a
* rising clock edge and held for three clocks, 20 ns to settle and 40 ns
* measured. The first load waits until vgm has settled, 0.13 us after enable
* at tt.
.param hi = 1
.param load_code1 = 5 load_code2 = 22 load_code3 = 39 load_code4 = 56
.param first_load = 170n hold = 60n tedge = 0.2n
.param load_time1 = {first_load} load_time2 = {first_load + hold}
.param load_time3 = {first_load + 2 * hold} load_time4 = {first_load + 3 * hold}
.param tstop = {first_load + 4 * hold}
.csparam load_code1 = {load_code1}
.csparam load_code2 = {load_code2}
.csparam load_code3 = {load_code3}
.csparam load_code4 = {load_code4}
.csparam load_time1 = {load_time1}
.csparam load_time2 = {load_time2}
.csparam load_time3 = {load_time3}
.csparam load_time4 = {load_time4}
.csparam tstop = {tstop}
.include $ROOT/benches/start_points.spice

* SOURCE
* High range at the typical start point, near 300 MHz
vvdd vdd 0 {vdd}
iiref vdd iref 20u
vvctrl vctrl_src 0 {vstart_tt}
rvctrl vctrl_src vctrl 2k
vhi hi_src 0 {vdd}
rhi hi_src hi 200
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 200

* The phase shifter itself is on the lo pins here, so they carry only the
* mixer's gates.
xdut vdd 0 iref vctrl en hi 0 lo_ip lo_in lo_qp lo_qn qosc
xload lo_ip lo_in lo_qp lo_qn 0 mixer_gates

* PHASE SHIFTER
iirefps vdd iref_ps 20u
xvps vdd vdd 0 iref_ps 0 lo_ip lo_in lo_qp lo_qn ps_p ps_n i_neg q_neg
+ isel0 isel1 isel2 isel3 isel4 isel5 isel6 isel7 isel8 isel9 isel10 isel11 isel12 isel13 isel14 isel15
+ isel16 isel17 isel18 isel19 isel20 isel21 isel22 isel23 isel24 isel25 isel26 isel27 isel28 isel29 isel30 isel31
+ qsel0 qsel1 qsel2 qsel3 qsel4 qsel5 qsel6 qsel7 qsel8 qsel9 qsel10 qsel11 qsel12 qsel13 qsel14 qsel15
+ qsel16 qsel17 qsel18 qsel19 qsel20 qsel21 qsel22 qsel23 qsel24 qsel25 qsel26 qsel27 qsel28 qsel29 qsel30 qsel31
+ vps

* MIXER GATES ON THE OUTPUT
* One passive-mixer pair and 20 fF of route on each side, as on each lo pin
vcmps cm_ps 0 0.45
xmpsp ps_p cm_ps 0 mixer_pair
xmpsn ps_n cm_ps 0 mixer_pair
cwpsp ps_p 0 20f
cwpsn ps_n 0 20f

* LOGIC INPUTS
* 50 MHz clock with rising edges at 10 ns + k 20 ns. Reset is released at
* 5 ns. Code and load change 15 ns ahead of each load edge, and load stays
* high for one clock.
.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

.subckt code_pin pin index=0
vpin pin 0 pwl(0 0
+ {load_time1 - 15n} 0 {load_time1 - 15n + tedge} {vdd * bit(load_code1, index)}
+ {load_time2 - 15n} {vdd * bit(load_code1, index)} {load_time2 - 15n + tedge} {vdd * bit(load_code2, index)}
+ {load_time3 - 15n} {vdd * bit(load_code2, index)} {load_time3 - 15n + tedge} {vdd * bit(load_code3, index)}
+ {load_time4 - 15n} {vdd * bit(load_code3, index)} {load_time4 - 15n + tedge} {vdd * bit(load_code4, index)})
.ends code_pin

.subckt load_pin pin
vpin pin 0 pwl(0 0
+ {load_time1 - 15n} 0 {load_time1 - 15n + tedge} {vdd} {load_time1 + 5n} {vdd} {load_time1 + 5n + tedge} 0
+ {load_time2 - 15n} 0 {load_time2 - 15n + tedge} {vdd} {load_time2 + 5n} {vdd} {load_time2 + 5n + tedge} 0
+ {load_time3 - 15n} 0 {load_time3 - 15n + tedge} {vdd} {load_time3 + 5n} {vdd} {load_time3 + 5n + tedge} 0
+ {load_time4 - 15n} 0 {load_time4 - 15n + tedge} {vdd} {load_time4 + 5n} {vdd} {load_time4 + 5n + tedge} 0)
.ends load_pin

vclk clk 0 pulse(0 {vdd} 10n {tedge} {tedge} {10n - tedge} 20n)
vrst rst_n 0 pwl(0 0 5n 0 {5n + tedge} {vdd})
xload_pin load load_pin
xcode0 code0 code_pin index=0
xcode1 code1 code_pin index=1
xcode2 code2 code_pin index=2
xcode3 code3 code_pin index=3
xcode4 code4 code_pin index=4
xcode5 code5 code_pin index=5

* LOGIC
* The Icarus shim takes the first node of each port as its most significant
* bit.
aadc [clk rst_n load code5 code4 code3 code2 code1 code0]
+ [dclk drst_n dload dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

alogic [dclk drst_n dload dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [di31 di30 di29 di28 di27 di26 di25 di24 di23 di22 di21 di20 di19 di18 di17 di16
+ di15 di14 di13 di12 di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0
+ dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16
+ dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dineg dqneg] phase_ctrl
.model phase_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/phase_ctrl_cosim.vvp"]

adac [di31 di30 di29 di28 di27 di26 di25 di24 di23 di22 di21 di20 di19 di18 di17 di16
+ di15 di14 di13 di12 di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0
+ dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16
+ dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dineg dqneg]
+ [isel31 isel30 isel29 isel28 isel27 isel26 isel25 isel24 isel23 isel22 isel21 isel20 isel19 isel18 isel17 isel16
+ isel15 isel14 isel13 isel12 isel11 isel10 isel9 isel8 isel7 isel6 isel5 isel4 isel3 isel2 isel1 isel0
+ qsel31 qsel30 qsel29 qsel28 qsel27 qsel26 qsel25 qsel24 qsel23 qsel22 qsel21 qsel20 qsel19 qsel18 qsel17 qsel16
+ qsel15 qsel14 qsel13 qsel12 qsel11 qsel10 qsel9 qsel8 qsel7 qsel6 qsel5 qsel4 qsel3 qsel2 qsel1 qsel0
+ i_neg q_neg] selects
.model selects dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}

.save v(lo_ip) v(lo_in) v(ps_p) v(ps_n) v(xdut.vgm)

* KLU takes a tenth off the run and gives the same figures. This deck has
* no .noise, which KLU would break.
.options klu

.control
set wr_singlescale
set wr_vecnames

* TIME STEP
* With XSPICE devices in the circuit ngspice cuts trtol from 7 to 1 for every
* device. xtrtol keeps 7, as in the source's other transients, and the
* 50 points a cycle are then what sets the step.
set xtrtol=7
let tstep = 1 / (300e6 * 50)
tran $&tstep $&tstop 0 $&tstep

let vi = v(lo_ip) - v(lo_in)
let vps = v(ps_p) - v(ps_n)
let vgm = v(xdut.vgm)
wrdata wave.txt vi vps vgm
echo load $&load_code1 $&load_time1 > schedule.txt
echo load $&load_code2 $&load_time2 >> schedule.txt
echo load $&load_code3 $&load_time3 >> schedule.txt
echo load $&load_code4 $&load_time4 >> schedule.txt
echo stop $&tstop >> schedule.txt
.endc
.end
