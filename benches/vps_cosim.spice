* vps_cosim: source, phase shifter and phase_ctrl through d_cosim, four codes in one transient
.include $ROOT/cells/qosc.spice
.include $ROOT/benches/mixer_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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
* High range at the corner's start point, near 300 MHz. One pd, held low
* behind a pin's resistance, serves the source and the phase shifter.
vvdd vdd 0 {vdd}
iiref vdd iref 20u
rvctrl vstart vctrl 2k
vhi hi_src 0 {vdd}
rhi hi_src hi 200
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 200
vpd pd_src 0 0
rpd pd_src pd 200
xdut vdd 0 iref vctrl en hi pd lo_ip lo_in lo_qp lo_qn qosc

* RF TONES
* Two tones in quadrature at 300 MHz about the IF level of 0.45 V, each
* through its own 50 ohm into every mixer that takes it. The source runs free
* near 300 MHz, so every IF turns at the difference, alike on ps and on lo_i.
* The tones are 20 mV, not the 100 mV of the phase shifter's own bench,
* because at 100 mV the mixer's third-order response to its tone turns at
* three times the difference and moves each code's figure by up to 0.6 deg at
* tt with where its window falls.
vrfi rfi 0 sin(0.45 0.02 300meg)
vrfq rfq 0 sin(0.45 0.02 300meg 0 0 -90)
rrfloi rfi rf_lo_i 50
rrfloq rfq rf_lo_q 50
rrfpsi rfi rf_ps_i 50
rrfpsq rfq rf_ps_q 50

* MIXERS ON THE LO PINS
* The phase shifter itself is on the lo pins here, so they carry only the
* mixer's gates, as mixer_gates puts them. The two switch pairs of lo_ip and
* lo_in are the two measuring mixers, so each pin keeps two gates.
vcmlo cm_lo 0 0.45
xmloqp lo_qp cm_lo 0 mixer_pair
xmloqn lo_qn cm_lo 0 mixer_pair
xmixloi lo_ip lo_in rf_lo_i if_lo_ip if_lo_in 0 mixer_if
xmixloq lo_ip lo_in rf_lo_q if_lo_qp if_lo_qn 0 mixer_if
cwlip lo_ip 0 20f
cwlin lo_in 0 20f
cwlqp lo_qp 0 20f
cwlqn lo_qn 0 20f

* PHASE SHIFTER
iirefps vdd iref_ps 20u
xvps vdd vdd_d 0 iref_ps pd lo_ip lo_in lo_qp lo_qn ps_p ps_n i_neg q_neg
+ isel0 isel1 isel2 isel3 isel4 isel5 isel6 isel7 isel8 isel9 isel10 isel11 isel12 isel13 isel14 isel15
+ isel16 isel17 isel18 isel19 isel20 isel21 isel22 isel23 isel24 isel25 isel26 isel27 isel28 isel29 isel30 isel31
+ qsel0 qsel1 qsel2 qsel3 qsel4 qsel5 qsel6 qsel7 qsel8 qsel9 qsel10 qsel11 qsel12 qsel13 qsel14 qsel15
+ qsel16 qsel17 qsel18 qsel19 qsel20 qsel21 qsel22 qsel23 qsel24 qsel25 qsel26 qsel27 qsel28 qsel29 qsel30 qsel31
+ vps

* MIXERS ON THE OUTPUT
* The mixer's four switches on ps, as two single-balanced mixers, and 20 fF
* of route on each side
xmixpsi ps_p ps_n rf_ps_i if_ps_ip if_ps_in 0 mixer_if
xmixpsq ps_p ps_n rf_ps_q if_ps_qp if_ps_qn 0 mixer_if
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
+ [isel31_in isel30_in isel29_in isel28_in isel27_in isel26_in isel25_in isel24_in isel23_in isel22_in isel21_in isel20_in isel19_in isel18_in isel17_in isel16_in
+ isel15_in isel14_in isel13_in isel12_in isel11_in isel10_in isel9_in isel8_in isel7_in isel6_in isel5_in isel4_in isel3_in isel2_in isel1_in isel0_in
+ qsel31_in qsel30_in qsel29_in qsel28_in qsel27_in qsel26_in qsel25_in qsel24_in qsel23_in qsel22_in qsel21_in qsel20_in qsel19_in qsel18_in qsel17_in qsel16_in
+ qsel15_in qsel14_in qsel13_in qsel12_in qsel11_in qsel10_in qsel9_in qsel8_in qsel7_in qsel6_in qsel5_in qsel4_in qsel3_in qsel2_in qsel1_in qsel0_in
+ i_neg_in q_neg_in] selects
.model selects dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}

* OUTPUT BUFFERS
* The stock flow buffers every output port of phase_ctrl with
* sky130_fd_sc_hd__clkdlybuf4s15_1, so each select and sign reaches the phase
* shifter through that cell, from the logic's own supply. The bridge edge is
* its input edge.
vvdd_d vdd_d 0 {vdd}
xbisel0 isel0_in 0 0 vdd_d vdd_d isel0 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel1 isel1_in 0 0 vdd_d vdd_d isel1 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel2 isel2_in 0 0 vdd_d vdd_d isel2 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel3 isel3_in 0 0 vdd_d vdd_d isel3 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel4 isel4_in 0 0 vdd_d vdd_d isel4 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel5 isel5_in 0 0 vdd_d vdd_d isel5 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel6 isel6_in 0 0 vdd_d vdd_d isel6 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel7 isel7_in 0 0 vdd_d vdd_d isel7 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel8 isel8_in 0 0 vdd_d vdd_d isel8 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel9 isel9_in 0 0 vdd_d vdd_d isel9 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel10 isel10_in 0 0 vdd_d vdd_d isel10 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel11 isel11_in 0 0 vdd_d vdd_d isel11 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel12 isel12_in 0 0 vdd_d vdd_d isel12 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel13 isel13_in 0 0 vdd_d vdd_d isel13 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel14 isel14_in 0 0 vdd_d vdd_d isel14 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel15 isel15_in 0 0 vdd_d vdd_d isel15 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel16 isel16_in 0 0 vdd_d vdd_d isel16 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel17 isel17_in 0 0 vdd_d vdd_d isel17 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel18 isel18_in 0 0 vdd_d vdd_d isel18 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel19 isel19_in 0 0 vdd_d vdd_d isel19 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel20 isel20_in 0 0 vdd_d vdd_d isel20 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel21 isel21_in 0 0 vdd_d vdd_d isel21 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel22 isel22_in 0 0 vdd_d vdd_d isel22 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel23 isel23_in 0 0 vdd_d vdd_d isel23 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel24 isel24_in 0 0 vdd_d vdd_d isel24 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel25 isel25_in 0 0 vdd_d vdd_d isel25 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel26 isel26_in 0 0 vdd_d vdd_d isel26 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel27 isel27_in 0 0 vdd_d vdd_d isel27 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel28 isel28_in 0 0 vdd_d vdd_d isel28 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel29 isel29_in 0 0 vdd_d vdd_d isel29 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel30 isel30_in 0 0 vdd_d vdd_d isel30 sky130_fd_sc_hd__clkdlybuf4s15_1
xbisel31 isel31_in 0 0 vdd_d vdd_d isel31 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel0 qsel0_in 0 0 vdd_d vdd_d qsel0 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel1 qsel1_in 0 0 vdd_d vdd_d qsel1 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel2 qsel2_in 0 0 vdd_d vdd_d qsel2 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel3 qsel3_in 0 0 vdd_d vdd_d qsel3 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel4 qsel4_in 0 0 vdd_d vdd_d qsel4 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel5 qsel5_in 0 0 vdd_d vdd_d qsel5 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel6 qsel6_in 0 0 vdd_d vdd_d qsel6 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel7 qsel7_in 0 0 vdd_d vdd_d qsel7 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel8 qsel8_in 0 0 vdd_d vdd_d qsel8 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel9 qsel9_in 0 0 vdd_d vdd_d qsel9 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel10 qsel10_in 0 0 vdd_d vdd_d qsel10 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel11 qsel11_in 0 0 vdd_d vdd_d qsel11 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel12 qsel12_in 0 0 vdd_d vdd_d qsel12 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel13 qsel13_in 0 0 vdd_d vdd_d qsel13 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel14 qsel14_in 0 0 vdd_d vdd_d qsel14 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel15 qsel15_in 0 0 vdd_d vdd_d qsel15 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel16 qsel16_in 0 0 vdd_d vdd_d qsel16 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel17 qsel17_in 0 0 vdd_d vdd_d qsel17 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel18 qsel18_in 0 0 vdd_d vdd_d qsel18 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel19 qsel19_in 0 0 vdd_d vdd_d qsel19 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel20 qsel20_in 0 0 vdd_d vdd_d qsel20 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel21 qsel21_in 0 0 vdd_d vdd_d qsel21 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel22 qsel22_in 0 0 vdd_d vdd_d qsel22 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel23 qsel23_in 0 0 vdd_d vdd_d qsel23 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel24 qsel24_in 0 0 vdd_d vdd_d qsel24 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel25 qsel25_in 0 0 vdd_d vdd_d qsel25 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel26 qsel26_in 0 0 vdd_d vdd_d qsel26 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel27 qsel27_in 0 0 vdd_d vdd_d qsel27 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel28 qsel28_in 0 0 vdd_d vdd_d qsel28 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel29 qsel29_in 0 0 vdd_d vdd_d qsel29 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel30 qsel30_in 0 0 vdd_d vdd_d qsel30 sky130_fd_sc_hd__clkdlybuf4s15_1
xbqsel31 qsel31_in 0 0 vdd_d vdd_d qsel31 sky130_fd_sc_hd__clkdlybuf4s15_1
xbi_neg i_neg_in 0 0 vdd_d vdd_d i_neg sky130_fd_sc_hd__clkdlybuf4s15_1
xbq_neg q_neg_in 0 0 vdd_d vdd_d q_neg sky130_fd_sc_hd__clkdlybuf4s15_1

.save v(lo_ip) v(lo_in) v(ps_p) v(ps_n) v(xdut.vgm)
.save v(if_ps_ip) v(if_ps_in) v(if_ps_qp) v(if_ps_qn) v(if_lo_ip) v(if_lo_in) v(if_lo_qp) v(if_lo_qn)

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
let if_ps_i = v(if_ps_ip) - v(if_ps_in)
let if_ps_q = v(if_ps_qp) - v(if_ps_qn)
let if_lo_i = v(if_lo_ip) - v(if_lo_in)
let if_lo_q = v(if_lo_qp) - v(if_lo_qn)
wrdata wave.txt vi vps vgm if_ps_i if_ps_q if_lo_i if_lo_q
echo load $&load_code1 $&load_time1 > schedule.txt
echo load $&load_code2 $&load_time2 >> schedule.txt
echo load $&load_code3 $&load_time3 >> schedule.txt
echo load $&load_code4 $&load_time4 >> schedule.txt
echo stop $&tstop >> schedule.txt
.endc
.end
