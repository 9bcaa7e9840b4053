# Bank bottom plate biased through a resistor

**Seen.** tune at tt, hi 1, vctrl 0.25 gave no oscillation: the fundamental of I fell to 0.2 uV, while the same point in the low range ran at 1.2 MHz. ff_hot at hi 1, vctrl 0.25 swung only 137 mV against 150 mV.

**Cause.** The open bank switch left the switched plate's bottom node on a 95 kOhm res_high_po to vgm. In the high range that node, the 1.8 pF plate and the resistor form a lossy branch on the integrator output whose conductance is omega^2 C^2 R / (1 + (omega R C)^2). It peaks near 1/(2 pi R C), about 0.9 MHz, at omega C / 2, which is 1.5 times the integrator's own omega C of the high range and twice the cross-coupled pair's negative conductance. At 4.9 MHz (tt, vgm 0.5 V) the loss was still about 0.66 omega C. No single resistor value escapes this, because the high range spans about 20 kHz (ss_cold) to 620 MHz (ff_hot).

**Fix.** A small transmission gate shorts the switched plate in the high range, so its bottom node follows the output, has a DC path and stays between vss and vgm. The only capacitance left to ground is the open switch's drain, in series with the gate's small on resistance. After the fix tune gave 4.88 MHz and 247 mV at tt, and 28.5 MHz and 170 mV at ff_hot, both at hi 1 and vctrl 0.25 (`signoff sim signoff/qosc.toml tune --corner tt --at hi=1 --at vctrl=0.25`, schematic).
