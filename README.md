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

RESULTS_TABLE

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

`bash .ci/run` installs the Python packages of `requirements.txt` and runs `make check`. `make review` repeats the runs recorded in `doc/design_review.rst`. The main job prints `freq_mhz`, `phase_err_deg` and `amp_mv` for each range.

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
