* Output buffers: four PMOS source followers from the integrator outputs to
* the mixer gates, each in its own n-well tied to its source (no body effect).

.subckt lobuf vdd vss ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn

* CURRENT SOURCES
* ibuf sinks 100 uA from the diode. Each source is five diodes wide, 500 uA.
* L 0.5 um keeps the output resistance up while the follower swings by 0.8 V.
* lvt devices at 10 uA/um keep the diode near 0.8 V source-gate at ss_cold,
* so the bias mirror's drain stays in saturation at 1.62 V.
xpd ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xpsip lo_ip ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xpsin lo_in ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xpsqp lo_qp ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xpsqn lo_qn ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8

* FOLLOWERS
* gm near 4 mS at 500 uA, eighty times the admittance of the two mixer gates
* at 400 MHz, so the buffer adds little phase. The input adds only Cgd and a
* bootstrapped Cgs to the integrator node.
xfip vss ip lo_ip lo_ip sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xfin vss in lo_in lo_in sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xfqp vss qp lo_qp lo_qp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xfqn vss qn lo_qn lo_qn sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16

.ends lobuf
