# Datasheet cases

Small hand-written inputs of `doc/datasheet.py`, read by `tests/test_datasheet.py`. `qosc/` and `tio_core/` stand for the two sign-off runs of the source and the core, and `drawn/` for the runs of the drawn leaves and the macro, one row at tt each, with a few rows each, the cells files that tell an extracted core from a schematic one (`sources/` also holds one in which every block is extracted), loop data of one ldo_loop run, the logs of the five pnoise runs (ss_hot leaves one figure out) and a short start-up waveform. The pdown runs of the five corners keep their figures in `post.log`, as a post script writes them, and ss_hot leaves the en-low current out. `garbled_noise/` holds a pnoise log with a value that does not parse, `empty_figures/` a pnoise log with no figure, and `missing_corner/` pnoise and pdown runs without ff_hot_low_vdd. `mismatch.csv` and `sweeps.csv` have the layout of the two records, and `garbled_values.csv` has a value that does not parse. None of the figures is from a simulation.

To look at the datasheet they give:

```
python3 doc/datasheet.py --run tests/cases/datasheet/qosc --core-run tests/cases/datasheet/tio_core \
    --drawn-runs tests/cases/datasheet/drawn --mismatch tests/cases/datasheet/mismatch.csv --sweeps tests/cases/datasheet/sweeps.csv --out /tmp/datasheet
```
