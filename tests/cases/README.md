# Waveform cases

The measurement tests write their waveforms at test time from `make_cases.py`, so no generated file is kept here. Each case is a quadrature pair on an uneven time axis, with a clamped stretch before enable, in the layout that ngspice 45 `wrdata` gives with `wr_singlescale` and `wr_vecnames`.

To look at the cases by hand, write them to a scratch folder and run the measurement on one of them:

```
python3 tests/cases/make_cases.py /tmp/cases
SIGNOFF_DIR=/tmp/cases/quad_87 SIGNOFF_HI=0 python3 -m qosc.measure quad
```
