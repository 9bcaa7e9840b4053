# Regulator relaxing below the control range

The regulator is a folded-cascode first stage driving the PMOS pass device, Miller compensated from vgm through 6.05 pF and 1.26 kOhm. Inside the control range (vctrl 0.25 to 0.675 V) the pass device always carries the divider's current and the core's, so it has gm and the Miller loop splits the poles as intended. A DAC at reset gives vctrl 0 V, and the power-up order leaves the source there with pd low and en low, which is below the range.

We ran the whole source there with `make below-range` (`review/below_range.spice`): pd and en low, vctrl from the DAC's 2 kOhm, stepped from 0.46 V down to the test point 1 us after the start, and vgm read over the last 10 us of a 41 us run. vgm counts as settled when it moves by less than 1 mV over that window.

## Figures before the change

`make below-range` on 36d55b5. The table gives the vgm mean and its peak-to-peak, the pass gate's range and the frequency of the vgm oscillation.

| Corner | vctrl 0 V | 0.05 V | 0.1 V | 0.2 V |
|---|---|---|---|---|
| tt | 19.4 mV mean, 131.2 mV p-p, gate 1.370 to 1.772 V, 2.28 MHz | 100.1 mV, settled | 200.0 mV, settled | 399.9 mV, settled |
| ss_cold | 27.2 mV mean, 264.3 mV p-p, gate 0.833 to 1.609 V, 1.62 MHz | 100.0 mV, settled | 199.9 mV, settled | 399.9 mV, settled |
| ss_hot | 9.8 mV mean, 53.5 mV p-p, gate 1.348 to 1.538 V, 1.71 MHz | 100.3 mV, settled | 200.1 mV, settled | 400.0 mV, settled |
| ff_hot | 101.9 mV, settled | 139.6 mV, settled | 211.2 mV, settled | 400.7 mV, settled |
| ff_hot_low_vdd | 66.7 mV, settled | 117.1 mV, settled | 203.2 mV, settled | 399.8 mV, settled |

At both ff corners vgm does not oscillate but stays above twice vctrl, because the pass device leaks with its gate at the first stage's top (1.907 V at ff_hot, 1.98 V supply) and the divider is the only load.

## Cause

We probed the devices of the regulator over the cycle at tt and ss_cold, vctrl 0 V (the same testbench with `--schematic`, which gives device operating points). The hypothesis holds, and the probe shows how the relaxation runs:

- With the target at 0 V nothing draws current from vgm, so the pass device must be off. The first stage sits at its top (1.772 V at tt). The PMOS cascode load on the pass-gate side is in triode and the NMOS cascode under it carries 2.6 uA.
- vgm drifts down through the divider. When fb falls under vctrl, the first stage slews the pass gate down with 20 to 35 uA, but the pass device only conducts about 0.4 V (tt) to 0.78 V (ss_cold) below the top of the gate's swing.
- Across that dead band the pass device has no gm, so the falling gate couples straight into vgm through the Miller capacitor. At tt the gate falls at 3.6 V/us, which pulls about 21 uA from vgm while the pass device gives 12 uA, and vgm reaches -48 mV. The lower vgm drives the gate down further, so the path from fb through the first stage and the capacitor back to vgm is a positive loop. With only the divider on vgm its gain is about gm1 / (2 G_load), 3 at tt.
- Once the pass device turns on, vgm rises past zero and the rising gate couples vgm up to +85 mV before the first stage reaches its top again.

At ss_cold the first stage slews so hard that the fold nodes swing from 0.22 to 0.70 V. Each input device leaves saturation in turn (0.042 V across xinct at the vgm peak and 0.048 V across xinfb at the trough), and the NMOS cascode and PMOS load of the idle side turn off. The tail and the sinks stay in saturation throughout.

## Attempts

Each attempt ran `signoff sim signoff/qosc.toml ldo_loop --corner ss_cold --at vctrl=0.25` first, as the regulator's rule asks after any change.

1. Cascode compensation. The Miller capacitor went from the pass gate to the fold node on the pass-gate side (`foldr`), and the zero resistor was removed, so a falling gate no longer reaches vgm through the capacitor. The loop crossed unity at 81 MHz with a phase margin of -84.4 degrees and a gain margin of -19.5 dB at ss_cold, vctrl 0.25 V. The cascode carries only about 20 uA, so the fold node is too slow a pole for the inner loop. Not kept, and not run further.
2. A minimum-load sink on vgm, `xminload` (nfet_01v8, 50 um by 2 um from vbn, 100 uA). In triode near 0 V it still gives vgm 0.66 to 1.28 mS (probe at vctrl 0 V at the five corners), about half the pair's gm or more, so the positive loop through the capacitor stays under unity gain. vbn is pulled to vss in power-down, so the sink adds nothing to the power-down current. Kept (4350c41).

Loop figures, `signoff sim signoff/qosc.toml ldo_loop --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low_vdd --at vctrl=0.25,0.675`, the worse of en high and low:

| Corner | vctrl | Phase margin before | Phase margin with the sink | Gain margin before | Gain margin with the sink |
|---|---|---|---|---|---|
| tt | 0.25 V | 65.5 deg | 80.1 deg | 17.7 dB | 15.2 dB |
| tt | 0.675 V | 98.6 deg | 98.7 deg | 16.3 dB | 16.2 dB |
| ss_cold | 0.25 V | 71.9 deg | 88.6 deg | 17.8 dB | 13.8 dB |
| ss_cold | 0.675 V | 103.6 deg | 104.2 deg | 14.5 dB | 14.4 dB |
| ss_hot | 0.25 V | 61.9 deg | 80.2 deg | 18.4 dB | 15.6 dB |
| ss_hot | 0.675 V | 100.4 deg | 100.3 deg | 15.4 dB | 15.4 dB |
| ff_hot | 0.25 V | 71.8 deg | 77.8 deg | 18.3 dB | 17.2 dB |
| ff_hot | 0.675 V | 92.5 deg | 92.5 deg | 18.2 dB | 18.2 dB |
| ff_hot_low_vdd | 0.25 V | 71.5 deg | 77.7 deg | 18.2 dB | 17.3 dB |
| ff_hot_low_vdd | 0.675 V | 91.9 deg | 91.9 deg | 19.6 dB | 19.6 dB |

The sink raises the pass device's gm at light load, which moves the loop's crossing up (14.5 MHz at ss_cold, vctrl 0.25 V) and costs up to 4 dB of gain margin at the bottom of the range. The worst gain margin is now 13.8 dB at ss_cold, vctrl 0.25 V.

Noise figures with the sink, `signoff sim signoff/qosc.toml pnoise --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low_vdd`:

| Corner | vgm noise at 1 MHz | Phase noise at 1 MHz | Supply rejection at 1 MHz |
|---|---|---|---|
| tt | 18.0 nV/sqrt(Hz) | -98.1 dBc/Hz | 22.1 dB |
| ss_cold | 16.1 nV/sqrt(Hz) | -98.6 dBc/Hz | 22.0 dB |
| ss_hot | 20.8 nV/sqrt(Hz) | -98.9 dBc/Hz | 20.5 dB |
| ff_hot | 19.5 nV/sqrt(Hz) | -97.1 dBc/Hz | 21.9 dB |
| ff_hot_low_vdd | 20.0 nV/sqrt(Hz) | -97.1 dBc/Hz | 21.4 dB |

The worst figures (20.8 nV/sqrt(Hz) at ss_hot and -97.1 dBc/Hz at ff_hot) equal those of `make check` on d5c0593 to the published digit.

## Outcome

With the sink, `make below-range` on 4350c41 settles vgm at every locked corner and every test point (under 0.001 mV peak-to-peak):

| Corner | vctrl 0 V | 0.05 V | 0.1 V | 0.2 V |
|---|---|---|---|---|
| tt | 1.2 mV | 100.0 mV | 199.9 mV | 399.9 mV |
| ss_cold | 0.3 mV | 99.9 mV | 199.8 mV | 399.8 mV |
| ss_hot | 2.5 mV | 100.0 mV | 199.9 mV | 399.9 mV |
| ff_hot | 52.9 mV | 112.4 mV | 203.0 mV | 400.1 mV |
| ff_hot_low_vdd | 31.9 mV | 103.1 mV | 200.1 mV | 399.5 mV |

The ff corners still sit above twice vctrl at the bottom, because the pass device's leakage with its gate at the first stage's top now flows into the sink and divider together. The same testbench across the control range (vctrl 0.25, 0.46 and 0.675 V at the five corners) gives vgm within 1.75 mV of twice vctrl, and the loop testbench's own check of vgm (10 mV) passed at both ends. With en high at tt and ss_cold, vctrl 0 and 0.05 V, vgm settles as well (a copy of the testbench with en tied high, not committed).

The sink adds 100 uA to the pass device's load, and to the supply current whenever pd is low. It was then taken together with the pass device at L = 0.18 um (`doc/failures/ldo_pass_leakage.md`), which leaks far less with its gate near vdd. On that tree (ae3fe3e) `make below-range` settles vgm at every corner and point again, and at vctrl 0 V it sits at 0.14 (ss_cold) to 5.1 mV (ff_hot), at 0.05 V and above within 3.1 mV of twice vctrl. `make check` on ebce6c2, the same circuit, met every row, with loop margins of at least 75.9 deg and 12.76 dB (ss_cold, vctrl 0.25 V) and a power of 11.52 mW at tt. `make pushing` was not run with the sink.
