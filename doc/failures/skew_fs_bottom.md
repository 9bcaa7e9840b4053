# Core stops at the bottom of the control range at fs

**Seen.** At fs, 1.62 V, 85 C (passives low, corner `fs_hot` of `review/crossings.toml`) the oscillation dies out after enable at vctrl 0.25 V in both ranges, where vgm is 0.494 V. At fs, 1.62 V, -40 C (passives high, `fs_cold`) it runs at vctrl 0.25 V with only 129.6 mV (hi 0) and 130.5 mV (hi 1) at the mixer gates, against the 150 mV of the amplitude row. sf, hot and cold, meets every row of tune and ldo_loop. The runs are `signoff sim review/crossings.toml tune --corner sf_hot,sf_cold,fs_hot,fs_cold -j 2` on 9413b6c, with the core from its extracted layout.

At fs_hot the bench's measurement finds no oscillation (fundamental of I below 1e-4 mV in both ranges). The core is released from its full-swing clamp at enable, so the swing decays from there.

**Cause.** In the kit's fs the lvt nfet is slow (vth 27 mV higher, mobility 5 % lower) and the lvt pfet fast (|vth| 155 mV lower, mobility 10 % higher, `parameters_fet_fs.spice`). Every inverter of `gm_nauta` has the same ratio, so the outputs sit at the inverters' trip point. At vgm 0.494 V and 85 C the pfets are far stronger than the nfets, and that trip point rises to 0.439 V, 0.888 of vgm. The pfets then have only 55 mV across them, under their 89 mV saturation voltage, and run in triode. Their output conductance is nearly their gm, and the differential excess of the cross-coupled pair over the diode pair (b - a = 0.7) no longer covers the losses.

We read the balance from the operating point of the schematic core alone at vgm 0.494 V, hi 1 (`python3 review/core_bias.py CORNER --vgm 0.494` on a57c013). The figures are for one output of integrator I. Net conductance is the diode pair's gm plus the gds of all six devices, less the cross-coupled pair's gm, so it must be negative for the loop to grow.

| Corner | Output common mode (V, of vgm) | pfet Vds (mV) | Input gm (uS) | Cross gm (uS) | Diode gm (uS) | Sum of gds (uS) | Net conductance (uS) | Net over input gm |
|---|---|---|---|---|---|---|---|---|
| tt | 0.345, 0.698 | 149 | 6.73 | 7.08 | 2.46 | 1.44 | -3.17 | -0.47 |
| ff_hot | 0.391, 0.791 | 103 | 100.7 | 105.8 | 32.5 | 40.9 | -32.4 | -0.32 |
| sf_hot | 0.282, 0.571 | 212 | 13.9 | 14.7 | 4.95 | 2.55 | -7.18 | -0.52 |
| sf_cold | 0.228, 0.461 | 267 | 0.034 | 0.036 | 0.017 | 0.004 | -0.015 | -0.44 |
| fs_cold | 0.408, 0.825 | 86 | 1.44 | 1.51 | 0.59 | 0.44 | -0.48 | -0.33 |
| fs_hot | 0.439, 0.888 | 55 | 71.4 | 75.0 | 21.7 | 66.8 | +13.4 | +0.19 |

Of the 66.8 uS at fs_hot, the three pfets give 64.7 uS. At fs_cold the pfets keep 86 mV, about 4.3 kT/q at -40 C, so the excess survives at a third of the input gm and the oscillation runs at a small swing. At fs_hot with vgm raised to 0.55 and 0.6 V the trip point falls to 0.852 and 0.821 of vgm and the net over input gm becomes -0.16 and -0.33 (the same script).

**Lowest control voltage.** We stepped vctrl by 0.025 V at fs with `signoff sim review/crossings.toml tune --corner fs_hot --at hi=0,1 --at vctrl=0.275,0.3,0.325,0.35` and `--corner fs_cold --at hi=0,1 --at vctrl=0.275,0.3`, and ran sf at 0.3 V with `--corner sf_hot,sf_cold --at hi=0,1 --at vctrl=0.3`, all on the tree of a57c013.

| Corner | vctrl (V) | Low range (MHz, mV) | High range (MHz, mV) |
|---|---|---|---|
| fs_hot | 0.25 | dies out | dies out |
| fs_hot | 0.275 | 9.907, 37.5 | settles near 32 mV, window refused as still drifting |
| fs_hot | 0.3 | 16.01, 157.5 | 46.61, 156.5 |
| fs_hot | 0.325 | 24.20, 244.6 | 70.21, 246.4 |
| fs_hot | 0.35 | 34.16, 327.2 | 98.49, 332.5 |
| fs_cold | 0.25 | 0.172, 129.6 | 0.606, 130.5 |
| fs_cold | 0.275 | 0.565, 199.3 | 1.986, 200.3 |
| fs_cold | 0.3 | 1.849, 277.6 | 6.461, 277.9 |
| sf_hot | 0.3 | 13.85, 470.9 | 41.58, 470.2 |
| sf_cold | 0.3 | 0.749, 457.0 | 2.690, 457.6 |

Both ranges give at least 150 mV at every skewed corner from vctrl 0.3 V, so the control range guaranteed at sf and fs is 0.3 to 0.675 V. With the power-down devices, the pass device at L = 0.18 um and the regulator's minimum-load sink, `signoff sim review/crossings.toml tune --corner sf_hot,sf_cold,fs_hot,fs_cold --at hi=0,1 --at vctrl=0.3` on ae3fe3e gives 156.9 and 155.8 mV at fs_hot, less than 1 mV under the figures above. There the bottoms are at most 16.0 MHz (low range) and 46.6 MHz (high range), and the tops at least 152.8 and 521.2 MHz, so both bands stay inside it with wide margin. The amplitude margin at 0.3 V is thin (156.5 mV at fs_hot, hi 1). Between 0.35 and 0.675 V the amplitude was not sampled at fs, and it rises monotonically over the points that were.

**Why the core is not mended now.** The cure changes the transconductor's device sizes, and `tio_core` is drawn and signed off with them. Any change means redrawing the transconductor and the inverters, LVS and extraction, and rerunning every corner row, the phase error with mismatch and the common-mode kick of DR6. sf and fs are crossings beyond the specification's five corners, and the bands are covered there, so the datasheet states the guaranteed control range instead.

**What a mend needs.** The differential excess must cover the triode pfets at fs_hot, vgm 0.494 V. Trial copies of `gm_nauta.spice` with scaled widths (junction areas left as drawn, run through the same script outside the tree) gave these net conductances at fs_hot:

| Change | Common mode (of vgm) | Net conductance (uS) |
|---|---|---|
| as drawn | 0.888 | +13.4 |
| every pfet 0.7 times as wide | 0.874 | +5.5 |
| every nfet 1.5 times as wide | 0.868 | +8.0 |
| cross-coupled pair 1.3 times as wide (b 1.37) | 0.888 | -1.1 |
| cross-coupled pair 1.5 times as wide (b 1.58) | 0.887 | -10.8 |

Moving the trip point by device ratio hardly works, because the pfets are near threshold while the nfets are in weak inversion. A wider cross-coupled pair does, and b of about 1.6 (nfet 25.2 um, pfet 31.5 um, b - a about 1.2) brings the net at fs_hot to about a third of the ff_hot figure at the same vgm. That pair adds gate and drain capacitance to every output, which lowers the top of the high range, whose least margin is 439.2 MHz at ss_hot (`make check` on d5c0593). The bank would have to be resized with it, and the common-mode loop gain 1/(a+b)^2 falls from 0.51 to about 0.27. These trials are operating points only. A mended core needs the transient runs at every locked corner and at the crossings before it can be taken.
