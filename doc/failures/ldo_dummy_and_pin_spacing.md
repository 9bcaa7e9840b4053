# Spacing errors at the regulator's dummies and bottom pins

**Seen.** The same first run as `ldo_well_tap_distance.md` reported met1.2 in Magic (10 places) and m1.2 in KLayout (2 places) at the two dummy loads, and met3.2 in both decks between the four pins on the bottom edge.

**Cause.** The met1 that joins a one-finger dummy's drain, gate and source stopped at its source strap. In the L = 0.5 um load that strap ends 0.035 um short of the vdd rail, while the other sizes overlap their rails. The bottom pins had via2 pads as wide as their 0.8 um met2 pads, at 1 um pitch, which left 0.2 um of met3 spacing.

**Fix.** The joining met1 reaches 0.1 um past the source strap, and each pin has a 0.4 um via pad on its 0.8 um met2 pad. Both decks were clean from 985adb2 on.
