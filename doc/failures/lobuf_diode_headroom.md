# Buffer bias diode starved the bias mirror at ss_cold

**Seen.** With lobuf's diode a pfet_01v8 of 4 um by 0.5 um, the bias mirror's `ibuf` drain sat at 0.07 V at ss_cold, vctrl 0.675 V (printed by ldo_loop, `signoff sim signoff/qosc.toml ldo_loop --corner ss_cold --at vctrl=0.675`). The mirror device was in triode, so the four followers ran well under their 500 uA.

**Cause.** At -40 C the regular pfet's threshold and the diode's 25 uA/um current density put its source-gate voltage near 1.55 V, leaving 0.07 V of the 1.62 V supply for the mirror.

**Fix.** The diode and the four sources are pfet_01v8_lvt at 10 uA/um (diode 10 um, sources 50 um, both L 0.5 um). The same run then gave 0.65 V on `ibuf`.
