# Phase margin lost to the mirror gate pole

Lengthening every load device to L = 1 um for DC gain dropped the light-load phase margin from 64 to 50 degrees and the gain margin to 10.2 dB (tt, vctrl 0.25 V). The two mirror devices at 60 um by 1 um put about 1 pF on the mirror gate, which with their 0.2 mS made a pole-zero pair near 30 MHz, too close to the 12 MHz crossing.

Fix: the mirror devices went back to 30 um by 0.5 um. The cascodes stay at L = 1 um because their gate is a bias node. A 2.6 kOhm res_high_po in series with the Miller capacitor moves the zero into the left half-plane near 40 MHz. The worst margins are now 69 degrees and 16 dB.
