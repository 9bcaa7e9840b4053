# Follower current source out of saturation at fast, hot, low supply

**Seen.** tune at ff_hot_low_vdd (ff, 1.62 V, 85 C), vctrl 0.25 V gave 120.8 mV (hi 0) and 123.8 mV (hi 1) at the mixer gates against 150 mV (`signoff sim signoff/qosc.toml tune --corner ff_hot_low_vdd --at hi=0,1 --at vctrl=0.25`). The core itself swung 227 mV differential at ip, in, the same as at 1.98 V.

**Cause.** The followers were 10 um by 0.35 um at 500 uA. At 85 C their source-gate voltage was about 0.9 V, so lo_ip rose to within 0.30 V of vdd on its peaks. The current sources (50 um by 0.5 um, 10 uA/um) need about that much, so they left saturation, delivered only 424 uA and loaded the follower with 0.49 mS against its 1.09 mS. The follower gain fell to 0.64 (transient of the whole circuit at that corner, peak-to-peak at lo_ip, lo_in over ip, in).

**Fix.** The followers are 30 um wide, which cuts their source-gate voltage to about 0.6 V, and the diode and sources run at 5 uA/um and L 1 um (diode 20 um, sources 100 um), which lowers their saturation voltage and raises their output resistance. lo_ip now peaks 0.55 V under vdd and the gain is 0.88. The same tune run on the schematic (now `--schematic`, since the core has its layout) gives 170.0 mV (hi 0) and 175.0 mV (hi 1). The bias mirror's drain keeps 0.603 V at ss_cold, 1.62 V (`signoff sim signoff/qosc.toml ldo_loop --corner ss_cold --at vctrl=0.675`), and each follower adds about 15 fF to its integrator node, which the top-of-range figures in `cells/cap_bank.spice` already include.
