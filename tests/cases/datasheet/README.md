# Datasheet cases

Small hand-written inputs of `doc/datasheet.py`, read by `tests/test_datasheet.py`. `qosc/` and `tio_core/` stand for the two sign-off runs of the source and the core, and `drawn/` for the runs of the drawn leaves and the macro, one row at tt each, with a few rows each, the cells files that tell an extracted core from a schematic one (`sources/` also holds one in which every block is extracted), loop data of one ldo_loop run, the logs of the five pnoise runs (ss_hot leaves one figure out) and a short start-up waveform. The pdown runs of the five corners keep their figures in `post.log`, as a post script writes them, and ss_hot leaves the en-low current out. `garbled_noise/` holds a pnoise log with a value that does not parse, `empty_figures/` a pnoise log with no figure, and `missing_corner/` pnoise and pdown runs without ff_hot_low_vdd. `vps/` stands for the phase shifter's run. Its values give the logic and flow rows, the power at tt, the model's phase error at every corner and the two whole-circuit rows, and leave the other rows out, so they print as not measured. The vps bench's folders at tt, 75 and 300 MHz hold `codes.txt` and `transistor_codes.txt` in a plain, made-up pattern. The model's lag is code * 5.625 deg plus 1.5 deg (75 MHz) or 3 deg (300 MHz) plus its error, wrapped to 180 deg. The error is 0.1 deg (75 MHz) or 0.2 deg (300 MHz), negative at even codes, and the amplitude is 240 mV (75 MHz) or 230 mV (300 MHz) plus 2 mV for each code after the last multiple of four. The transistors' codes are those of the bench, 0.05 deg and 1 mV off the model. The flow's `command.log` and the whole-circuit run's `post.log` hold the figures that `flow/run_flow.sh` and `qosc/vps_measure.py` print. The tests that refuse a missing or garbled file change a copy of `vps/`. `mismatch.csv` and `sweeps.csv` have the layout of the two records (the mismatch record at 50 and 75 MHz in the low range and 300 and 400 MHz in the high range, with the worst amplitude imbalance at 50 MHz), and `garbled_values.csv` has a value that does not parse. None of the figures is from a simulation.

To look at the datasheet they give:

```
python3 doc/datasheet.py --run tests/cases/datasheet/qosc --core-run tests/cases/datasheet/tio_core \
    --drawn-runs tests/cases/datasheet/drawn --mismatch tests/cases/datasheet/mismatch.csv --sweeps tests/cases/datasheet/sweeps.csv \
    --vps-run tests/cases/datasheet/vps --out /tmp/datasheet
```
