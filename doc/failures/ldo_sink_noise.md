# Folding sinks over the vgm noise budget

The first quiet regulator had a 100 uA tail (input devices 320 um by 1 um, 50 uA each), sinks of 70 uA at L = 4 um from their own diode, a 5.2 pF Miller capacitor, 2.5 kOhm divider legs and no minimum load. Its vgm noise at 1 MHz, with the core held as load, was 20.9 (ss_cold) to 26.7 (ss_hot) nV/sqrt(Hz), over the 25 nV/sqrt(Hz) budget at ss_hot, ff_hot (25.3) and ff_hot_low_vdd (25.9). The sinks gave half of the noise power, 13.6 nV/sqrt(Hz) each at vgm against 9.2 for each input device, because they carry the pair's current plus the cascode branch at a gm/ID of 6 to 9, and the kit's nfet_01v8 is noisier per unit gm than the lvt pair. Sinks at a lower current density (gm/ID 9 to 11) were worse (28.8 at ss_hot). A denser sink was quieter (25.2) but left saturation at ff_hot, where the fold nodes sit at 0.31 V.

Fix: the tail went to 150 uA with input devices of 640 um (75 uA each, 1.1 to 1.3 mS), and the sinks to 95 uA at L = 6 um. The worst corner is now ss_hot at 20.8 nV/sqrt(Hz), and the sinks remain the largest share (about 43 %).
