# Range ratio above 4.2 at ss_cold

**Seen.** On the schematic, with two fixed and seventeen switched units a side, the two ranges' tops (vctrl 0.675 V) were 730.6 and 185.1 MHz at tt, a ratio of 3.95, but 631.8 and 145.3 MHz at ss_cold, a ratio of 4.35 against at most 4.2 (`signoff sim signoff/qosc.toml tune --corner ss_cold --at hi=0,1 --at vctrl=0.675`). ss_hot, also cap high, gave 4.13.

**Cause.** With only two fixed units the devices and wires are about two thirds of the high-range node. Their capacitance falls at ss_cold, where the transconductor inverters run near threshold at vgm 1.35 V, while the switched part does not. The ratio therefore rises by more than cap high alone explains (ss_hot has the same cap high and gave 4.13), and a count sized for 4.0 at tt lands above 4.2 at ss_cold.

**Fix.** Sixteen switched units. The ratio is then 3.77 at tt, 3.94 at ss_hot and 4.14 at ss_cold, and 4.18 at the ss, 1.98 V, -40 C crossing (`make crossings`). Any fixed count large enough to hold the spread near 4.0 misses the 480 MHz aim at ss_hot, so the spread is carried as it is. The extracted core adds about 0.2 pF to the high-range node and lowers the ratio to 3.24 (ss_hot) and 3.36 (ss_cold).
