# PMOS cascode load in triode at ff_hot light load

At ff_hot, vctrl 0.25 V, the pass device carries only the 200 uA minimum load and needs just 0.38 V source-gate, so the pass gate sits at vdd less 0.38 V. The mirror device and its cascode (W 30 um and 20 um at L 0.5 um) needed about 0.17 V and 0.18 V, and the cascode went into triode (0.04 V across it). The loop gain fell to 36 dB and vgm was off by a few mV.

Fix: the cascodes are 80 um at L 1 um (0.12 V saturation) and the vcp diode was resized (1.75 um by 0.5 um) so that the mirror devices get 0.12 to 0.18 V. Loop gain at that corner is now 41 to 43 dB. Note that a smaller vcp diode (W/L 1) left the mirror devices 0.44 V and starved the cascode, and a larger one (W/L 6) put the mirror devices in triode at every corner.
