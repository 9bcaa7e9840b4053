# Phase shifter output under 150 mV at the fast, hot corner

**Seen.** With load resistors of res_high_po 5.73 by 3.3 um the design deck gave a gain of 1.23 (tt), 1.46 (ss_cold) and 0.966 (ff_hot_low_vdd) from lo to ps at 300 MHz with a 150 mV drive, so 144 mV at the mixer gates at ff_hot_low_vdd against the 150 mV asked.

**Cause.** The gain is the selected units' gm times the load. At 85 C the pairs lose gm at the same tail current, and the fast corner takes the poly resistors low with the transistors.

**Fix.** The loads are 5.73 by 4.5 um, about 35 % more. The least amplitude is then 168.3 mV at ff_hot_low_vdd, and the output common mode stays at least 1.25 V at ss_cold, which keeps the pairs in saturation. The tail current, and with it the power, is unchanged.
