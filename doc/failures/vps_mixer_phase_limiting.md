# Phase shifter phase through the mixer at the source's full drive

**Seen.** With a passive mixer of the mixer pair's switches on ps, the phase that the mixer applies departed from the code by up to 4.68 deg at tt, 300 MHz, with 1 V driven, after the mean was removed (diagonal codes 8, 24, 40 and 56 at -4.6 deg, axis codes at +1.6 to +2.4 deg). The fundamental of ps stayed within 0.40 deg in the same run. With 150 mV driven the mixer's error was 1.42 deg. Both runs are `signoff sim signoff/vps.toml vps --corner tt --at freq_mhz=300 --at drive_mv=150|1000` on bc2f95b, the circuit of 0c6759f with its power-down devices.

**Cause.** The 1.8 pF coupling capacitors passed about 90 % of the lo swing to the gate lines, and the 2 by 0.15 um lvt pairs at 15 uA a side limit at about 100 mV differential. At the source's drive each axis gives a clipped wave, and the sum of two clipped waves is a staircase. Its fundamental keeps the code's phase, because each axis is odd-symmetric, but its crossings and the conductance of the mixer switches follow the staircase.

**Fix.** The sum is kept linear and the amplitude is restored after it.
- Each lo input is attenuated about ten times by a coupling capacitor of 8 by 8 um against a 24 by 24 um shunt on the gate line, so the pairs see about 100 mV at 1 V driven and about 15 mV at 150 mV.
- The pair devices are 0.5 by 0.5 um lvt at 7.5 uA a side, so the overdrive is near 0.25 V and the third-order term leaves the crossings within a few tenths of a degree.
- The unit tails are 15 uA, and three resistively loaded stages on 300 uA each limit the sum to about 0.4 V differential, so every code gives the mixer the same large LO.

The first cut of this circuit gave 0.42 deg (150 mV) and 0.34 deg (1 V) through the mixer at tt, 300 MHz, at 3.45 mW.

**Second miss.** With three limiter stages of 300 uA into 1.3 kOhm and a last stage of 0.4 V, the limiter was only partly limiting at 150 mV driven (178 mV out at tt, 78 mV at ff_hot_low_vdd), and at ss_cold the mixer's error rose to 2.19 deg at 150 mV while it was 0.38 deg at 1 V. At ss_cold, 1.62 V, the mixer switches turn on only near the top of ps, so their conductance is a narrow pulse whose centre depends on the single-ended edge shape. That shape followed the partly limited amplitude, which varies by 2 % over the codes with the weights' ripple. A fourth stage with a 0.8 V last swing still left 2.25 deg at ss_cold, 150 mV (ps at 983 mV against 1172 mV fully limited).

**Fix.** Five stages, the first four on 150 uA into about 2.4 kOhm each (near weak inversion, so the gain per stage rises at the same swing), and the last on 500 uA into 1.65 kOhm. The chain now limits hard at every corner with 150 mV driven (588 mV at ff_hot_low_vdd, 1181 mV at ss_cold), and the mixer's error at 300 MHz is at most 0.72 deg (ss_cold, 150 mV) over tt, ss_cold, ff_hot and ff_hot_low_vdd (`signoff sim signoff/vps.toml vps --at freq_mhz=300 --at drive_mv=150,1000 --samples 0`).

The five stages were then AC-coupled, because coupled at DC their offsets held ps at one rail over mismatch (`doc/failures/vps_limiter_offset_mismatch.md`).
