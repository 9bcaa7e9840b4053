# Datasheet cases

Small hand-written inputs of `doc/datasheet.py`, read by `tests/test_datasheet.py`. `qosc/` and `tio_core/` stand for the two sign-off runs of the source and the core, and `drawn/` for the runs of the drawn leaves and the macro, one row at tt each, with a few rows each, the cells files that tell an extracted core from a schematic one (`sources/` also holds one in which every block is extracted), loop data of one ldo_loop run, the logs of the five pnoise runs (ss_hot leaves one figure out) and a short start-up waveform. The pdown runs of the five corners keep their figures in `post.log`, as a post script writes them, and ss_hot leaves the en-low current out. `garbled_noise/` holds a pnoise log with a value that does not parse, `empty_figures/` a pnoise log with no figure, and `missing_corner/` pnoise and pdown runs without ff_hot_low_vdd. `vps/` stands for the phase shifter's run, with its folders named as signoff names them. Its values give the logic and flow rows, the power at tt, the mixer's and the model's phase error at every corner, frequency and drive, the two mismatch rows over 20 samples, the three whole-circuit rows and the four power-down rows at every corner, and leave the other rows out, so they print as not measured. The mismatch rows write their point as signoff does for a number given on the command line (`drive_mv=150.0 freq_mhz=300.0 octants=1.0`), and sample 7 of the mixer's row is past its limit. Every run folder that a row names holds a `cells.spice`. The vps bench's folders at tt hold `codes.txt` and `transistor_codes.txt` in a plain, made-up pattern, with 16 transistor codes at 75 and 300 MHz and the eight octant codes at 50 and 400 MHz. The model's lag is code * 5.625 deg plus 0.5, 1.5, 3 or 4 deg (50, 75, 300 or 400 MHz, 1 deg more at 1 V) plus its error, wrapped to 180 deg. The error is 0.1 deg (50 and 75 MHz), 0.2 deg (300 MHz) or 0.15 deg (400 MHz) at 150 mV and 0.1 deg more at 1 V, negative at even codes, and the amplitude is 1040 mV (50 and 75 MHz) or 1030 mV (300 and 400 MHz), 40 mV more at 1 V, plus 2 mV for each code after the last multiple of four. The transistors' lag and error are 0.05 deg above the model and their amplitude 1 mV below it, and through the mixer the lag is 4 deg later (from 0 to 360 deg, as the bench writes it) and the error twice that of the fundamental. The mixer's row holds the peak of those errors at tt, 0.2 deg more at ss_cold and 0.1 deg more at the other corners, and the model's row the model's error at tt, 0.05 deg more at ff_hot_low_vdd and 0.01 deg more at the other corners. The flow's `command.log`, the whole-circuit runs' `post.log` and the power-down runs' `command.log` hold the figures that `flow/run_flow.sh`, `qosc/vps_measure.py` and `qosc/vps_pdown.py` print. The whole-circuit errors at tt are -0.06, 0.02, 0.01 and 0.03 deg for codes 5, 22, 39 and 56, twice that through the mixer, and 2 (ss_cold), 1.5 (ss_hot), 1.2 (ff_hot) and 1.1 (ff_hot_low_vdd) times as large at the other corners. The power-down figures of the n-th corner of the list are n times those at tt. The tests that refuse a missing or garbled file change a copy of `vps/`. `mismatch.csv` and `sweeps.csv` have the layout of the two records (the mismatch record at 50 and 75 MHz in the low range and 300 and 400 MHz in the high range, with the worst amplitude imbalance at 50 MHz), and `garbled_values.csv` has a value that does not parse. None of the figures is from a simulation.

To look at the datasheet they give:

```
python3 doc/datasheet.py --run tests/cases/datasheet/qosc --core-run tests/cases/datasheet/tio_core \
    --drawn-runs tests/cases/datasheet/drawn --mismatch tests/cases/datasheet/mismatch.csv --sweeps tests/cases/datasheet/sweeps.csv \
    --vps-run tests/cases/datasheet/vps --out /tmp/datasheet
```
