# Run time tripled with the leaves extracted

**Seen.** `make check` on abab4eb, the first with every block extracted, took 1724 s for `signoff/qosc.toml` alone (spec 1322 s, faults 402 s), against 424 s and 217 s on 411e8c5. quad spent 3305 CPU-seconds in 50 runs against 891, pnoise 1832 against 467 and pdown 1386 against 406. The whole CI would have taken about 34 minutes against the 20 allowed.

**Cause.** Magic gives every finger its own instance. The drawn regulator came out with 279 transistor instances and the buffers with 123, where their schematics hold about 30 devices with nf. With the core's 308 instances the source's netlist doubled, and each time point cost about three times as much.

**Fix.** `layout/merge_fingers.py` (`make merged`) writes the regulator's, the bias block's and the buffers' Magic extraction with the parallel fingers of each transistor merged into one instance (widths, junction areas and perimeters summed, nf counting the fingers), every wiring capacitance, resistor and MIM kept as extracted. `signoff/qosc.toml` simulates these through its `extracted` key, which signoff checks against the schematic. tune at tt, hi 1, vctrl 0.675 V took 48 s against 95 s and gave 552.56 MHz against 552.61 MHz finger by finger (`signoff sim signoff/qosc.toml tune --corner tt --at hi=1 --at vctrl=0.675` before and after aa7bc03). The core stays finger by finger, because merging its fingers as well moved the same point to 548.38 MHz (0.8 %), and the core was signed off on Magic's netlist.
