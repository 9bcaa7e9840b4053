# Supply pushing through the followers

At the 300 MHz point the frequency rises with vdd by 7.4 (tt) to 13.6 MHz/V (ss_hot), and with the quiet regulator only 0.2 to 0.5 MHz/V of it comes through vgm (`make pushing` on 473201b). That run steps the supply of all blocks but one in turn and puts 88 to 99 % of the pushing on the followers. At the top of the integrator swing lo_ip comes within 26 mV (ss_cold) to 249 mV (tt) of vdd, so the followers' current sources leave saturation for part of the cycle, the follower gain falls and the part of the gate capacitance that a follower normally cancels loads the integrator node. A higher supply moves that knee away and the frequency rises. In the same run, lifting only the followers' supply by 0.3 V cut their share at tt from 8.09 to 1.13 MHz/V.

Trial runs on deck-local copies of lobuf, which are not kept, moved the share by less than 2 MHz/V with wider followers (60 um) or wider sources (200 um), in opposite directions at different corners. At 1.62 V the ip peak, the follower's source-gate voltage and the source's knee do not fit under vdd at any size.

Fix, not built: an AC-coupled follower gate (0.45 pF MIM and 100 kOhm) biased a fixed drop below vdd keeps the headroom as vdd moves. In the same trials, with an ideal tracking bias, the total fell to 1.5 (tt) to 3.7 MHz/V (ff_hot_low_vdd). It lowers the lo level by about 0.28 V and adds a 3.5 MHz high-pass whose settling after enable (about 0.23 us) and I/Q mismatch at the bottom of the low range are unchecked, so the followers stay as they are and the datasheet gives pushing at every corner.
