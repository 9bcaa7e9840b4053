# Phase shifter tails near triode at the slow corner

**Seen.** With unit tails of 3 um by 1 um at 30 uA and the gate lines biased at 0.6 vdd, the tt operating point of the design deck put 0.87 V on vbn and 0.38 V across each tail. The pairs' common source sat at 0.41 V, only about 0.2 V over the tail's saturation voltage, and a slow, cold corner at 1.62 V lowers the bias to 0.97 V while raising the pairs' source-gate voltage.

**Cause.** 10 uA a square keeps the tail in strong inversion with about 0.3 V of overdrive, and 0.6 vdd left too little between the gate lines and vss for two switches and a tail at 1.62 V.

**Fix.** The tails are 9 um by 1 um (3.3 uA a square, about 0.15 V of overdrive) with a diode of 6 um, and the bias is two thirds of vdd. At ss_cold the tail then has 0.27 V across it at 0.78 V of gate drive, and the pairs keep their drains in saturation with the full lo swing at 1.98 V. A tail in triode would make its current follow the pairs' common source, which differs between a signal pair and a null pair, so the output common mode would move with the number of selected units.
