# Output via stack too close to the transmission gate's source

**Seen.** DRC of the array with its switches (`signoff run` with `--only drc,lvs` on the array's configuration) reported met1.2 in Magic (52 places) and m1.2 in KLayout (4 places), all beside the transmission gates.

**Cause.** The via stack that brings the output down from its met4 stripe ended 0.115 um short of the nfet's source strap, which is on the same net, so the two met1 shapes were closer than the 0.14 um spacing.

**Fix.** The stack now reaches the source strap and merges with it. Both decks were then clean.
