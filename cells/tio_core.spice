* Two-integrator core: transconductors, banks, enable clamp, range and enable
* inverters, vgm decoupling. Q lags I: integrator I is driven straight from Q,
* integrator Q from I with its inputs crossed.

.include gm_nauta.spice
.include cap_bank.spice

.subckt tio_core vgm vss vdd en hi ip in qp qn

* INTEGRATORS
xgmi qp qn ip in vgm vss gm_nauta
xgmq in ip qp qn vgm vss gm_nauta
xbanki ip in hid hib vdd vss cap_bank
xbankq qp qn hid hib vdd vss cap_bank

* ENABLE CLAMP
* Holds ip at vss while en is low, against 2.4 unit pfets from vgm (about
* 60 mV left on ip at vgm 1.35 V, tt). Each other output carries the same
* device held off, so all four nodes see the same drain and overlap load.
xclip ip enb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xclin in vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xclqp qp vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xclqn qn vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* ENABLE AND RANGE INVERTERS
* hib drives 200 um of switch gate (about 0.4 pF), so it settles in a few ns.
* hid, hi buffered again, closes the off-state gates of the banks.
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhi hib hi vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi hib hi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xnhd hid hib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphd hid hib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VGM DECOUPLING
* 10 pF in four plates beside the transconductors
xdec1 vgm vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec2 vgm vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec3 vgm vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec4 vgm vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

.ends tio_core
