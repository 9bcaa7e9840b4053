# Narrow mirror fingers raised vbn and starved the reference

**Seen.** The first mirror array was drawn in fingers of 2.5 um by 2 um (four for xref and xildo, twenty for xibuf) in two rows turned through 180 degrees, so every centroid sat on the array's centre. On the extracted block the worse output error at ss_cold was 4.61 % (ibuf 95.39 uA), against 1.95 % on the schematic (`signoff sim signoff/bias.toml bias_mirror --corner ss_cold`, with and without `--schematic`, on 0edfcdf). At tt the two agreed (2.52 and 2.65 %).

**Cause.** The schematic's devices have 5 um fingers. A 2.5 um finger has a higher threshold (0.6415 V against 0.6362 V at ss_cold), so vbn sat 10 to 14 mV higher. The ratio did not move, since every finger was alike, but the higher vbn weakens the series switch at iref further (`bias_iref_switch_ss_cold.md`), and the ideal 20 uA source lifted the pin to 3.45 V. Only 19.33 uA then reached the diode, and the rest leaked through the switch's drain junction.

**Fix.** The fingers are 5 um, as in the schematic. Fingers in one diffusion share their drains in pairs, which leaves xref and xildo one pair each and no common centroid, so each diffusion island holds two fingers on one source with a drain at each end. Fourteen fingers lie in one row, symmetric about its centre, with a one-finger dummy island at each end. On d8c2e84 the extracted error is 2.43 % at ss_cold and within 0.01 % of the schematic at the other four corners.
