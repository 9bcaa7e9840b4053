* Nauta transconductor: two input inverters, four common-mode inverters on vgm
* Widths are per device, L 0.35 um throughout. Diffusion: 0.29 um per finger side.
* An inverter of unit size is nfet 16 um and pfet 20 um. The lvt pfet is only
* 1.25 times wider because it is the stronger of the pair at L 0.35 (trip at
* 0.51 vgm at tt, 0.50 at ss_cold, 0.55 at ff_hot, from a dc sweep).

.subckt gm_nauta inp inn outp outn vgm vss

* INPUT INVERTERS (unit size)
* sigma of vt 1.4 mV (n) and 2.4 mV (p) at this area, which keeps the current
* mismatch near 1.4 % at gm/id 6
xn1 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=10.32 ps=10.32
xp1 outp inp vgm vgm sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=12.32 ps=12.32
xn2 outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=10.32 ps=10.32
xp2 outn inn vgm vgm sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=12.32 ps=12.32

* DIODE INVERTERS (a = 0.35)
* a + b = 1.4 keeps the common-mode loop gain 1/(a+b)^2 at 0.51
xn3 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 nf=2 ad=1.62 as=1.62 pd=6.76 ps=6.76
xp3 outp outp vgm vgm sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=2 ad=2.03 as=2.03 pd=8.16 ps=8.16
xn4 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 nf=2 ad=1.62 as=1.62 pd=6.76 ps=6.76
xp4 outn outn vgm vgm sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=2 ad=2.03 as=2.03 pd=8.16 ps=8.16

* CROSS-COUPLED INVERTERS (b = 1.05)
* b - a = 0.7 is large because at ff_hot and vgm 0.5 V the devices sit at
* threshold and their drain conductance eats most of a smaller excess: with
* b - a = 0.15 the swing there was under 10 mV
xn5 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.35 nf=4 ad=4.87 as=4.87 pd=10.72 ps=10.72
xp5 outp outn vgm vgm sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 ad=6.09 as=6.09 pd=12.82 ps=12.82
xn6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.35 nf=4 ad=4.87 as=4.87 pd=10.72 ps=10.72
xp6 outn outp vgm vgm sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 ad=6.09 as=6.09 pd=12.82 ps=12.82

.ends gm_nauta
