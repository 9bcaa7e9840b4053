# Doubled vias where the macro lands on block rails and pins

**Seen.** The first whole `signoff run signoff/macro.toml` failed DRC with via.1a_b and via.2 (KLayout, 24 and 12 places) on the bias block's vdd rail, and via2.1a, via2.2 and m3.2 (KLayout), with met3.2 in Magic, at the regulator's four bottom pins.

**Cause.** The macro's vdd stack onto the bias rail started at met1, so it drew a second via1 array over the rail's own, and the overlapping cuts merged into shapes of no legal size. At the regulator the macro put a via2 pad on each bottom pin, but each pin is the end of a met3 riser that already has its via2, and the 0.8 um pads at 1 um pitch left 0.2 um of met3 between them.

**Fix.** The vdd stack starts at met2, which the rail already carries, and the channel columns end on the regulator's risers in met3 without a via. DRC was clean in both decks from the next build on.
