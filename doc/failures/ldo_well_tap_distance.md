# Regulator p-diffusion too far from its n-taps

**Seen.** The first complete drawing of the regulator passed LVS and KLayout's deck, but Magic reported LU.3 ("P-diff distance to N-tap must be < 15.0um") at 130 places (`signoff run signoff/ldo.toml --only drc,lvs,pex` on the drawing before commit 985adb2). The marks covered the whole PMOS cascode row, the channel-side 5.6 um of both input-pair rows and the top 0.6 um of the tail device.

**Cause.** Each n-well was tapped only by the rails on its outer edges. The two 20 um input-pair rows face each other across their channel, so their inner ends were 21 um from a tap. The PMOS cascode row lies between two channels, with the nearest tap 16 um away.

**Fix.** An n-tap row runs through the middle of the pair's channel (on tail) and of the channel between the PMOS source row and the cascodes (on vdd). Each row's tracks lie on its own side of the tap, so no stub crosses it. Magic was clean from 985adb2 on.
