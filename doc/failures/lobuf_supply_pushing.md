# Supply pushing through the followers

At the 300 MHz point the frequency rises with vdd by 7.4 (tt) to 13.6 MHz/V (ss_hot), and with the quiet regulator only 0.2 to 0.5 MHz/V of it comes through vgm (`make pushing` on 473201b). That run steps the supply of all blocks but one in turn and puts 88 to 99 % of the pushing on the followers. At the top of the integrator swing lo_ip comes within 26 mV (ss_cold) to 249 mV (tt) of vdd, so the followers' current sources leave saturation for part of the cycle, the follower gain falls and the part of the gate capacitance that a follower normally cancels loads the integrator node. A higher supply moves that knee away and the frequency rises. In the same run, lifting only the followers' supply by 0.3 V cut their share at tt from 8.09 to 1.13 MHz/V.

Trial runs on deck-local copies of lobuf, which are not kept, moved the share by less than 2 MHz/V with wider followers (60 um) or wider sources (200 um), in opposite directions at different corners. At 1.62 V the ip peak, the follower's source-gate voltage and the source's knee do not fit under vdd at any size.

Fix, not built: an AC-coupled follower gate (0.45 pF MIM and 100 kOhm) biased a fixed drop below vdd keeps the headroom as vdd moves. In the same trials, with an ideal tracking bias, the total fell to 1.5 (tt) to 3.7 MHz/V (ff_hot_low_vdd). It lowers the lo level by about 0.28 V and adds a 3.5 MHz high-pass whose settling after enable (about 0.23 us) and I/Q mismatch at the bottom of the low range are unchecked, so the followers stay as they are and the datasheet gives pushing at every corner.

The AC-coupled gate would also break the amplitude row, which is bound at the bottom of the control range. At vctrl 0.25 V the low range runs at 1.58 MHz at tt and at 34 kHz at ss, -40 C, far under a high-pass corner of a few MHz, so the mixer gates would lose the signal there. The followers therefore stay DC coupled, their clipping is the same on all four outputs, and the datasheet gives pushing at every corner.

The power-down mode put an nfet_01v8 pulldown of 1 um by 0.15 um on each lo output, off while running. Its drain adds about 1 fF to a node that already carries the mixer gates and 20 fF of wire, and its leakage is nA, so it does not move the followers' knee. The figures before (05be41d) and after (ebce6c2, with the pulldowns, the pass device at L = 0.18 um and the minimum-load sink):

| Figure | Before | After |
|---|---|---|
| Amplitude at ss_cold, vctrl 0.675 V, low range | 723.6 mV | 725.8 mV |
| Amplitude at ss_cold, vctrl 0.675 V, high range | 716.4 mV | 718.5 mV |
| Pushing at tt | 7.39 MHz/V | 7.29 MHz/V |
| Pushing at ss_cold | 10.20 MHz/V | 8.44 MHz/V |
| Pushing at ss_hot | 13.64 MHz/V | 13.60 MHz/V |
| Pushing at ff_hot (step down from 1.98 V) | 0.64 MHz/V | 0.48 MHz/V |
| Pushing at ff_hot_low_vdd | 9.83 MHz/V | 9.73 MHz/V |

The before figures are from `signoff sim signoff/qosc.toml tune --corner ss_cold --at vctrl=0.675 --at hi=0,1` and `signoff sim signoff/qosc.toml pnoise` on 05be41d, the after figures from the tune and pnoise runs of `make check` on ebce6c2. At ss_cold the pushing through vgm rose from 0.55 to 0.75 MHz/V, and the total fell.
