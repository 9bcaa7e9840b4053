# Pass device leakage in power-down

The first power-down run (`signoff sim signoff/qosc.toml pdown`, with the pass device as it was, 300 um at L = 0.15 um) drew 15.35 uA at ff_hot with pd high, against the 10 uA of the power-down row. tt, ss_cold and ss_hot drew 0.42 to 0.60 uA. Almost all of it was the pass device. With its gate pulled to vdd and vgm pulled to vss it has the whole 1.98 V across it, and a DC run of the kit's pfet_01v8 at ff, 85 C, gate at vdd, gave 44 nA per um at L = 0.15 um, 13.1 uA for 300 um. The plan's estimate of about 1 uA assumed the leakage of a long device.

The kit's pfet_01v8 loses its threshold quickly below L = 0.18 um. The same run gave these currents per um:

| L (um) | Leakage at ff, 85 C, 1.98 V | On current at ss, -40 C, gate 0.36 V, 0.27 V across |
|---|---|---|
| 0.15 | 44 nA | 17.7 uA |
| 0.18 | 0.14 nA | 13.5 uA |
| 0.25 | 0.3 pA | 6.6 uA |

Fix: the pass device is 400 um at L = 0.18 um. It carries the clamped core's 5.5 mA at ss_cold with the same gate voltage and dropout, and leaks about 60 nA at ff_hot. An hvt device or a longer channel would cut the leakage further but needs two to three times the width for the same dropout, and the gate capacitance with it, which moves the regulator's second pole.
