# Phase shifter limiter held at one rail by its own offsets

**Seen.** The first mismatch run of the five-stage limiter (`signoff sim signoff/vps.toml vps --corner tt --samples 20 --at freq_mhz=300 --at drive_mv=150 --at octants=1` on 8615e18, the circuit of 935f319) missed both mismatch rows. The mixer's peak phase error reached 177.2 deg (sample 6) and the flatness 17.5 dB (sample 19), with 13 of 20 samples past 2 deg and 11 past 1 dB. The least amplitude on ps fell to 23 mV. The nominal run beside it gave 0.19 deg and 0.02 dB.

**Cause.** The stages were coupled at DC, and each gives about 3.5 at DC but only about 2 at 300 MHz, where its 2.4 kOhm loads meet the next pair's gates. The stages' own offsets therefore took the whole chain's DC gain, near 250, while the sum's 150 mV signal took about 30. An operating point of sample 6 with no drive put 15 mV on the first stage's output and 757 mV on ps, so ps sat at one rail and the signal only dented it.

**Fix.** Every stage is AC-coupled from the one before. Each input is biased from the centre tap of the previous stage's outputs, so it sits at their common mode with no differential offset, and each stage now carries only its own offset times its own gain.

**Second miss.** The first cut took the bias and tap resistors as res_high_po at 0.35 by 45 and 25 um, sized as if that layer had 2 kOhm a square. It has about 325 ohm, so they were about 41 and 23 kOhm, and with 0.5 pF the corner sat near 8 MHz. The mismatch rows then held (1.686 deg, 0.363 dB), but over the five corners (`signoff sim signoff/vps.toml vps --samples 0` on the same circuit) the model's agreement reached 0.865 deg at tt, 50 MHz, 1 V, against 0.5, and the settling row 0.847 deg at ss_hot, 50 MHz. Each code step changes the area of the limited wave by up to an eighth of a period. A coupling whose time constant is near a few periods turns that into an offset that drifts while the code is measured (baseline wander), and at 50 MHz the phase moved by up to 2 deg between the two measured cycles of one code. The taps also loaded the stages by about 10 %, which cut the least amplitude at ff_hot_low_vdd, 150 mV, from 588 to 342 mV.

**Fix.** The resistors are res_xhigh_po (about 2 kOhm a square), 0.35 by 180 um for the bias (about 1.1 MOhm) and 0.35 by 45 um for the taps (about 0.27 MOhm). With 0.5 pF between stages and 1 pF from the sum, the time constants are 0.55 and 1.1 us. At tt and ss_hot, 50 MHz, the settling row is now at most 0.058 deg and the agreement at most 0.274 deg (`signoff sim signoff/vps.toml vps --corner tt,ss_hot --samples 0 --at freq_mhz=50 --at drive_mv=150,1000`), and ff_hot_low_vdd at 300 MHz, 150 mV, gives 498.5 mV and 0.584 deg through the mixer. The figures of record are those of the sign-off run in `doc/design_review.rst` (R25).
