# Fold nodes below the sinks' saturation voltage

With the NMOS cascode bias diode at W/L 2.5 (four times the cascode's current density) the fold nodes sat at 0.13 V at tt, while the 40 uA sinks need about 0.2 V. The diode's extra overdrive was smaller than expected because the cascode runs in moderate inversion.

Fix: the diode is 0.6 um by 1 um, which lifts vcn to about 1.0 V and the fold nodes to 0.22 V (ss_cold) to 0.29 V (ff_hot).
