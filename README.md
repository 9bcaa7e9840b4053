# coupledint-iq

coupledint-iq is a quadrature sinusoid source for SKY130 at 1.8 V. It feeds the I/Q synchronous demodulator of an impedance-sensor readout, from 50 to 400 MHz in two ranges. The oscillator is a loop of two identical integrators, each a Nauta transconductor loaded by a MIM bank. Two such integrators in a loop with one inversion can only oscillate with their outputs a quarter period apart, so quadrature comes from matching and is never trimmed. The frequency is tuned through the transconductors' own supply vgm, which a two-stage regulator sets to twice the control pin vctrl. The range pin switches a part of each bank that is three times the high-range node, so the low range runs four times slower at the same vgm.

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

## Results

Every figure is from the whole circuit on transistors (schematic, with junction areas and estimated wire loads), loaded by the passive-mixer gates, and measured by `qosc/measure.py`. None is from an extracted layout or from the model yet.

All figures below come from one whole `signoff run signoff/qosc.toml` (the run of `make check`), on the schematic. The worst case over the corners, or over the 20 mismatch samples where the row has them, is given with where it fell.

| Figure | Limit | Worst | Where | Run |
|---|---|---|---|---|
| Quadrature phase error, 20 mismatch samples | at most 1.5 deg | 0.58 deg | tt, 75 MHz | quad, schematic, mismatch |
| Amplitude imbalance, 20 mismatch samples | at most 3 % | 1.30 % | tt, 75 MHz | quad, schematic, mismatch |
| Phase error, nominal devices, every corner | at most 1.5 deg | 0.0001 deg | ff_hot, 300 MHz | quad, schematic, corners |
| Low range, frequency at vctrl 0.25 V | at most 50 MHz | 7.35 MHz | ff_hot | tune, schematic, corners |
| Low range, frequency at vctrl 0.675 V | at least 100 MHz | 113.1 MHz | ss_cold | tune, schematic, corners |
| High range, frequency at vctrl 0.25 V | at most 200 MHz | 28.5 MHz | ff_hot | tune, schematic, corners |
| High range, frequency at vctrl 0.675 V | at least 400 MHz | 450.4 MHz | ss_cold | tune, schematic, corners |
| Differential amplitude at the mixer gates | at least 150 mV | 158 mV | ff_hot, low range, vctrl 0.25 V | tune, schematic, corners |
| Start-up to 90 % of final amplitude | at most 40 cycles | under 1 cycle | every point | tune, schematic, corners |
| Power at the top of the high range | at most 18 mW | 10.3 mW | tt | tune, schematic, typical |
| Regulator phase margin, worse of en high and low | at least 45 deg | 69.4 deg | ff_hot, vctrl 0.25 V | ldo_loop, schematic, corners |
| Regulator gain margin, worse of en high and low | at least 10 dB | 15.9 dB | ss_cold, vctrl 0.25 V | ldo_loop, schematic, corners |
| Phase noise at 1 MHz from 300 MHz (stretch, linear-oscillator estimate from .noise) | at most -85 dBc/Hz | -105.3 dBc/Hz | ff_hot | pnoise, schematic, corners |
| Model against transistors at each range's centre | at most 5 % | not built | | pending |
| Tuning gain spread across the high range (stretch, model) | at most 30 % | not built | | pending |

The specification binds its rows on the extracted core. The core is not drawn yet, so these figures are from the schematic only, and the layout stands in `signoff/pending`.

Start-up reads under one cycle because the enable clamp releases the loop from a full-swing state. The smallest amplitude, 158 mV at ff_hot at the bottom of the low range, has the least margin of any row.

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

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make typical     # whole source at typical: 75 and 300 MHz, frequency, phase error, amplitude
make check       # sizing tables, pytest, then signoff run on signoff/qosc.toml and the pending list
```

`bash .ci/run` installs the Python packages of `requirements.txt` and runs `make check`. On a clean clone with an empty HOME it took 318 s of wall time on 8 cores and ended in SIGNOFF OPEN, with the pytest run at 66 passed (the last run before this figure was written in). `make review` repeats the runs recorded in `doc/design_review.rst`. The main job prints `freq_mhz`, `phase_err_deg` and `amp_mv` for each range.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: gm_nauta, cap_bank, tio_core, ldo, bias, lobuf and the top qosc |
| `benches/` | ngspice testbenches quad, tune, ldo_loop, pnoise and the mixer load |
| `qosc/` | waveform measurement, run after each transient bench |
| `sizing/` | gm/ID and delay tables from kit sweeps (`make tables`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `review/` | runs made once outside CI for the design review |
| `doc/` | design review table and notes on design failures |
| `tests/` | pytest cases of the measurement code |
