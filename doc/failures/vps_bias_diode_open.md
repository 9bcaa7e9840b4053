# Phase shifter tails without a bias

**Seen.** The first run of the phase shifter's schematic (one code at 300 MHz, tt, from a design deck run with `signoff sim`) reported singular matrices at `xdut.vbn` through every gmin and source step, and the transient then started with iref_ps at 27 kV. The output swung 47 mV peak to peak for a 150 mV drive.

**Cause.** The reference diode was entered with its drain on iref_ps and its gate on vbn. Nothing then set vbn, and nothing took the 20 uA from the pin.

**Fix.** The diode's drain and gate are both on iref_ps, and vbn takes the diode's gate voltage through a 10 um res_high_po and a MIM to vss. The filter also keeps the tails' switching off the diode. The same deck then gave a gain of 1.19 and 1.9 mA of supply current.
