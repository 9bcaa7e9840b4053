# coupledint-iq

coupledint-iq is a quadrature sinusoid source for SKY130 at 1.8 V. It feeds the I/Q synchronous demodulator of an impedance-sensor readout, from 50 to 400 MHz in two ranges. The oscillator is a loop of two identical integrators, each a Nauta transconductor loaded by a MIM bank. Two such integrators in a loop with one inversion can only oscillate with their outputs a quarter period apart, so quadrature comes from matching and is never trimmed. The frequency is tuned through the transconductors' own supply vgm, which a two-stage regulator sets to twice the control pin vctrl. The range pin switches in a part of each bank sized at three times the high-range node, so the low range runs between 3.2 and 4 times slower at the same vgm (3.2 to 3.4 in the drawn core, whose switched plates load the high-range node more than the budget allowed).

```
 vctrl, iref ─►┌──────────────┐ vgm 0.5 to 1.35 V
               │ bias and ldo │───────────┬────────────────────┐
               └──────────────┘           │                    │
                         ┌────────────────▼───┐   ┌────────────▼───────┐
                    ┌───►│ gm_nauta + bank    ├──►│ gm_nauta + bank    ├──┐
                    │    │ integrator I       │   │ integrator Q       │  │
                    │    └────────────────────┘   └────────────────────┘  │
                    └──────────── crossed (one inversion) ◄───────────────┘
   hi ─► range inverters ─► bank switches      en ─► clamp on ip
   ip in qp qn ─► lobuf (four PMOS followers) ─► lo_ip lo_in lo_qp lo_qn ─► mixer gates
```

## Layout

![Drawn core](doc/layout.png)

The drawn core `tio_core` is 176.5 um by 190.2 um (33,584 um2, the `tio_core.area_um2` of `signoff run signoff/tio_core.toml`). The capacitor array sits in the middle, with integrator I's transconductor on its left and integrator Q's, its mirror image, on its right. The four integrator nets run in a shielded met2 bus under the array, so each sees the same neighbours, and the switched bottom plates run in a second shielded bus above it, under the four bank switches and the range and enable inverters. The vgm decoupling lies below the bus. Each bank half is two fixed and sixteen switched 7 um units in columns of its own net, placed so that every net's fixed and switched parts have their centroid at the array's centre, inside a ring of dummy units. `layout/tio_core.py` draws it (`make layout`, into `build/gds/`), and `doc/layout.png` is drawn from that GDS by `doc/layout_png.py` (`make layout-png`).

## Results

Every figure is from the whole circuit on transistors, loaded by the passive-mixer gates and measured by `qosc/measure.py`. The core is simulated from its layout as Magic extracts it (capacitance only). The regulator, bias and buffers stay schematic, with junction areas and estimated wire loads. None of these figures comes from the model, which is not built yet.

The figures come from one whole `signoff run signoff/qosc.toml` and one whole `signoff run signoff/tio_core.toml`, the runs of `make check` under `bash .ci/run` on a clean clone of the commit before this table was written in (qosc ended SIGNOFF OPEN with only the model open, tio_core SIGNOFF PASS). The worst case over the five corners, or over the 20 mismatch samples where the row has them, is given with where it fell. signoff prints every row of the models configuration as "met on the schematic", although the cells file of each of its runs holds the core as Magic extracted it (its header reads "tio_core, extracted by Magic") and signoff notes only bias, ldo and lobuf as simulated with no layout. The source column says which netlist the core was.

| Figure | Limit | Worst | Where | Source | Bench |
|---|---|---|---|---|---|
| Quadrature phase error, 20 mismatch samples | at most 1.5 deg | 0.695 deg | tt, 75 MHz, sample 5 | extracted core | quad |
| Amplitude imbalance, 20 mismatch samples | at most 3 % | 0.546 % | tt, 75 MHz, sample 17 | extracted core | quad |
| Phase error, nominal devices, typical | at most 1.5 deg | 0.0005 deg | tt, 75 MHz | extracted core | quad |
| Phase error, nominal devices, every corner | at most 1.5 deg | 0.0047 deg | ss_cold, 300 MHz | extracted core | quad |
| Low range, frequency at vctrl 0.25 V | at most 50 MHz | 9.89 MHz | ff_hot | extracted core | tune |
| Low range, frequency at vctrl 0.675 V | at least 100 MHz | 135.3 MHz | ss_hot | extracted core | tune |
| High range, frequency at vctrl 0.25 V | at most 200 MHz | 29.3 MHz | ff_hot | extracted core | tune |
| High range, frequency at vctrl 0.675 V | at least 400 MHz | 438.5 MHz | ss_hot | extracted core | tune |
| Differential amplitude at the mixer gates | at least 150 mV | 168.9 mV | ff_hot_low_vdd, high range, vctrl 0.25 V | extracted core | tune |
| Start-up to 90 % of final amplitude | at most 40 cycles | 0 cycles | every point | extracted core | tune |
| Power at the top of the high range | at most 18 mW | 11.0 mW | tt | extracted core | tune |
| Regulator phase margin, worse of en high and low | at least 45 deg | 68.8 deg | tt, vctrl 0.25 V | extracted core as load | ldo_loop |
| Regulator gain margin, worse of en high and low | at least 10 dB | 15.9 dB | ss_cold, vctrl 0.25 V | extracted core as load | ldo_loop |
| Phase noise at 1 MHz from 300 MHz (stretch, linear-oscillator estimate from .noise) | at most -85 dBc/Hz | -105.2 dBc/Hz | ss_hot | extracted core | pnoise |
| Drawn core alone in quadrature, every corner (`tio_core.toml`) | at most 1.5 deg | 0.0047 deg | ss_cold, 300 MHz | extracted core | core |
| Model against transistors at each range's centre | at most 5 % | not built | | pending | model |
| Tuning gain spread across the high range (stretch, model) | at most 30 % | not built | | pending | model |

Start-up reads 0 cycles because the enable clamp releases the loop from a full-swing state. The top of the high range at ss_hot has the least margin of any row, because the drawn bank loads the high-range node more than its budget allowed (R6 in `doc/design_review.rst`). The specification asks for power from the schematic, while signoff judges the power row on the extracted core. On the schematic core the same tune point gave 11.03 mW at typical (`signoff sim signoff/qosc.toml tune --corner tt --schematic --at hi=1 --at vctrl=0.675`).

The planted faults are caught in the same runs. `divider_gain` (regulator gain 1.5) and `bank_polarity` (bank Q switched by hi, drawn in the layout script) fail `high_range_top`, and `bank_via` (one switched unit's via left out of the layout) fails LVS.

Items that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | supply of everything but the transconductors |
| iref | input | 20 uA into the pin | bias from the chip's reference |
| vctrl | input | 0.25 to 0.675 V | tuning, vgm = 2 vctrl, high impedance |
| hi | input | CMOS | 1 selects 200 to 400 MHz, 0 selects 50 to 100 MHz |
| en | input | CMOS | 1 runs, 0 clamps ip to vss so each start is defined |
| lo_ip, lo_in | output | about 0.6 to 1.6 V | in-phase pair, to the mixer gates |
| lo_qp, lo_qn | output | about 0.6 to 1.6 V | quadrature pair, lags I by 90 degrees |

The IP has no logic. en and hi are static levels buffered by inverters inside the core, so the check's logic parts (the Icarus reset test, the OpenROAD flow and the logic fault) do not apply to it.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, OpenVAF, Magic, netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make typical     # whole source at typical: 75 and 300 MHz, frequency, phase error, amplitude
make layout      # the core's GDS from layout/tio_core.py, into build/gds/
make model       # model/qosc.va compiled by OpenVAF into build/model/
make check       # sizing tables, pytest, the layout, the model, signoff run on every configuration in signoff/, the pending list
make sweeps      # the model bench at every corner and range, recorded in doc/records/sweeps.csv
make mismatch    # quad with 100 mismatch samples at typical, recorded in doc/records/mismatch.csv
make datasheet   # doc/datasheet.md and its plots, from the last make check and the two records
```

`bash .ci/run` installs the Python packages of `requirements.txt` (numpy, pytest, gdstk and matplotlib) and runs `make check`. It fails on SIGNOFF FAIL or ERROR from either configuration. On a clean clone with an empty HOME it took 1193 s of wall time on 8 cores, with pytest at 66 passed (the same run). `make review` repeats the runs recorded in `doc/design_review.rst`. The main job prints `freq_mhz`, `phase_err_deg` and `amp_mv` for each range.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: gm_nauta, cap_bank, tio_core, ldo, bias, lobuf and the top qosc |
| `benches/` | ngspice testbenches quad, tune, ldo_loop, pnoise, core and the mixer load |
| `qosc/` | waveform measurement run after each transient bench, the model bench, and the writer of the records |
| `model/` | the Verilog-A model of the source (`qosc.va`) and its table reader |
| `sizing/` | gm/ID and delay tables from kit sweeps (`make tables`) |
| `signoff/` | sign-off configurations (`qosc.toml` for the whole source, `tio_core.toml` for the drawn core), the locked limits and the pending list |
| `review/` | runs made once outside CI for the design review |
| `layout/` | gdstk scripts of the drawn core: devices, transconductor and inverters, capacitor array, assembly |
| `doc/` | the datasheet and its generator, the records of the long runs, design review table, notes on design failures and the layout picture |
| `tests/` | pytest cases of the measurement code, and the planted faults in `tests/faults/` |
