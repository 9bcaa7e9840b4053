# Series switch at iref in weak inversion at ss_cold

**Seen.** With 20 uA forced into iref, the pin rises to 2.92 V at ss_cold on the schematic (3.08 V extracted) with vdd at 1.62 V. Held at vdd less 0.2 V, where a PMOS mirror feeding it would still have headroom, the pin takes 13.0 uA, and ildo and ibuf fall to 13.1 and 64.8 uA. At the other four corners the pin sits 7 to 63 mV above vbn. Both were read from the operating point of the `bias_mirror` runs on d8c2e84, at every corner, with the pin voltage printed and once with the current source replaced by a voltage source.

**Cause.** xsiref (nfet_01v8, 4 um by 0.15 um) has its gate on pdb at vdd and its source on irefi, one diode voltage up (0.77 V at ss_cold). It is left with 0.85 V of gate drive against a threshold of 0.90 V, raised by body effect and the cold. Every bench feeds iref from an ideal source, which hides this by lifting the pin above vdd. Near 3 V the switch's drain junction also leaks, and 0.13 uA of the 20 uA never reaches the diode on the schematic at ss_cold.

**Fix.** xsiref is now a pfet_01v8 of the same size from iref to irefi, gated by pd, with its n-well on vdd. With 20 uA into the pin, the pin sits at 0.86 to 1.15 V (ss_cold), at least 0.47 V under vdd, and the mirror error is 1.27 to 4.29 % (ff_hot) on the extracted block (`signoff run signoff/bias.toml` on b182392). The bias testbench now fails a run whose pin leaves the reference less than 0.3 V, so an ideal source can no longer hide a starved pin.
