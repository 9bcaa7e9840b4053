# Power-down bench at the skewed corners

The pdown testbench starts the source from the point of `benches/start_points.spice` and measures 30 cycles after each enable, in stretches sized for 300 MHz (0.13 us before pd rises, 0.12 us at the end of the run). sf and fs keep the typical oxide, so they start from the typical point. At sf, -40 C, 1.62 V (`sf_cold` of `review/crossing_corners.toml`) the source runs at 206 MHz there, and the measurement refused the run with "27 rising crossings of I after enable, 32 needed for 30 cycles" (`signoff sim review/crossings.toml pdown --corner sf_cold` on 0c6759f). The four power-down rows went unmeasured.

Fix: the testbench judges its fresh start before it keeps a run. It takes the frequency from ten cycles after vgm has settled, and if either measured stretch would hold fewer than 34 cycles at that frequency, it lengthens both stretches and the time step by 300 MHz over that frequency, moves the later events by as much and runs again. The power-down and wake stretches keep their lengths. The events file carries the moved times, so `qosc/measure.py` is unchanged. The locked corners run at 292 to 294 MHz, so their first run is kept, and all five give the figures of the datasheet's run to every printed digit (`signoff sim signoff/qosc.toml pdown` on 347e08e).

| Corner | Frequency (MHz) | Stretch | pd current (uA) | Wake time (us) | Mode frequency error (%) | Mode amplitude error (%) |
|---|---|---|---|---|---|---|
| sf_hot | 281.1 | 1.067 | 0.567 | 0.721 | 0.00012 | 0.000036 |
| sf_cold | 205.9 | 1.456 | 0.347 | 0.709 | 0.00028 | 0.000047 |
| fs_hot | 309.6 | 1 | 4.91 | 0.733 | 0.000087 | 0.000079 |
| fs_cold | 295.1 | 1 | 0.582 | 0.719 | 0.00030 | 0.00022 |

The figures are from `signoff sim review/crossings.toml pdown --corner sf_hot,sf_cold,fs_hot,fs_cold -j 2` on 347e08e, which `make crossings` now runs. fs_hot draws the most with pd high, because the kit's fs pfets leak more, and still stays under half of the 10 uA row.
