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
                                                          │ AC coupled
   clk, rst_n, load, code ─► phase_ctrl ─► selects, signs ─► vps (32 units an axis) ─► ps_p ps_n ─► mixer gates
```

The phase shifter vps takes the four lo outputs and gives one differential output at a phase of code times 5.625 degrees behind I. Its output is the sum cos(theta) I + sin(theta) Q, made by 32 unit cells an axis. Each unit steers one tail current to a direct pair, a crossed pair or a null pair that splits it equally between both outputs, so the load current and the output common mode are the same for every code. The control logic phase_ctrl registers the code and drives every select and sign from one register, so a code step never passes through another phase. vps is a schematic for now, and phase_ctrl goes through the PDK's stock OpenROAD flow.

## Layout

![Drawn macro](doc/macro.png)

Every block is drawn, and the macro `qosc` is 323.5 um by 247.3 um (80,023 um2, the `qosc.area_um2` of `signoff run signoff/macro.toml`). The regulator stands right of the core with its bottom on the core's, so its met4 vgm pin meets the core's met4 arm from the vgm decoupling sheet, which feeds both transconductors alike. The divider senses vgm at the core's vgm pin on a met2 line of its own. The buffers hang under the core. The four integrator outputs leave the core's output bus on met1 taps that each run the whole height of the bus between vss shields, so every tap crosses the same tracks, and each sees 10.42 to 10.44 fF of strap. The bias block sits under the regulator, right of the buffers. Pins: vdd and vss on met4 right of the regulator, vctrl on met2 at the right edge, hi on met4 at the top, pd, en and iref on met3 and lo_ip, lo_in, lo_qp and lo_qn on met2 at the bottom edge.

| Block | Script | Size | Matching |
|---|---|---|---|
| tio_core | `layout/tio_core.py` | 176.5 by 190.2 um | capacitor array in common centroid inside dummies, I and Q mirror images |
| ldo | `layout/ldo.py` | 138.0 by 178.5 um | input pair as a common-centroid quad, folding sinks and cascode loads interdigitated, divider legs as interleaved units between dummies, pass device one array |
| bias | `layout/bias.py` | 47.6 by 21.7 um | mirror in one row of 5 um fingers, every centroid at the centre, dummies at both ends |
| lobuf | `layout/lobuf.py` | 152.0 by 45.1 um | four followers and four current sources each split in halves in common centroid (A B C D D C B A), lo and input routes of equal length |

Each block has a configuration of its own with one row on the block alone (`signoff/ldo.toml`, `bias.toml`, `lobuf.toml`, `tio_core.toml`), and `signoff/macro.toml` runs quadrature at 300 MHz on the whole extracted macro. The straps between blocks enter the source's runs as capacitances on ip, in, qp, qn and vgm in `cells/qosc.spice`, which `make strap-loads` writes from the extracted macro. The regulator's pass-device straps and the drop from the pass device to the core (at most 2.24 mV at the kit's maximum resistances, against 5 mV) are computed in `doc/ldo_straps.md`.

The core's capacitor array sits in the middle, with integrator I's transconductor on its left and integrator Q's, its mirror image, on its right. The four integrator nets run in a shielded met2 bus under the array, so each sees the same neighbours, and the switched bottom plates run in a second shielded bus above it, under the four bank switches and the range and enable inverters. The vgm decoupling lies below the bus. Each bank half is two fixed and sixteen switched 7 um units in columns of its own net, placed so that every net's fixed and switched parts have their centroid at the array's centre, inside a ring of dummy units. `make layout` draws every block and the macro into `build/gds/`, and `make layout-png` draws `doc/macro.png` and `doc/layout.png` (the core) from that GDS.

## Results

`doc/datasheet.md` holds every row with its minimum, typical and maximum over the five corners, where the worst fell and its source, together with the tuning curves, the start-up from enable, the mismatch histogram and the regulator's loop gain. It is generated by `make datasheet` from the last `make check` and the two records of the long runs. The table below is its summary.

The transistor figures are from the whole circuit, loaded by the passive-mixer gates and measured by `qosc/measure.py`. Every block is simulated from its layout as Magic extracts it (capacitance only). The regulator, bias and buffers take that extraction with each transistor's parallel fingers merged into one instance (`make merged`), and the core stays finger by finger as it was signed off. The straps between blocks enter as the capacitances extracted from the macro. The model figures are from `model/qosc.va`, whose parameters the model bench fits at each corner from DC sweeps of the extracted core and of the regulator.

The corner figures of the source come from the clean-clone `.ci/run` on commit 4e6ca5c, and those of the phase shifter from the clean-clone `.ci/run` on 62b439b, in which every configuration ended SIGNOFF PASS and from which the datasheet is made. The source's circuits did not change between the two. The source's benches there carry the phase shifter's input on each lo output (175 fF), which moved the source's figures little against the run on b159e50 before it: the high-range top at ss_hot by -0.4 % (427.6 against 429.3 MHz) and the power at the top of the high range by +1.2 % (11.64 against 11.50 mW). signoff prints every row of the models configuration as "met on the schematic", although the cells file of each run holds every block as extracted (headers "tio_core, extracted by Magic" and "ldo, extracted by the project"), so the source column says which netlist each block was. The mismatch figures come from `make mismatch` on cd8d624, 100 samples at the centre and both ends of each range with the same seeds, with every block extracted and the phase shifter's input load. The tuning sweep comes from `make sweeps` on 9f2f402, with the circuits of 32f4d41 and without the phase shifter's input load, which is the same on all four outputs. Its source column reads "extracted core", because `qosc/records.py` named only the core until after it was written, although the cells file of every run in it holds every block as extracted. At 50 MHz, the bottom of the low range, the transconductors run furthest into weak inversion, and the worst quadrature error over the band is 0.98 deg there against 0.80 deg at 75 MHz.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Quadrature phase error, 100 mismatch samples at each of 50, 75, 100, 200, 300 and 400 MHz | at most 1.5 deg | 0.98 deg | tt, 50 MHz, sample 17 | extracted layout |
| Amplitude imbalance, 100 mismatch samples at each of the same frequencies | at most 3 % | 1.41 % | tt, 50 MHz, sample 100 | extracted layout |
| Phase error, 20 mismatch samples (the signoff row) | at most 1.5 deg | 0.80 deg | tt, 75 MHz, sample 17 | extracted layout |
| Phase error, nominal devices, every corner | at most 1.5 deg | 0.023 deg | ff_hot, 300 MHz | extracted layout |
| Low range, frequency at vctrl 0.25 V | at most 50 MHz | 9.8 MHz | ff_hot | extracted layout |
| Low range, frequency at vctrl 0.675 V | at least 100 MHz | 134.6 MHz | ss_hot | extracted layout |
| High range, frequency at vctrl 0.25 V | at most 200 MHz | 28.5 MHz | ff_hot | extracted layout |
| High range, frequency at vctrl 0.675 V | at least 400 MHz | 427.6 MHz | ss_hot | extracted layout |
| Differential amplitude at the mixer gates | at least 150 mV | 170.4 mV | ff_hot_low_vdd, low range, vctrl 0.25 V | extracted layout |
| Start-up to 90 % of final amplitude | at most 40 cycles | 0 cycles | every point | extracted layout |
| Power at the top of the high range | at most 18 mW | 11.64 mW | tt | extracted layout |
| Regulator phase margin, worse of en high and low | at least 45 deg | 72.4 deg | ff_hot, vctrl 0.25 V | extracted layout |
| Regulator gain margin, worse of en high and low | at least 10 dB | 11.73 dB | ss_cold, vctrl 0.25 V | extracted layout |
| Model against transistors at each range's centre | at most 5 % | 3.4 % | ss_cold, 75 MHz | model and extracted layout |
| Phase noise at 1 MHz from 300 MHz (stretch, linear-oscillator estimate from .noise) | at most -85 dBc/Hz | -97.3 dBc/Hz | ff_hot_low_vdd | extracted layout |
| Phase noise at 1 MHz, core and tuning terms with a 2 kOhm DAC, every corner (project row) | at most -94 dBc/Hz | -97.3 dBc/Hz | ff_hot_low_vdd | extracted layout |
| Noise of the source itself at vgm, 1 MHz (project row) | at most 25 nV/sqrt(Hz) | 21.1 nV/sqrt(Hz) | ss_hot | extracted layout |
| Tuning gain spread from 200 to 400 MHz (stretch) | at most 30 % | 5.3 % | tt | model |
| Current with pd high, vdd and iref together (project row) | at most 10 uA | 2.59 uA | ff_hot | extracted layout |
| Wake time, pd falling to vgm within 1 % (project row) | at most 5 us | 0.80 us | ss_hot | extracted layout |
| Frequency after pd and en cycled, against a fresh start (project row) | at most 0.5 % | 0.0005 % | ss_hot | extracted layout |
| Amplitude after pd and en cycled, against a fresh start (project row) | at most 2 % | 0.0001 % | ss_hot | extracted layout |
| Drawn core alone in quadrature, every corner (`tio_core.toml`) | at most 1.5 deg | 0.0049 deg | ss_cold, 300 MHz | extracted core |
| Regulator phase margin at its lightest load, regulator alone (`ldo.toml`) | at least 45 deg | 69.1 deg | ff_hot, vctrl 0.25 V | extracted regulator |
| Bias mirror current error, bias alone (`bias.toml`) | at most 5 % | 4.29 % | ff_hot | extracted bias |
| Follower gain into the mixer gates at 300 MHz, buffers alone (`lobuf.toml`) | at least 0.63 | 0.696 | ss_cold | extracted buffers |
| Whole macro in quadrature at 300 MHz, tt (`macro.toml`) | at most 1.5 deg | 0.020 deg | tt | extracted macro |
| Phase shifter, peak phase error through a passive mixer on ps, 50 to 400 MHz, 150 mV and 1 V driven (`vps.toml`) | at most 2 deg | 1.328 deg | ff_hot_low_vdd, 300 MHz, 150 mV | schematic |
| Phase shifter, peak phase error of the fundamental of ps, mean removed | at most 2 deg | 0.408 deg | ss_hot, 300 MHz, 150 mV | schematic |
| Phase shifter, amplitude from its mean | at most 1 dB | 0.306 dB | ff_hot_low_vdd, 75 MHz, 150 mV | schematic |
| Phase shifter, least amplitude at the mixer gates | at least 150 mV | 164.2 mV | ff_hot_low_vdd, 50 MHz, 150 mV | schematic |
| Phase shifter, phase 20 ns after a code step against the settled phase | at most 1 deg | 0.087 deg | ss_hot, 300 MHz, 150 mV | schematic |
| Phase shifter, power with its bias current | at most 5 mW | 3.81 mW | tt | schematic |
| Phase shifter, input capacitance carried by the source's benches | at most 175 fF | 167.2 fF | ss_cold | schematic |
| Phase shifter, 20 mismatch samples at tt, 300 MHz, 150 mV, octant codes: mixer's phase error and flatness | at most 2 deg, 1 dB | 0.431 deg, 0.042 dB | samples 11 and 5 | schematic |
| Phase shifter over all 64 codes, peak phase error and amplitude from its mean | at most 2 deg, 1 dB | 0.361 deg, 0.396 dB | ss_cold 300 MHz 1 V, ff_hot 400 MHz 150 mV | model |
| Phase shifter model against transistors at the codes not fitted | at most 0.5 deg | 0.490 deg | ss_cold, 75 MHz, 1 V | model and schematic |
| Phase shifter alone with pd high, vdd, vdd_d and iref_ps together (project row) | at most 5 uA | 3.48 uA | ff_hot | schematic |
| Phase shifter 5 us after pd falls, phase through the mixer and amplitude against the settled code (project rows) | at most 1 deg, 0.5 dB | 0.033 deg, 0.0073 dB | ss_hot, ff_hot_low_vdd | schematic |
| Source, phase shifter and logic through d_cosim at every corner, four codes (5, 22, 39 and 56; other codes fail 2 deg at tt and ss_cold), phase error of ps, through the mixer, and least amplitude | at most 2 deg, 2 deg, at least 150 mV | 0.823 deg, 0.864 deg, 782.4 mV | tt, ss_cold, ff_hot_low_vdd | schematic phase shifter, extracted source |
| Logic: codes wrong against the table, unknown bits after reset | 0 | 0, 0 | Icarus | RTL |
| Logic through the stock flow at 50 MHz: violations, setup and hold slack | 0, at least 0 ns | 0, 11.68 ns, 0.284 ns | slow and fast Liberty, 5 % derate | routed netlist |

The phase-noise estimate has two terms. The core term, from the noise currents of the four integrator outputs, is -104.5 (ff_hot) to -116.0 dBc/Hz (ss_cold). The tuning term, from the noise at vgm times the tuning gain (591 to 841 MHz/V on vgm), is -98.1 to -99.8 dBc/Hz and sets the total. Flicker noise of the core upconverted by the running oscillator is in neither. A DAC on vctrl adds no more than the source's own noise while it stays under 8.18 nV/sqrt(Hz) at 1 MHz (the least over the corners, ss_cold). The regulator rejects supply noise at 1 MHz by 20.6 to 22.3 dB only, so supply ripple near 1 MHz reaches the frequency through vgm at about 60 MHz/V. Static supply pushing at 300 MHz is 0.37 (ff_hot, stepping down from 1.98 V) to 11.7 MHz/V (ss_hot), of which 0.13 to 0.53 MHz/V comes through vgm. Almost all the rest comes through the followers, whose current sources run out of headroom at the top of the swing (R13 in `doc/design_review.rst`, `doc/failures/lobuf_supply_pushing.md`).

With pd high the source draws 0.57 (tt) to 2.59 uA (ff_hot) of leakage, and vgm wakes within 0.80 us. With pd low and en low the clamp fights the core's inverters, and at the 300 MHz point the source draws 4.8 to 5.1 mA (the same pdown runs), so pd, not en, is the way to idle the source. Below the control range vgm settles down to vctrl 0 V, and at the skewed corners sf and fs the control range is guaranteed from 0.3 V (`doc/datasheet.md`, `make below-range` and `make crossings` on 488545c).

Start-up reads 0 cycles because the enable clamp releases the loop from a full-swing state. The top of the high range at ss_hot has the least margin of any row, because the drawn bank loads the high-range node more than its budget allowed (R6 in `doc/design_review.rst`). The specification asks for power from the schematic, while signoff judges the power row on the extracted blocks. On the schematic the same tune point gave 11.55 mW at typical (`signoff sim signoff/qosc.toml tune --corner tt --schematic --at hi=1 --at vctrl=0.675` on d7f7eaf, before the blocks were drawn).

The planted faults are caught in the same runs. `divider_gain` (the divider's top leg drawn and entered as one unit, regulator gain 1.5) fails `high_range_top` on the transistors and, as `divider_gain_model`, the model's own top of the high range (`model_high_range_top`), because the model reads its vgm table from the regulator. `bank_polarity` (bank Q switched by hi, drawn in the layout script) fails `high_range_top`, `bank_via` (one switched unit's via left out of the core's layout) fails LVS of the core, and `divider_leg_open` (one leg of the regulator's divider left open in its layout) fails LVS of the regulator.

## Model

`model/qosc.va` holds two modules, compiled by OpenVAF (`make model`). `qosc_regulator` is vgm against vctrl as a six-point table, simulated on the regulator with the core as its load, so the divider gain and the dropout are in it. `nauta_integrator` is the differential output current of one transconductor against its differential input and output, an odd polynomial of seventh order in both (20 terms) at six values of vgm, into the node capacitance of the selected range. The capacitance is read with I and Q driven in quadrature along the oscillation's own path, because the capacitance at rest misses how the input devices' channels change across the cycle. The model bench (`qosc/model_bench.py`, bench `model` in `signoff/qosc.toml`) fits these at each corner, sweeps the model over the whole control range, and runs the whole circuit on transistors at the model's 75 or 300 MHz point. The fit is poor in deep weak inversion, so at ss_cold the model gives no oscillation for vctrl below 0.34 V. There the transistors still run, at 34 kHz (low range) and 121 kHz (high range) at vctrl 0.25 V (`make check` on d5c0593). Those sweep points stay in `doc/records/sweeps.csv` without a frequency. The four versions tried before the agreement row held are in `doc/failures/model_agreement_attempts.md`.

## Open items

Every row of the specification is met at every corner with every block drawn and extracted, and every row of the phase shifter and its logic is met at every corner on its schematic with a sinusoidal drive. Fed by the source it fails 2 deg at some codes (see the datasheet). `signoff/pending` lists what is not built yet: the phase shifter's layout (`vps_layout`) and the one macro of source, phase shifter and routed logic (`iq_macro`). `make check` prints the list after the runs.

The crossings beyond the locked corners, the supply pushing split by block and the run below the control range (`make crossings`, `make pushing`, `make below-range`) were rerun on 488545c with every block extracted, and `doc/design_review.rst` gives their figures. Every row of tune and ldo_loop holds at the six crossings, with at least 67.3 deg (ss_hot_rc_low) and 11.08 dB (fs_cold, a skewed corner), both at vctrl 0.25 V, and the high-range top is at least 465.4 MHz (ss_hot_rc_low). Two parts of `make crossings` were run again since: pdown at the skewed corners, which now sizes its stretches from its own waveform (at most 4.91 uA with pd high, fs_hot, on 347e08e), and the phase shifter's power-down with vdd and vdd_d at opposite ends, both ways, at ff_hot, ss_hot and ss_cold (at most 2.64 uA, ff_hot with vdd 1.62 V and vdd_d 1.98 V, `signoff sim review/vps_pdown_crossings.toml pdown` on 92a8a16). The phase shifter's bench has not been run at the crossings on the present circuit.

At the kit's skewed corners the core is not mended. At fs, 85 C it stops at vctrl 0.25 V, and at fs, -40 C it runs there with about 130 mV, so the datasheet guarantees the control range from 0.3 V at sf and fs, where both bands still lie inside it (R11 in `doc/design_review.rst`, `doc/failures/skew_fs_bottom.md`).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | supply of everything but the transconductors |
| iref | input | 20 uA into the pin | bias from the chip's reference |
| vctrl | input | 0.25 to 0.675 V | tuning, vgm = 2 vctrl, high impedance |
| hi | input | CMOS | 1 selects 200 to 400 MHz, 0 selects 50 to 100 MHz |
| en | input | CMOS | 1 runs, 0 clamps ip to vss so each start is defined |
| pd | input | CMOS | 1 powers the whole source down, 0 runs; release it with en low |
| lo_ip, lo_in | output | about 0.6 to 1.6 V | in-phase pair, to the mixer gates |
| lo_qp, lo_qn | output | about 0.6 to 1.6 V | quadrature pair, lags I by 90 degrees |

The source has no sequential logic. en, hi and pd are static levels. en and hi are buffered by inverters inside the core, and pd by an inverter in the bias block, which also gates the core's enable with it. The project's logic is the phase shifter's control, below.

## Phase shifter

| Pin of vps | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | supply of the units, the limiter and the bias |
| vdd_d | supply | 1.62 to 1.98 V | the logic's supply, for the select and sign inverters |
| iref_ps | input | 20 uA into the pin | bias of the 64 unit tails (15 uA each) and the limiter |
| pd | input | CMOS | 1 turns the phase shifter off and holds ps_p and ps_n at vss |
| lo_ip, lo_in, lo_qp, lo_qn | input | from the source's lo pins | AC coupled and attenuated about ten times inside, at most 175 fF each |
| ps_p, ps_n | output | limited, about 0.8 V a side | phase-shifted pair, to a mixer's gates |
| isel0 to isel31, qsel0 to qsel31 | input | CMOS on vdd_d | unit selects of each axis, from phase_ctrl |
| i_neg, q_neg | input | CMOS on vdd_d | axis signs, from phase_ctrl |

| Port of phase_ctrl | Direction | Function |
|---|---|---|
| clk | input | 50 MHz |
| rst_n | input | asynchronous reset to code 0, active low |
| load | input | code is registered on the rising clock edge while load is high |
| code[5:0] | input | phase = code times 5.625 degrees behind I |
| i_sel[31:0], q_sel[31:0] | output | unit selects, thermometer from bit 0, to isel and qsel |
| i_neg, q_neg | output | axis signs |

The weight table is the pair of integers of amplitude 29.7 to 32.5 units nearest in phase to each code in the first quadrant (at most 0.185 degrees off and 0.73 dB of amplitude ripple), rotated by the quadrant. `signoff/vps.toml` judges the phase shifter on its schematic, because it is not drawn yet, and holds the logic's bench (`tb/phase_ctrl_tb.sv`, every code against a model of the table), the reset test (`tb/phase_ctrl_reset_tb.sv`, unknown outputs with load and code unknown), the stock OpenROAD flow (`flow/run_flow.sh`, sky130hd at 50 MHz, slow and fast Liberty with a 5 % derate), the phase shifter's bench (`qosc/vps_bench.py`) and the whole-circuit run (`benches/vps_cosim.spice`, source, phase shifter and logic through d_cosim in Icarus). The logic benches and the flow read the phase shifter's unit count per axis from its netlist, and fail if the logic's select width differs.

The circuit keeps the vector sum linear and restores the amplitude after it. Each lo input is attenuated about ten times by its coupling capacitor against a shunt on the gate line, so the units' pairs (lvt, 0.42 by 0.5 um at 7.5 uA a side) see at most about 100 mV with 1 V driven. The sum drives five resistively loaded limiter stages, every one AC-coupled, which give the mixer on ps the same large, square-edged LO at every code. The coupling from the sum is short (about 1.1 ns), so that the step in the sum's DC at a code change is gone before the code is measured, and those between stages are long (0.66 us), so that the limited wave keeps its shape. With pd high the tails' gate line and the gate bias are held at vss, iref_ps and the divider are cut by pfets, one pfet cuts every load, and identical nfets hold ps_p and ps_n at vss, so the mixer switches on ps are off. The select inverters and sign buffers run from vdd_d, the logic's supply. `doc/failures/vps_mixer_phase_limiting.md` and `doc/failures/vps_limiter_offset_mismatch.md` give how the circuit came to this.

The phase shifter's bench drives the four inputs with exact quadrature through 200 ohm at 150 mV and at 1 V differential, the source's least and greatest amplitude, at 50, 75, 300 and 400 MHz and every corner. At 75 and 300 MHz it steps through the octant codes and the codes beside each sign change (0, 1, 8, 15, 16, 17, 24, 31, 32, 33, 40, 47, 48, 49, 56 and 63), at 50 and 400 MHz through the octant codes alone, each held for 20 ns and then measured over whole cycles. The selects are those that phase_ctrl gives in Icarus for each code. Two single-balanced passive mixers of the mixer's switches (nfet_01v8, 5 by 0.15 um) on ps each switch an RF tone at the LO frequency (0.45 V plus 100 mV, the two in quadrature, through 50 ohm into 1 kOhm loads), and the phase that the mixer applies is taken from the two IF averages of each code (`vps_mixer_phase_error`, beside the fundamental's `vps_phase_error`). Twenty fixed-seed mismatch samples at tt, 300 MHz, 150 mV through the octant codes judge the mixer's phase and the flatness again. The model `model/vps.va` is the weighted sum of the I and Q inputs with one unit's gain and phase per axis and sign, fitted from the four axis codes (0, 16, 32 and 48) of each run, and gives all 64 codes. The other codes compare it with the transistors. The pdown bench runs the phase shifter alone with pd high while the selects hold the code with the most of them high, iref_ps from a PMOS mirror, and wakes it against the same code settled before pd.

Icarus's shim for d_cosim hands over at most 32 bits a port, so the wrapper `tb/phase_ctrl_cosim.sv` has one input vector and three output vectors (i_sel, q_sel and the two signs) in a fixed order (`doc/failures/cosim_port_width.md`).

The planted logic fault `vps_q_sign` inverts the sign of Q for codes 16 to 31. The logic's bench finds 32 codes wrong (fault `vps_q_sign_table`), and in the whole-circuit run at tt code 22 comes out 93.7 degrees off (fault `vps_q_sign_phase`, run at tt alone because the wrong sign is in the logic).

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make typical     # the core's layout, then the whole source at typical: 75 and 300 MHz, frequency, phase error, amplitude
make layout      # every block's and the macro's GDS from layout/, into build/gds/
make strap-loads # the strap capacitances between blocks, from the extracted macro, into cells/qosc.spice
make model       # model/qosc.va and model/vps.va compiled by OpenVAF into build/model/
make cosim       # the logic's wrapper for d_cosim compiled by Icarus into build/cosim/
make check       # sizing tables, pytest, the layout, the model, signoff run on every configuration in signoff/, the pending list
make sweeps      # the model bench at every corner and range, recorded in doc/records/sweeps.csv
make mismatch    # quad with 100 mismatch samples at typical, at the centre and both ends of each range, in doc/records/mismatch.csv
make datasheet   # doc/datasheet.md and its plots, from the last make check and the two records
make pushing     # supply pushing at every corner's 300 MHz point, split by block (review run)
make below-range # the whole source with pd and en low at vctrl 0 to 0.2 V, every corner (review run)
```

`bash .ci/run` installs the Python packages of `requirements.txt` (numpy, pytest, gdstk and matplotlib), runs the main job `make typical` on its clean checkout and then `make check`. It fails on SIGNOFF FAIL or ERROR from any configuration. `make check` prints the wall time of each configuration and the seconds spent in each bench, summed over its runs. Every run is one ngspice thread and, but for the minute of pytest, no more runs than cores share the machine, so these are the CPU-seconds of the bench. `make review` repeats the runs recorded in `doc/design_review.rst`. The main job prints `freq_mhz`, `phase_err_deg` and `amp_mv` for each range.

`make check` runs `signoff/vps.toml` beside the other configurations, each side on half of the cores (`VPS_JOBS` and `OTHER_JOBS`), and pytest beside both, so for about a minute nine runs share the eight cores.

The times below are from `bash .ci/run` on clean clones with shared/ beside them, an empty HOME and CI=true, on 8 cores. On 62b439b and 1420d1a pytest passed 276 tests and every configuration ended SIGNOFF PASS (qosc 25 of 25 spec items and 3 of 3 faults, vps 25 of 25 spec items and 2 of 2 faults). 62b439b gave the phase shifter five cores and the others three, and 1420d1a four each. Neither run met the 25 minutes (1500 s) allowed: 1420d1a took 1749 s. The two sides then spent about 10,400 CPU-seconds between them, so eight cores need at least 1300 s for the configurations alone, with no core ever idle, and each side ends on a few long runs with cores idle (the phase shifter's whole-circuit fault run alone takes about 200 s at its end). The miss is listed in `signoff/pending`. The columns for 4e6ca5c and before ran the configurations one after another on all eight cores.

| Part | 411e8c5 | b159e50 | 4e6ca5c | 62b439b | 1420d1a |
|---|---|---|---|---|---|
| `signoff run signoff/qosc.toml`, spec | 424 s | 455 s | 423 s | 1207 s (3 cores) | 927 s (4 cores) |
| `signoff run signoff/qosc.toml`, faults | 217 s | 236 s | 238 s | 415 s | 428 s |
| `signoff run signoff/tio_core.toml` | 25 s | 23 s | 29 s | 45 s | 34 s |
| `signoff run signoff/ldo.toml` | no configuration | 9 s | 8 s | 17 s | 12 s |
| `signoff run signoff/bias.toml` | no configuration | 4 s | 3 s | 6 s | 4 s |
| `signoff run signoff/lobuf.toml` | no configuration | 10 s | 8 s | 18 s | 14 s |
| `signoff run signoff/macro.toml` | no configuration | 84 s | 77 s | 82 s | 80 s |
| `signoff run signoff/vps.toml`, spec | no configuration | no configuration | 116 s | 1028 s (5 cores) | 1316 s (4 cores) |
| `signoff run signoff/vps.toml`, faults | no configuration | no configuration | 66 s | 385 s | 360 s |
| whole `.ci/run`, main job included | 737 s | 915 s | 1057 s | 1860 s | 1749 s |

| Bench | Runs | CPU-seconds on 411e8c5 | on b159e50 | on 4e6ca5c | on 62b439b | on 1420d1a |
|---|---|---|---|---|---|---|
| quad | 50 | 891 | 1071 | 1059 | 1212 | 1260 |
| tune | 20 | 556 | 565 | 501 | 643 | 583 |
| model | 10 | 675 | 738 | 667 | 778 | 800 |
| pnoise | 5 | 467 | 406 | 395 | 417 | 478 |
| pdown | 5 | 406 | 433 | 381 | 453 | 412 |
| ldo_loop | 10 | 22 | 23 | 26 | 24 | 27 |
| tune, faults divider_gain and bank_polarity | 5 each | 109 and 111 | 129 and 135 | 119 and 116 | 255 and 233 | 270 and 242 |
| model, fault divider_gain_model | 5 | 372 | 374 | 386 | 730 | 753 |
| core (`tio_core.toml`) | 10 | 112 | 95 | 125 | 103 | 97 |
| ldo_light (`ldo.toml`) | 10 | no bench | 17 | 16 | 28 | 20 |
| bias_mirror (`bias.toml`) | 5 | no bench | 2 | 1 | 4 | 2 |
| lobuf_gain (`lobuf.toml`) | 5 | no bench | 33 | 27 | 44 | 36 |
| quad on the macro (`macro.toml`) | 1 | no bench | 79 | 73 | 77 | 75 |
| vps, the phase shifter at every corner, frequency and drive, and 20 mismatch samples (`vps.toml`) | 60 (10 before) | no bench | no bench | 534 | 3441 | 3600 |
| pdown of the phase shifter alone (`vps.toml`) | 5 | no bench | no bench | no bench | 474 | 480 |
| cosim, the whole circuit with the logic (`vps.toml`) | 5 (1 before) | no bench | no bench | 76 | 1015 | 952 |
| flow, the stock OpenROAD flow on one core (`vps.toml`) | 1 | no bench | no bench | 99 | 109 | 99 |
| logic and reset (`vps.toml`) | 1 each | no bench | no bench | under 1 each | under 1 each | under 1 each |
| cosim, fault vps_q_sign_phase, at tt | 1 | no bench | no bench | 59 | 200 | 190 |

The CPU-seconds of each run are the span of its folder's files, and with nine runs on eight cores for the minute of pytest they are a little high. The fault vps_q_sign_phase is a project command, so `qosc/run_times.py` does not list it, and its figure is the span of its fault folder.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: gm_nauta, cap_bank, tio_core, ldo, bias, lobuf, the top qosc and the phase shifter vps |
| `benches/` | ngspice testbenches quad, tune, ldo_loop, pnoise, pdown and core of the source, ldo_light, bias_mirror and lobuf_gain of the drawn leaves, the whole-circuit run vps_cosim, and the mixer load |
| `qosc/` | waveform measurement run after each transient bench, the model bench, the phase shifter's bench and the writer of the records |
| `model/` | the Verilog-A models of the source (`qosc.va`, with its table reader) and of the phase shifter (`vps.va`) |
| `rtl/` | the phase shifter's control logic `phase_ctrl` |
| `tb/` | the logic's testbenches in Icarus, the table it gives for the phase shifter's bench, and the wrapper for d_cosim |
| `flow/` | the stock OpenROAD flow's configuration and constraints of phase_ctrl, and the script that runs it |
| `sizing/` | gm/ID and delay tables from kit sweeps (`make tables`) |
| `signoff/` | sign-off configurations (`qosc.toml` for the whole source, `tio_core.toml`, `ldo.toml`, `bias.toml` and `lobuf.toml` for each drawn block alone, `macro.toml` for the drawn macro, `vps.toml` for the phase shifter and its logic), the locked limits, the corners of the drawn blocks and the phase shifter, and the pending list |
| `review/` | runs made once outside CI for the design review |
| `layout/` | gdstk scripts of every block and the macro: devices, resistors and MIMs, transconductor and inverters, capacitor array, core, regulator, bias, buffers, macro, and the strap loads |
| `doc/` | the datasheet and its generator, the records of the long runs, design review table, notes on design failures, the strap note and the layout pictures |
| `tests/` | pytest cases of the measurement code and the datasheet, and the planted faults in `tests/faults/` |
