# Regulator pass-device straps

The pass device of `layout/ldo.py` is one pfet_01v8 of 40 fingers, 10 um by 0.18 um, in one row. Every drain column carries a met2 strip over its met1 column, joined by 30 via1 along the finger, and the strips run up into a met2 bar above the row. Every source column does the same downward into a second bar. Each bar is stacked to met4 through 230 or more via2 and via3. The vgm bar feeds a met4 sheet 10 um high that runs straight to the vgm pin on the left edge, and the vdd bar sits on a met4 sheet 12.2 um high that runs under the amplifier to the vdd strap on the right edge. The Miller capacitor's bottom plate joins the vgm bar on met3.

We size the straps for 7.5 mA. This is the current set for the macro's vgm path: about 7 mA for the core at the top of the range, plus the 100 uA minimum-load sink and 0.27 mA in the divider at vgm 1.35 V. For comparison, the power row of the source gives 11.52 mW at tt, which is 6.4 mA for the whole source at 1.8 V (README, `make check` on ebce6c2).

## Kit values

Sheet and via resistances and the electromigration limits are taken from the kit's technology LEF, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` (nominal) and `sky130_fd_sc_hd__max.tlef` (maximum). The limits are the average DC currents (`DCCURRENTDENSITY AVERAGE`) at a junction temperature of 90 C, which covers the 85 C of the hot corners.

| Layer | Nominal | Maximum | DC limit at 90 C |
|---|---|---|---|
| met1, met2 | 0.125 ohm/sq | 0.145 ohm/sq | 2.8 mA/um |
| met4 | 0.047 ohm/sq | 0.056 ohm/sq | 6.8 mA/um |
| mcon | 9.3 ohm | 23 ohm | 0.36 mA |
| via1 | 4.5 ohm | 15 ohm | 0.29 mA |
| via2, via3 | 3.41 ohm | 8 ohm | 0.48 mA |

## Drop from the drains to the vgm pin

The path starts at the drain met1 columns. Each of the 20 drain columns carries 0.375 mA. Along a finger the current enters the column evenly, so the far end of a column sees half the column's resistance. The met4 sheet collects the bar's current evenly over 18.6 um and then runs 1.6 um to the pin, and its far end is taken. Every part is taken at its worst point, so the sum is an upper bound.

| Part | Geometry | Nominal | Maximum |
|---|---|---|---|
| drain column, met1 and met2 in parallel | 0.26 um by 10 um, 0.375 mA, half taken | 0.45 mV | 0.52 mV |
| via1 along one column | 30 in parallel, 0.375 mA | 0.06 mV | 0.19 mV |
| met2 strip above the diffusion | 0.26 um by 1.0 um, 0.375 mA | 0.18 mV | 0.21 mV |
| via2 under the vgm bar | 230 in parallel, 7.5 mA | 0.11 mV | 0.26 mV |
| via3 under the vgm bar | 230 in parallel, 7.5 mA | 0.11 mV | 0.26 mV |
| met4 sheet to the pin | 10 um high, 18.6 um collecting plus 1.6 um | 0.38 mV | 0.46 mV |
| total | | 1.29 mV | 1.90 mV |

The drop stays under the 3 mV allowed for the leaf at the maximum resistances, which leaves at least 3.1 mV of the 5 mV budget for the macro's strap to the core's vgm pin. The divider's top is not on this path. It leaves on its own met2 line to the vsense pin, so the macro can sense vgm at the core's pin.

The vdd side has the same columns, strips and vias. Its met4 sheet is 12.2 um high over the 114 um from the pass device to the right edge, about 0.44 ohm at nominal, so the supply drops about 3.3 mV before the pass device at 7.5 mA. This adds to the dropout and is not part of the vgm budget.

## Electromigration

| Part | Size or count | Current | Limit | Margin |
|---|---|---|---|---|
| drain or source strip, met2 (met1 column alike) | 0.26 um | 0.375 mA | 0.73 mA | 1.9 |
| mcon in one column | 27 | 14 uA each | 0.36 mA | 26 |
| via1 in one column | 30 | 12.5 uA each | 0.29 mA | 23 |
| via2 and via3 under each bar | 230 or more | 33 uA each | 0.48 mA | 15 |
| met4 vgm sheet and pin | 10 um | 7.5 mA | 68 mA | 9 |
| met4 vdd sheet | 12.2 um | 7.5 mA | 83 mA | 11 |
| met4 vdd strap on the right edge | 3 um | 7.5 mA | 20.4 mA | 2.7 |

The narrowest part is the strip of one column, at half its limit. The figures are for the drawing of commit 7ee2bc5 (`make build/gds/ldo.gds`), with the via counts read from that GDS.

## Macro strap to the core

In the macro (`layout/qosc.py`) the regulator stands 3 um right of the core with its bottom on the core's, so its met4 vgm pin, 10 um high, faces the core's met4 arm from the vgm decoupling sheet. One met4 strap, 10 um high, spans the 8.0 um from the pin to the arm. The current enters the sheet, which feeds the risers of both transconductors alike, so the path to each integrator is the same. The divider senses vgm at the core's labelled pin, the met2 stub of Q's vgm rail, on a met2 line of its own, so the drop in the force path lies inside the loop.

| Part | Geometry | Nominal | Maximum |
|---|---|---|---|
| regulator, drains to its vgm pin (above) | | 1.29 mV | 1.90 mV |
| met4 strap to the core's arm | 10 um high, 8.0 um long, 0.8 squares, 7.5 mA | 0.28 mV | 0.34 mV |
| total, pass device to the core's vgm arm | | 1.57 mV | 2.24 mV |

The strap carries 68 mA at the 90 C limit, nine times the design current. Inside the core the arm and the risers were widened to 3 um for the clamped core's current (`doc/failures/core_vgm_riser_current.md`). The strap figures are for the drawing of commit f109ec1 (`make build/gds/qosc.gds`).
