* Output buffers: four PMOS source followers from the integrator outputs to
* the mixer gates, each in its own n-well tied to its source (no body effect).

.subckt lobuf vdd vss ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn pd pdb

* POWER-DOWN SWITCHES
* The current sources' gates go to vdd and each output to vss, so the mixer
* switches are held off. The four pulldowns are identical, because each adds
* its drain to a node that sets quadrature.
xpdibuf ibuf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdip lo_ip pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdin lo_in pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdqp lo_qp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdqn lo_qn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CURRENT SOURCES
* ibuf sinks 100 uA from the diode. Each source is five diodes wide, 500 uA.
* At 5 uA/um and L 1 um a source keeps its output resistance with 0.3 V
* across it, which ff, 85 C, 1.62 V leaves at the bottom of the range. The
* diode stays near 1.0 V source-gate at ss_cold, so the bias mirror's drain
* keeps 0.6 V at 1.62 V.
xpd ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xpsip lo_ip ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=20 ad=29 as=29 pd=111.6 ps=111.6
xpsin lo_in ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=20 ad=29 as=29 pd=111.6 ps=111.6
xpsqp lo_qp ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=20 ad=29 as=29 pd=111.6 ps=111.6
xpsqn lo_qn ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=20 ad=29 as=29 pd=111.6 ps=111.6

* FOLLOWERS
* 30 um holds the source-gate voltage near 0.6 V at ff, 85 C, so lo_ip
* stays about 0.55 V under vdd there, and gives a gain of 0.88 into the
* mixer gates. The input adds Cgd and an almost bootstrapped Cgs, about
* 15 fF, to the integrator node.
xfip vss ip lo_ip lo_ip sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=33.48 ps=33.48
xfin vss in lo_in lo_in sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=33.48 ps=33.48
xfqp vss qp lo_qp lo_qp sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=33.48 ps=33.48
xfqn vss qn lo_qn lo_qn sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=33.48 ps=33.48

.ends lobuf
