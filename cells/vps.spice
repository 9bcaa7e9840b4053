.subckt vps vdd vdd_d vss iref_ps pd lo_ip lo_in lo_qp lo_qn ps_p ps_n i_neg q_neg
+ isel0 isel1 isel2 isel3 isel4 isel5 isel6 isel7 isel8 isel9 isel10 isel11 isel12 isel13 isel14 isel15
+ isel16 isel17 isel18 isel19 isel20 isel21 isel22 isel23 isel24 isel25 isel26 isel27 isel28 isel29 isel30 isel31
+ qsel0 qsel1 qsel2 qsel3 qsel4 qsel5 qsel6 qsel7 qsel8 qsel9 qsel10 qsel11 qsel12 qsel13 qsel14 qsel15
+ qsel16 qsel17 qsel18 qsel19 qsel20 qsel21 qsel22 qsel23 qsel24 qsel25 qsel26 qsel27 qsel28 qsel29 qsel30 qsel31

* INPUT COUPLING
* Each lo input is attenuated about ten times by the coupling capacitor
* against a shunt on its gate line, so the pairs see at most about 100 mV
* differential with 1 V driven and the sum stays linear. The lo pins then
* see about 150 fF. The bottom plates face the lo pins and vss.
xcip g_ip lo_ip sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcin g_in lo_in sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcqp g_qp lo_qp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcqn g_qn lo_qn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xship g_ip vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xshin g_in vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xshqp g_qp vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xshqn g_qn vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrip g_ip vb vss sky130_fd_pr__res_high_po w=0.35 l=45
xrin g_in vb vss sky130_fd_pr__res_high_po w=0.35 l=45
xrqp g_qp vb vss sky130_fd_pr__res_high_po w=0.35 l=45
xrqn g_qn vb vss sky130_fd_pr__res_high_po w=0.35 l=45

* POWER-DOWN LOGIC
xpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE BIAS
* vb is two thirds of vdd, so the pairs' sources keep room for the tails at
* ss_cold. The divider is cut at its top in power-down, where it would draw
* 15 to 24 uA, and vb is then held at vss.
xsvb vbtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdvb vb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb1 vbtop vb vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb2 vb vb2 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb3 vb2 vss vss sky130_fd_pr__res_high_po w=0.35 l=30
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* TAIL BIAS
* The diode is four thirds of a unit tail, so each unit tail sinks 15 uA and
* the limiter tails 150 and 500 uA. The filter keeps the tails' switching kick off
* the diode. In power-down the pin is opened by a pfet gated by pd, as in
* the source's bias, and the tails' gate line is held at vss.
xsiref irefi pd iref_ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58
xdiode irefi irefi vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrvbn irefi vbn vss sky130_fd_pr__res_high_po w=0.35 l=10
xpdvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* SIGN BUFFERS
* On vdd_d, the logic's supply, so that a select or sign high at the lower of
* the two supplies never leaves an inverter's pfet half on.
xipos i_pos i_neg vdd_d vdd_d sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinpos i_pos i_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipneg i_negd i_pos vdd_d vdd_d sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinneg i_negd i_pos vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqpos q_pos q_neg vdd_d vdd_d sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqnpos q_pos q_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqpneg q_negd q_pos vdd_d vdd_d sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqnneg q_negd q_pos vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD SWITCH
* One pfet gated by pd feeds every load resistor. The total current of each
* stage is its tail's whatever the code, so the switch drops a fixed 50 mV
* or so of common mode.
xsload vload pd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.53 pd=45.8 ps=52.2

* SUM LOAD
* About 650 ohm against 0.48 mA a side
xrsp vload sum_p vss sky130_fd_pr__res_high_po w=2.85 l=4.5
xrsn vload sum_n vss sky130_fd_pr__res_high_po w=2.85 l=4.5

* LIMITER
* Five stages limit the sum hard at every code, corner and drive, so the
* mixer always sees the same waveform and its switches' conductance follows
* the sum's crossings. Near threshold (ss_cold) the mixer's phase moved by
* 2 deg with a 2 % change of a partly limited amplitude. The last stage
* swings about 0.8 V a side, so the switches go from off to fully on.
* Every stage is AC-coupled. Coupled at DC, the stages' offsets took the
* gain of the whole chain, about 3.5 a stage at DC against about 2 at
* 300 MHz, and held ps at one rail in 13 of 20 mismatch samples at 150 mV
* driven. The coupling from the sum has a short time constant, so that the
* step in the sum's DC at each code change is gone before the code is
* measured. The sum is still a sine there, so the lead and loss it adds are
* common to every code.
xac1 vss sum_p sum_n in1_p in1_n vps_coupling_fast
xlim1 vload vss vbn in1_p in1_n lim1_p lim1_n vps_limiter_input
xac2 vss lim1_p lim1_n in2_p in2_n vps_coupling
xlim2 vload vss vbn in2_p in2_n lim2_p lim2_n vps_limiter
xac3 vss lim2_p lim2_n in3_p in3_n vps_coupling
xlim3 vload vss vbn in3_p in3_n lim3_p lim3_n vps_limiter
xac4 vss lim3_p lim3_n in4_p in4_n vps_coupling
xlim4 vload vss vbn in4_p in4_n lim4_p lim4_n vps_limiter
xac5 vss lim4_p lim4_n in5_p in5_n vps_coupling
xlim5 vload vss vbn in5_p in5_n ps_p ps_n vps_limiter_output

* OUTPUT PULLDOWNS
* Identical on ps_p and ps_n, so the mixer switches on ps are off in
* power-down.
xpdpsp ps_p pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdpsn ps_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* Estimates until the phase shifter is drawn: the gate lines and sums run
* past 32 units each.
cwgip g_ip vss 30f
cwgin g_in vss 30f
cwgqp g_qp vss 30f
cwgqn g_qn vss 30f
cwlip lo_ip vss 30f
cwlin lo_in vss 30f
cwlqp lo_qp vss 30f
cwlqn lo_qn vss 30f
cwsp sum_p vss 60f
cwsn sum_n vss 60f
cwpsp ps_p vss 20f
cwpsn ps_n vss 20f

* UNITS
xui0 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel0 i_pos i_negd vps_unit
xui1 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel1 i_pos i_negd vps_unit
xui2 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel2 i_pos i_negd vps_unit
xui3 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel3 i_pos i_negd vps_unit
xui4 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel4 i_pos i_negd vps_unit
xui5 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel5 i_pos i_negd vps_unit
xui6 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel6 i_pos i_negd vps_unit
xui7 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel7 i_pos i_negd vps_unit
xui8 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel8 i_pos i_negd vps_unit
xui9 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel9 i_pos i_negd vps_unit
xui10 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel10 i_pos i_negd vps_unit
xui11 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel11 i_pos i_negd vps_unit
xui12 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel12 i_pos i_negd vps_unit
xui13 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel13 i_pos i_negd vps_unit
xui14 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel14 i_pos i_negd vps_unit
xui15 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel15 i_pos i_negd vps_unit
xui16 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel16 i_pos i_negd vps_unit
xui17 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel17 i_pos i_negd vps_unit
xui18 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel18 i_pos i_negd vps_unit
xui19 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel19 i_pos i_negd vps_unit
xui20 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel20 i_pos i_negd vps_unit
xui21 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel21 i_pos i_negd vps_unit
xui22 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel22 i_pos i_negd vps_unit
xui23 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel23 i_pos i_negd vps_unit
xui24 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel24 i_pos i_negd vps_unit
xui25 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel25 i_pos i_negd vps_unit
xui26 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel26 i_pos i_negd vps_unit
xui27 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel27 i_pos i_negd vps_unit
xui28 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel28 i_pos i_negd vps_unit
xui29 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel29 i_pos i_negd vps_unit
xui30 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel30 i_pos i_negd vps_unit
xui31 vdd_d vss vbn vb g_ip g_in sum_p sum_n isel31 i_pos i_negd vps_unit
xuq0 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel0 q_pos q_negd vps_unit
xuq1 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel1 q_pos q_negd vps_unit
xuq2 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel2 q_pos q_negd vps_unit
xuq3 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel3 q_pos q_negd vps_unit
xuq4 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel4 q_pos q_negd vps_unit
xuq5 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel5 q_pos q_negd vps_unit
xuq6 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel6 q_pos q_negd vps_unit
xuq7 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel7 q_pos q_negd vps_unit
xuq8 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel8 q_pos q_negd vps_unit
xuq9 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel9 q_pos q_negd vps_unit
xuq10 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel10 q_pos q_negd vps_unit
xuq11 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel11 q_pos q_negd vps_unit
xuq12 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel12 q_pos q_negd vps_unit
xuq13 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel13 q_pos q_negd vps_unit
xuq14 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel14 q_pos q_negd vps_unit
xuq15 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel15 q_pos q_negd vps_unit
xuq16 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel16 q_pos q_negd vps_unit
xuq17 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel17 q_pos q_negd vps_unit
xuq18 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel18 q_pos q_negd vps_unit
xuq19 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel19 q_pos q_negd vps_unit
xuq20 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel20 q_pos q_negd vps_unit
xuq21 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel21 q_pos q_negd vps_unit
xuq22 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel22 q_pos q_negd vps_unit
xuq23 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel23 q_pos q_negd vps_unit
xuq24 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel24 q_pos q_negd vps_unit
xuq25 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel25 q_pos q_negd vps_unit
xuq26 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel26 q_pos q_negd vps_unit
xuq27 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel27 q_pos q_negd vps_unit
xuq28 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel28 q_pos q_negd vps_unit
xuq29 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel29 q_pos q_negd vps_unit
xuq30 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel30 q_pos q_negd vps_unit
xuq31 vdd_d vss vbn vb g_qp g_qn sum_p sum_n qsel31 q_pos q_negd vps_unit

.ends vps

* Unit cell: one tail steered to the direct, crossed or null pair.
.subckt vps_unit vdd_d vss vbn vb g_p g_n out_p out_n sel pos neg

* SELECT
xpsel selb sel vdd_d vdd_d sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsel selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL
* L = 1 um for matching and output resistance, 15 uA in 9 um
xtail t vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* STEERING
* Two switches in series on the common source, about 10 mV each at 15 uA (tt).
xon m sel t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff nul selb t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdir sd pos m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrs sc neg m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PAIRS
* lvt, narrow and long, so the overdrive stays near 0.27 V at 7.5 uA a side
* and the pair is linear over the attenuated input.
xd1 out_n g_p sd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 out_p g_n sd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1 out_p g_p sc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2 out_n g_n sc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 out_p vb nul vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 out_n vb nul vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vps_unit

* Limiter stage: a resistively loaded lvt pair on 150 uA, near weak
* inversion for gain, about 0.37 V differential when switched
.subckt vps_limiter vload vss vbn in_p in_n out_p out_n
xtail t vbn vss vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=10 ad=13.05 as=14.85 pd=99.3 ps=113.1
xp out_n in_p t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xn out_p in_n t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xrp vload out_p vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn vload out_n vss sky130_fd_pr__res_high_po w=1.41 l=10
.ends vps_limiter

* First limiter stage: a larger pair, because its offset is compared with
* the sum's smallest swing.
.subckt vps_limiter_input vload vss vbn in_p in_n out_p out_n
xtail t vbn vss vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=10 ad=13.05 as=14.85 pd=99.3 ps=113.1
xp out_n in_p t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xn out_p in_n t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xrp vload out_p vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn vload out_n vss sky130_fd_pr__res_high_po w=1.41 l=10
.ends vps_limiter_input

* Last limiter stage: 500 uA into 1.65 kOhm
.subckt vps_limiter_output vload vss vbn in_p in_n out_p out_n
xtail t vbn vss vss sky130_fd_pr__nfet_01v8 w=297 l=1 nf=33 ad=43.1 as=44.9 pd=327.6 ps=341.4
xp out_n in_p t vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=2.61 pd=13.74 ps=20.61
xn out_p in_n t vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=2.61 pd=13.74 ps=20.61
xrp vload out_p vss sky130_fd_pr__res_high_po w=1.41 l=6.5
xrn vload out_n vss sky130_fd_pr__res_high_po w=1.41 l=6.5
.ends vps_limiter_output

* Coupling between limiter stages: each input is biased through about
* 1.3 MOhm from the centre tap of the previous outputs, so it sits at their
* common mode with no differential offset. The time constant (0.66 us) is
* long against a period at 50 MHz, because every code step changes the area
* of the limited wave, and a short one turns that into a drifting offset
* (baseline wander) while the code is measured. The taps of about 0.33 MOhm
* load the 2.4 kOhm outputs by under 1 %. The bottom plates face the driving
* outputs.
.subckt vps_coupling vss prev_p prev_n next_p next_n
xtp prev_p cm vss sky130_fd_pr__res_xhigh_po w=0.35 l=45
xtn prev_n cm vss sky130_fd_pr__res_xhigh_po w=0.35 l=45
xbp next_p cm vss sky130_fd_pr__res_xhigh_po w=0.35 l=180
xbn next_n cm vss sky130_fd_pr__res_xhigh_po w=0.35 l=180
xcp next_p prev_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn next_n prev_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends vps_coupling

* Coupling from the sum: about 1.1 ns, a corner near 140 MHz, which leaves
* a third of the sum at 50 MHz for the limiter. A longer one lets each
* code step's transient charge the slow couplings after it, and at 2.7 ns
* the 50 MHz codes at 1 V moved by up to 0.64 deg against the model
* (ss_cold). The 8 kOhm bias resistors load the 650 ohm sum by about 8 %.
.subckt vps_coupling_fast vss prev_p prev_n next_p next_n
xtp prev_p cm vss sky130_fd_pr__res_high_po w=0.35 l=40
xtn prev_n cm vss sky130_fd_pr__res_high_po w=0.35 l=40
xbp next_p cm vss sky130_fd_pr__res_high_po w=0.35 l=7.5
xbn next_n cm vss sky130_fd_pr__res_high_po w=0.35 l=7.5
xcp next_p prev_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcn next_n prev_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends vps_coupling_fast
