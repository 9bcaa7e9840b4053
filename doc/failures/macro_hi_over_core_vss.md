# hi shorted to vss at the macro's top

**Seen.** The first `signoff extract signoff/macro.toml` on the macro failed with "the ports vss and hi are shorted (that net is the substrate's)".

**Cause.** The hi strap climbed from the core's hi pin on met2. The core runs a vss bar on met2 (x -3.47 to 3.475 um, y 93.755 to 94.555 um in its own frame) just above its en and hi pins, so the strap crossed it on the same metal. The core's pin list gives the pins' boxes but not what lies around them.

**Fix.** hi now steps up from its pin by a via2 onto met3, and by a via3 onto met4 under the enable route, and reaches the macro's top edge on met4. en already came down onto its pin from met3. LVS matched from the next build on.
