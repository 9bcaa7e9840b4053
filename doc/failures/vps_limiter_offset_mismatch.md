# Phase shifter limiter: offsets, code steps and the couplings between stages

**Seen.** The first mismatch run of the five-stage limiter (`signoff sim signoff/vps.toml vps --corner tt --samples 20 --at freq_mhz=300 --at drive_mv=150 --at octants=1` on 8615e18, the circuit of 935f319) missed both mismatch rows. The mixer's peak phase error reached 177.2 deg (sample 6) and the flatness 17.5 dB (sample 19), with 13 of 20 samples past 2 deg and 11 past 1 dB. The least amplitude on ps fell to 23 mV. The nominal run beside it gave 0.19 deg and 0.02 dB.

**Cause.** The stages were coupled at DC, and each gives about 3.5 at DC but only about 2 at 300 MHz, where its 2.4 kOhm loads meet the next pair's gates. The stages' offsets therefore took the whole chain's DC gain, near 250, while the signal took about 30. An operating point of sample 6 with no drive put 15 mV on the first stage's output and 757 mV on ps, so ps sat at one rail and the signal only dented it.

**Fix.** Every stage is AC-coupled, each input biased from the centre tap of the previous outputs, so that it sits at their common mode with no differential offset. Two things then set the time constants, and the tries below were needed to place them.
- A code step moves the sum's DC by the mismatch of the units that change pairs. A coupling that holds that step through the code's window passes it to the later stages with their DC gain, as before. With every coupling at about 0.66 us (res_xhigh_po of 1.3 MOhm, 0.5 pF) the mismatch run gave 4.06 deg and 3.19 dB (7 of 20 samples past 1 dB).
- Each code step also changes the area of the wave, by up to an eighth of a period for the 45 deg steps of the octant codes. A coupling whose time constant is a few periods turns that into an offset that drifts while the code is measured (baseline wander). With every coupling near 20 ns (res_high_po sized as if it had 2 kOhm a square, which gave 41 kOhm), the mismatch rows held (1.686 deg, 0.363 dB), but over the five corners the model's agreement reached 0.865 deg at tt, 50 MHz, 1 V, against 0.5, and the settling row 0.847 deg at ss_hot, 50 MHz.

So the coupling from the sum is short, and the couplings between limiter stages are long (0.66 us), where only the stages' static offsets must go. The short coupling's own transient at each code step also charges the long ones after it, so it must be shorter than a few nanoseconds, while the limiter must still limit what it passes at 50 MHz. These are the tries, each at the corners where it was weakest (`signoff sim signoff/vps.toml vps --samples 0 --at freq_mhz=50`), made from the working tree of 37d13f1 with only the coupling changed.

| Coupling from the sum | Mismatch, mixer and flatness (20 samples) | Agreement at 50 MHz, 1 V | Least amplitude at 50 MHz, 150 mV |
|---|---|---|---|
| 5.5 ns, 0.5 pF and 11 kOhm | 0.376 deg, 0.030 dB | 0.574 deg (tt) | not run |
| 2.7 ns, 0.25 pF and 11 kOhm | not run | 0.488 deg (tt), 0.639 deg (ss_cold) | not run |
| 2.9 ns after the first stage instead | not run | 0.571 deg (tt) | not run |
| 2.9 ns after the second stage instead | not run | 0.867 deg (tt), 0.924 deg (ss_cold) | not run |
| 1.5 ns, 0.14 pF and 11 kOhm | not run | 0.309 deg (tt), 0.496 deg (ss_cold) | not run |
| 1.1 ns, 0.14 pF and 8 kOhm | see the sign-off run | 0.369 deg (ss_cold) | 164.2 mV (ff_hot_low_vdd) |
| 0.8 ns, 0.14 pF and 5.6 kOhm | not run | 0.216 deg (ss_cold) | 120.3 mV (ff_hot_low_vdd), under 150 |

The circuit keeps 1.1 ns. It leaves a third of the sum at 50 MHz, which is why the least amplitude at ff_hot_low_vdd, 50 MHz, 150 mV has the least margin of the phase shifter's rows. The figures of record are those of the sign-off run in `doc/design_review.rst` (R23 and R25).
