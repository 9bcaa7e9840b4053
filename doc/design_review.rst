Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked cases by hand from the kit's model
files and ran no simulation. A second reading of the plan against the
specification added case R1, and the reviews of the whole circuit and of
the signed-off source added R2 to R13. The review of stage two added DR10
to DR13, and the review of the quiet tuning supply R14 to R16. Drawing every
block closed R9 and DR13 and found R17 to R19, and the phase shifter found R20 and closed
DR12. The review of the phase shifter's load, power-down and band found R21 to
R25 and DR14 to DR18, of which DR16 belongs to the top cell, which is not
built yet. Each finding below is covered by a row of ``signoff/qosc.toml`` or
``signoff/vps.toml``, or by a run made once outside CI, whose result is given
with the command that made it. Figures are from the schematic at the corner
named, unless the extracted core is named. Since ``signoff/qosc.toml`` gives
``tio_core`` its layout, a schematic figure is repeated by adding
``--schematic`` to its command.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Top of range scaled from typical misses 400 MHz (high) and 100 MHz
       (low) at ss_cold, vctrl 0.675 V, where the threshold sum is about
       0.3 V higher.
     - high
     - Top sized at the slow corners by cutting bank capacitance. The
       present bank is given under R2.
     - Rows ``high_range_top``, ``low_range_top`` (tune).
       ``signoff sim signoff/qosc.toml tune --schematic --corner ss_cold
       --at hi=0,1 --at vctrl=0.675`` gives 632.0 MHz (hi 1) and 152.5 MHz (hi 0).
   * - DR2
     - A switched part of four times the high-range capacitance gives a ratio
       of 5, and 4:1 on the MIM alone becomes 4.23 at cap high.
     - high
     - Switched part is three times the whole high-range node, parasitics
       included (sixteen 7 um units, 1.64 pF a side).
     - ``signoff sim signoff/qosc.toml tune --schematic --corner C
       --at hi=0,1 --at vctrl=0.675`` gives ratios of 3.77 (tt, 730.8 and 194.0 MHz),
       3.94 (ss_hot, 556.8 and 141.5 MHz) and 4.14 (ss_cold, 632.0 and
       152.5 MHz). The device share of the high-range node is smallest at
       ss_cold, where the inverters run near threshold, so the ratio peaks
       there rather than following cap high alone. At ff_hot (cap low) it is
       3.44 (818.4 and 237.9 MHz). Seventeen units gave 3.95 at tt but
       4.35 at ss_cold. The extracted core lowers the ratio to 3.24 (ss_hot)
       and 3.36 (ss_cold), see R2.
   * - DR3
     - Lightest regulator load (ss_cold, res high, vctrl 0.25 V) is about
       5 uA, so the pass device is in weak inversion and the phase margin is
       15 to 20 degrees. Input pair short of headroom with its well at vdd.
     - high
     - A designed minimum load on vgm, first a 200 uA sink from the bias
       mirror, from DR11 the divider itself (two 2.47 kOhm legs, about
       100 uA at vgm 0.5 V), and since R16 the divider with a 100 uA sink
       from the bias mirror. Input pair's n-well on its common source.
     - Rows ``regulator_phase_margin``, ``regulator_gain_margin`` (ldo_loop,
       worse of en high and en low, every corner, both ends).
   * - DR4
     - vgm steps at enable, so figures read on a moving supply.
     - medium
     - Benches measure only after vgm settles. The measurement refuses a
       window whose frequency or amplitude drifts.
     - Project rows ``quad_vgm_settled`` and ``tune_vgm_settled`` (at most
       1 mV change of the cycle mean of vgm over the window). pytest cases
       for a chirp and a growing envelope.
   * - DR5
     - tune at ss_cold, vctrl 0.25 V runs at kHz, so a run sized for MHz
       holds less than a cycle.
     - medium
     - tune lengthens its first run tenfold from 0.1 us until two rising
       edges follow enable (up to 0.5 s), then measures 30 cycles at 100
       points a cycle (R10).
     - Rows ``low_range_bottom``, ``high_range_bottom``, ``amplitude``,
       ``startup`` at ss_cold. ``signoff sim signoff/qosc.toml tune
       --schematic --corner ss_cold --at hi=0,1 --at vctrl=0.25`` found
       36.5 kHz (hi 0) there.
   * - DR6
     - With a = 0.3 and b = 0.4 the common-mode loop of the two integrators
       has a gain above one and latches.
     - medium
     - a = 0.35 and b = 1.05 (a + b = 1.4, b - a = 0.7).
     - Run once: ``make review`` kicks all four outputs with 200 uA for 2 ns
       while running (schematic core with the bank of 2 fixed and 16 switched
       units, vgm from an ideal source, hi 1). The common mode moved by
       71.6 mV (ss_cold, vgm 1.35 V), 75.2 mV (ss_cold, 0.9 V), 36.7 mV
       (ff_hot, 1.35 V) and 174.5 mV (ff_hot, 0.5 V), and returned to within
       0.07 mV in 40 cycles in each case, with the oscillation running on.
   * - DR7
     - Switch loss budgeted at 100 MHz, but the low range reaches far higher
       at ff_hot.
     - low
     - Switches sized at the real top of the low range. The smaller bank
       of R2 raised that top to 237.9 MHz (ff_hot) and 236.7 MHz
       (ff_hot_low_vdd). ``review/switch_ron.py`` gives R_on of 8.5 and
       9.5 ohm there, so against 1.42 pF (sixteen units at cap low)
       R_on omega C is 0.018 and 0.020, at the budget. b - a = 0.7 leaves
       a wide excess over this loss.
     - Rows ``amplitude``, ``startup`` at ff_hot, hi 0:
       ``signoff sim signoff/qosc.toml tune --schematic --corner C
       --at hi=0,1 --at vctrl=0.25,0.675`` at ff_hot and ff_hot_low_vdd gives 909 and
       770 mV at vctrl 0.675 V and a start-up of 0 cycles.
   * - DR8
     - A gm with a tanh limit misses the rail-to-rail oscillator by tens of
       percent.
     - medium
     - The model describes each integrator by its large-signal output current
       against input and output over the whole swing, a 20-term table at 6
       values of vgm, into the node capacitance read along the oscillation's
       own path.
     - Row ``model_agreement`` at every corner and both ranges. ``make sweeps``
       gave at most 3.6 % (ss_cold, low range). The four versions tried are in
       ``doc/failures/model_agreement_attempts.md``.
   * - DR9
     - A full vctrl search in every mismatch sample makes CI 36 to 75 minutes
       on two cores.
     - low
     - Each quad run starts from a vctrl written in the deck for its corner
       and range, so most runs converge in one or two steps.
     - CI wall time recorded in the README.
   * - R1
     - quad held one start point per range and took at most one secant step.
       At ss_cold that lands near 60 to 100 MHz instead of 300 MHz, and no
       row limits the frequency, so ``function_corners`` could pass without
       quadrature ever being simulated at 300 MHz there.
     - high
     - quad starts from a vctrl written for each corner and range, repeats
       the secant step on ln f until it is within 0.4 %, up to six runs, and
       prints ``freq_err_pct``.
     - Project row ``quad_on_frequency`` (within 2 % of 75 or 300 MHz at
       every corner). In the last whole run the worst run ended 0.21 % from
       its target (tt, hi 1).
   * - R2
     - The top of the range is slowest at ss_hot (ss, 1.62 V, 85 C, cap
       high), where at vgm 1.35 V the mobility lost outweighs the lower
       threshold. With 0.42 pF fixed and 2.2 pF switched plates it gave
       405.0 MHz (hi 1) and 105.4 MHz (hi 0). Repeated 7 um units, three
       fixed and eighteen switched, gave 473.3 and 123.8 MHz
       (``signoff sim signoff/qosc.toml tune --corner ss_hot,ff_hot_low_vdd
       --at hi=0,1 --at vctrl=0.25,0.675``), which leaves too little room
       for the drawn core's fringe and wiring.
     - high
     - Two fixed and sixteen switched units a side (0.20 and 1.64 pF). The
       high-range node is about 0.56 pF at tt, of which 0.36 pF is devices
       and wires.
     - Rows ``high_range_top``, ``low_range_top`` at ss_hot and ss_cold,
       ``high_range_bottom``, ``low_range_bottom`` at ff_hot.
       ``signoff sim signoff/qosc.toml tune --schematic --corner C
       --at hi=0,1 --at vctrl=0.675`` gives 556.8 and 141.5 MHz at ss_hot and
       632.0 and 152.5 MHz at ss_cold. ``signoff sim signoff/qosc.toml tune
       --schematic --corner ff_hot --at hi=0,1 --at vctrl=0.25,0.675`` gives
       39.95 MHz (hi 1) and 10.25 MHz (hi 0) at vctrl 0.25 V. With the
       extracted core the same command without ``--schematic`` gives
       438.5 and 135.3 MHz at ss_hot and 488.6 and 145.5 MHz at ss_cold. The
       drawn core adds about 0.2 pF to each high-range node (see Crossings),
       not the few percent allowed for, so the high range keeps 9.6 % over
       400 MHz at ss_hot instead of the 15 % aimed at. The array is drawn
       with these counts, so a change waits for the layout.
   * - R3
     - At ff_hot_low_vdd (ff, 1.62 V, 85 C), vctrl 0.25 V the amplitude at
       the mixer gates was 120.8 mV (hi 0) and 123.8 mV (hi 1) against
       150 mV. lo_ip rose to within 0.30 V of vdd, the followers' current
       sources left saturation and the follower gain fell to 0.64.
     - high
     - Followers 30 um wide, current sources at 5 uA/um and L 1 um (diode
       20 um, sources 100 um). See ``doc/failures/lobuf_follower_headroom.md``.
     - Row ``amplitude`` at ff_hot_low_vdd. ``signoff sim
       signoff/qosc.toml tune --schematic --corner ff_hot_low_vdd --at hi=0,1
       --at vctrl=0.25,0.675`` gives 170.0 mV (hi 0) and 175.0 mV (hi 1) at
       vctrl 0.25 V. Over the five corners and four points of tune the
       smallest amplitude is that 170.0 mV. Power at tt, hi 1,
       vctrl 0.675 V is 11.03 mW (``signoff sim signoff/qosc.toml tune
       --schematic --corner tt --at hi=0,1 --at vctrl=0.675``). ``signoff sim
       signoff/qosc.toml ldo_loop --corner ss_cold --at vctrl=0.675`` gives
       0.603 V on the bias mirror's drain.
   * - R4
     - quad chose its start point by vdd alone, and ss_cold, ss_hot and
       ff_hot_low_vdd share 1.62 V.
     - medium
     - quad reads the process from the kit's ``sw_tox_lv_corner`` in a
       ``.param`` and the temperature from a probe at the operating point,
       and starts each of the five corners and both ranges from its own
       vctrl, taken from converged quad runs of the extracted core.
     - Project row ``quad_on_frequency``. With the extracted core
       ``signoff sim signoff/qosc.toml quad --corner
       tt,ss_cold,ss_hot,ff_hot,ff_hot_low_vdd --samples 0`` converges in
       one run at every corner and range, at most 0.022 % from its target
       (ff_hot_low_vdd, 75 MHz). The start points are 0.4675 and 0.5063 V
       at tt (75 and 300 MHz) and span 0.4027 (ff_hot, 75 MHz) to 0.5656 V
       (ss_cold, 300 MHz).
   * - R5
     - The followers' current sources had pd = ps = 15.8 um for 50 um in ten
       fingers, unlike the W + 0.58 nf of every other device.
     - low
     - pd = ps = W + 0.58 nf, now 111.6 um for the 100 um sources in twenty
       fingers.
     - Read from ``cells/lobuf.spice``.
   * - R6
     - The drawn core runs the top of the high range at 438.5 MHz at ss_hot,
       against 556.8 MHz on the schematic, and the ratio of the two ranges
       falls from 3.94 to 3.24. The bank budget held only the off switch's
       90 fF on the high-range node, while each switched bottom plate carries
       about 116 fF of wiring to vss, which the transmission gate hangs on the
       output in the high range.
     - medium
     - None needed for the limits: the top keeps 9.6 % over 400 MHz at ss_hot
       on the extracted core and the low range still spans 50 to 100 MHz. The
       next drawing should shorten the bottom-node wiring before the bank is
       sized again.
     - Rows ``high_range_top``, ``low_range_top`` on the extracted core. Run:
       ``signoff run signoff/qosc.toml`` (438.49 MHz at ss_hot hi 1, 135.31
       MHz at ss_hot hi 0). Note ``doc/failures/core_bottom_plate_load.md``.
   * - DR11
     - ldo_loop at ss_cold, vctrl 0.25 V, gain margin 15.9 dB. A feed-forward
       capacitor across the top divider leg raises the feedback factor from
       1/2 to 1 above its zero and takes the margin to about 9.9 dB. Four
       times the input-pair gm at the same Miller capacitor costs 12 dB more.
     - medium
     - No feed-forward capacitor. Input pair 640/1 um at 75 uA a side
       (1.1 to 1.3 mS, four times the old gm), Miller capacitor 6.05 pF so
       that the loop still crosses unity at 6.7 to 12.1 MHz. The zero
       resistor did not follow the pair's gm down, because 0.62 kOhm sat
       below 1/gm of the pass device at the lightest load and put the zero
       in the right half-plane (``doc/failures/ldo_zero_resistor_light_load.md``).
       It is 1.26 kOhm. Divider legs of 2.47 kOhm carry the minimum load,
       and the 200 uA sink is gone. The folding sinks are 71.25/6 um from a
       diode of their own (``doc/failures/ldo_sink_noise.md``).
     - Rows ``regulator_phase_margin`` and ``regulator_gain_margin`` at every
       corner, both ends, en high and low. ``make check`` on b18b097 gave
       at least 61.9 deg (ss_hot, vctrl 0.25 V) and 14.45 dB (ss_cold,
       vctrl 0.675 V). Project row ``vgm_noise``.
   * - R7
     - pnoise took only the core's noise currents at f0. Frequency follows
       vgm, so the regulator's noise at vgm is frequency noise.
       ``signoff sim signoff/qosc.toml pnoise`` on 329a8d1 (the present
       pnoise with the old regulator) gives a vgm noise of 63.7 (ss_cold)
       to 79.8 (ss_hot) nV/sqrt(Hz) at 1 MHz without the DAC, a tuning
       term of -87.7 (ff_hot_low_vdd) to -89.2 dBc/Hz (ss_hot) and a total
       of -87.5 to -89.1 dBc/Hz, against a core term of -102.8 to
       -115.9 dBc/Hz.
     - high
     - pnoise prints ``pn_core_dbc_hz``, ``pn_fm_dbc_hz`` and their power
       sum ``pn_dbc_hz``, with K_vgm from two runs 5 mV of vctrl apart at
       each corner's 300 MHz point and S_vgm from .noise at vgm with the held
       core as load. The 2 kOhm at the vctrl pin is silent in
       ``vgm_noise_nv`` and its share, ``vgm_dac_noise_nv``, is added back
       from the gain between the pin and vgm. The regulator was made quiet
       (DR11).
     - Project rows ``vgm_noise`` (at most 25 nV/sqrt(Hz)) and
       ``phase_noise_corners`` (at most -94 dBc/Hz). ``make check`` on
       b18b097 gave 16.1 (ss_cold) to 20.8 nV/sqrt(Hz) (ss_hot) and
       -97.1 (ff_hot) to -99.0 dBc/Hz (ss_hot). Each pnoise run writes
       every .noise contribution at vgm to ``vgm_noise_contributions.txt``.
       At tt in that run both divider legs give 6.18 nV/sqrt(Hz) (body)
       and 1.62 (head) at vgm and the zero resistor 0.29 and 0.11, which is
       4kTR of 2.47 kOhm through the noise gain, so the kit's res_high_po
       makes noise here.
   * - R10
     - The clean-clone CI run took 1439 s. quad spent 3317 CPU-seconds and
       tune 1540, mostly in a fixed 0.5 us wait for vgm at 200 points a
       cycle, and the model fault reran the model bench at five corners.
     - medium
     - Benches wait 0.15 us after enable (vgm is within 0.01 mV of its final
       value 0.13 us after enable at tt) and run at 100 points a cycle. tune
       measures 30 cycles and starts its first run at 0.1 us. The model bench
       reads only its own range's capacitance along the path. quad, pnoise
       and the core bench start every corner from its own point, so each
       nominal run converges in one step.
     - The wall time of each configuration and the seconds of each bench are
       printed by ``make check`` and recorded in the README. ``bash .ci/run``
       on a clean clone of 401f0bb took 610 s with the main job (quad 862 s
       in 50 runs, tune 530 s, model 603 s, pnoise 366 s, qosc faults 212 s
       of wall time). With the power-down testbench, 411e8c5 took 737 s,
       and with every block drawn and the leaves' fingers merged, b159e50
       took 915 s (qosc 691 s, macro 84 s).
   * - R11
     - tune at fs, 1.62 V, 85 C, passives low (``fs_hot``), vctrl 0.25 V
       (vgm 0.494 V): the oscillation dies out after enable in both ranges.
       At fs, -40 C, passives high (``fs_cold``) it runs at 129.6 mV (hi 0)
       and 130.5 mV (hi 1) against 150 mV. At 85 C the pfets of every
       inverter, fast in the kit's fs, pull the outputs' trip point to 0.888
       of vgm, where they have 55 mV across them and run in triode, and
       their gds exceeds the cross-coupled pair's excess over the diode pair.
     - medium
     - None in the core, which is drawn and signed off. Both ranges give at
       least 150 mV at every skewed corner from vctrl 0.3 V, so the control
       range guaranteed at sf and fs is 0.3 to 0.675 V, and both bands lie
       inside it. A mend needs a cross-coupled pair about 1.5 times as wide
       (b about 1.6) with the bank resized, see
       ``doc/failures/skew_fs_bottom.md``. The datasheet states the
       guaranteed range.
     - ``make crossings`` holds sf_hot, sf_cold, fs_hot and fs_cold (tune,
       ldo_loop and pnoise). ``signoff sim review/crossings.toml tune
       --corner fs_hot --at hi=0,1 --at vctrl=0.275,0.3,0.325,0.35`` on the
       tree of a57c013 gives 157.5 mV (hi 0, 16.01 MHz) and 156.5 mV (hi 1,
       46.61 MHz) at 0.3 V and 37.5 mV (hi 0) at 0.275 V. The same with
       ``--corner fs_cold --at vctrl=0.275,0.3`` gives 199.3 and 200.3 mV at
       0.275 V. The operating point of the core alone is from
       ``review/core_bias.py``. With the power-down devices and the
       regulator's changes (ae3fe3e) 0.3 V gives 156.9 and 155.8 mV at
       fs_hot (Crossings, Skewed process).
   * - R12
     - ``make typical`` on a fresh clone stopped with "there is no file
       build/gds/tio_core.gds", because it built nothing.
     - medium
     - ``make typical`` depends on ``layout``, and ``.ci/run`` runs it on
       its clean checkout before ``make check``.
     - Every CI run.
   * - R13
     - tune at tt, hi 1, vctrl 0.5063 V gave 297.93, 300.06 and 301.07 MHz
       at vdd 1.62, 1.8 and 1.98 V, about 8.7 MHz/V, so a 1 mV supply tone
       moves the carrier by about 8.7 kHz.
     - medium
     - The shares were found with ``make pushing`` (``review/pushing.toml``),
       which steps the supply by 30 mV toward 1.8 V at each corner's 300 MHz
       point with every block's vdd pin on a source of its own and steps all
       but one block in turn. With the quiet regulator the share through vgm
       fell from 0.81 to 2.07 MHz/V (the same run with the old regulator) to 0.18 to
       0.51 MHz/V, because vgm now moves by only 0.27 to 0.63 mV per volt.
       Nearly all the rest comes through the followers. At the top of the
       integrator swing their current sources run out of headroom under vdd
       (26 mV at ss_cold, 249 mV at tt), so the follower gain falls and the
       part of its gate capacitance that it cancels loads the node. A higher
       supply moves that knee away and the frequency rises. Lifting only the
       followers' supply by 0.3 V cut their share from 8.09 to 1.13 MHz/V at
       tt. Wider followers or sources do not fit under 1.62 V. An AC-coupled
       follower gate with a bias that tracks vdd cut the total to 1.5 to
       3.7 MHz/V in trial runs with an ideal bias, but it lowers the lo level
       by about 0.28 V and adds a 3.5 MHz high-pass whose I/Q mismatch and
       settling are unchecked, so it is not built. No row limits pushing.
     - ``make pushing`` on 473201b: total 7.39 (tt), 10.20 (ss_cold), 13.64
       (ss_hot), 0.64 (ff_hot, step down from 1.98 V) and 9.83 MHz/V
       (ff_hot_low_vdd). Followers 8.09, 10.26, 13.49, 1.54 and 10.29 MHz/V,
       core's vdd pin -0.91 to 0, bias 0, and the shares add up to the total
       within 0.6 % except at ff_hot (4.8 % of 0.64 MHz/V). The regulator's
       supply rejection at 1 MHz is 20.5 to 22.1 dB (``psrr_db`` of pnoise),
       the same as before, because the loop gain at 1 MHz is held by the
       unchanged crossing. Ripple near 1 MHz therefore reaches the frequency
       through vgm at 57 to 68 MHz/V, which a chip's supply filtering must
       cover. pnoise prints ``pushing_mhz_v`` and ``pushing_vgm_mhz_v`` at
       every corner in CI. ``make pushing`` on 488545c, every block
       extracted: total 6.94, 9.99, 13.07, 0.46 and 9.35 MHz/V, followers
       7.75, 10.10, 12.93, 1.48 and 9.90 MHz/V, core -1.21 to -0.03, bias
       0.12 and 0.20 MHz/V at ff_hot and ff_hot_low_vdd (0 there on 473201b)
       and 0 elsewhere, and the shares add up within 0.6 % except at ff_hot, where they nearly cancel
       (25 % of 0.46 MHz/V). Supply rejection 20.6 to 22.3 dB.
   * - R8
     - No way to turn the source off. With en low at tt (hi 1, vctrl 0.46 V)
       it drew 4.27 mA on 05be41d, more than running, because the clamp
       fights the core's inverters.
     - medium
     - A pin ``pd``. The bias block makes pd_b and opens a series switch at
       the iref pin, and pulls the mirror gates to vss. The regulator pulls
       ildo to vdd, which stops every PMOS source fed from it, the pass gate
       to vdd and vgm to vss. The buffers pull their current-source gates to
       vdd and the four outputs to vss through identical 1 um switches. The
       core's enable is gated in the bias block (en and not pd), so the
       drawn core keeps its pins and its clamp holds ip whenever pd is high.
       The pass device had to move to L = 0.18 um, because at L = 0.15 um
       it alone leaked 13 uA at ff_hot (``doc/failures/ldo_pass_leakage.md``).
     - Project rows ``pd_current``, ``wake_time``, ``mode_frequency`` and
       ``mode_amplitude`` (bench ``pdown``) at every corner.
       ``make check`` on ebce6c2 gave 0.42 (ss_cold) to 2.33 uA (ff_hot), a
       wake of 0.68 to 0.89 us (ss_cold), and the restart within 0.002 % of
       frequency and 0.0002 % of amplitude of the fresh start. The misuse, pd released with en already high,
       ``signoff sim signoff/qosc.toml pdown --corner tt,ss_hot --at
       misuse=1`` on c46aede, starts at 300.37 MHz and 764.5 mV (tt) and
       300.39 MHz and 693.0 mV (ss_hot), the same as the fresh start.
       ldo_loop, run first at ss_cold, vctrl 0.675 V, gave 14.54 dB there
       with the switches alone (e8ced04), and at least 60.1 deg (ss_hot,
       vctrl 0.25 V) and 13.24 dB (ss_cold, vctrl 0.675 V) with the longer
       pass device (c46aede), against 61.9 deg and 14.45 dB before. With
       the minimum-load sink of R16 as well, ``make check`` on ebce6c2 gave
       at least 75.9 deg (ff_hot, vctrl 0.25 V) and 12.76 dB (ss_cold,
       vctrl 0.25 V), and the crossings at least 71.5 deg and 11.95 dB
       (ss_cold_high_vdd, vctrl 0.675 V).
   * - DR10
     - pd high at any corner with iref fed from vdd, as in every bench. With
       iref switched to vss the pin still draws 20 uA, twice the 10 uA row.
     - high
     - The switch at the iref pin is in series and opens in power-down. The
       pdown bench feeds iref from a PMOS mirror on a supply of its own and
       counts the pin's current with that of vdd.
     - Row ``pd_current`` at every corner (figures under R8). The pin's
       share is the mirror's leakage into an open switch.
   * - R14
     - The followers carry 88 to 99 % of the supply pushing at the 300 MHz
       point (7.4 MHz/V at tt, 13.6 at ss_hot), and the AC-coupled gate
       proposed against it would lose the signal at vctrl 0.25 V, where the
       amplitude row is bound and the low range runs at 1.58 MHz (tt) and
       34 kHz (ss, -40 C).
     - medium
     - The followers stay DC coupled, their clipping is the same on all four
       outputs, and the datasheet gives pushing at every corner. The four lo
       pulldowns of the power-down mode are identical 1 um switches, off
       while running (``doc/failures/lobuf_supply_pushing.md``).
     - pnoise prints ``pushing_mhz_v`` at every corner in CI. Before
       (05be41d) and after (``make check`` on ebce6c2): amplitude at
       ss_cold, vctrl 0.675 V 723.6 and 716.4 mV against 725.8 and 718.5 mV
       (low and high range), pushing 7.39, 10.20, 13.64, 0.64 and 9.83 MHz/V
       against 7.29, 8.44, 13.60, 0.48 and 9.73 MHz/V (tt, ss_cold, ss_hot,
       ff_hot, ff_hot_low_vdd).
   * - R15
     - The datasheet's noise table had a column only for the corners with a
       pnoise run folder, so a corner whose run was missing dropped out of
       the table instead of failing.
     - low
     - ``doc/datasheet.py`` reads the figures of pnoise and pdown for every
       corner of the configuration, in the lock's order, and fails with the
       name of a corner that has no run folder. A missing figure inside a
       folder still reads "not measured".
     - pytest ``test_missing_corner_fails`` on
       ``tests/cases/datasheet/missing_corner`` (pnoise and pdown without
       ff_hot_low_vdd), and the whole small datasheet with a column for each
       of the five corners.
   * - R16
     - Below the control range the regulator limit-cycled. With pd and en
       low, vctrl 0 V, ``make below-range`` on 36d55b5 gave a relaxation of
       131.2 mV peak to peak at 2.28 MHz at tt (264.3 mV at 1.62 MHz at
       ss_cold), the pass gate swinging from 1.370 to 1.772 V.
     - medium
     - Near zero output nothing loads vgm but the divider, so the pass
       device turns off and the first stage drives vgm through the Miller
       capacitor alone, a positive loop with a gain of about 3 at tt
       (``doc/failures/ldo_below_range.md``). A 100 uA sink on vgm from the
       bias mirror (nfet_01v8, 50 um by 2 um), still 0.66 to 1.28 mS in
       triode near 0 V, holds that loop under unity gain. It is off in
       power-down, because vbn is pulled to vss there. Moving the Miller
       capacitor to the fold node was tried first and left the loop unstable.
     - ``make below-range`` on ae3fe3e: vgm settles at every locked corner
       at vctrl 0, 0.05, 0.1 and 0.2 V, within 0.001 mV peak to peak over
       the last 10 us. At vctrl 0 V it sits at 0.14 (ss_cold) to 5.1 mV
       (ff_hot), and at 0.05 V and above within 3.1 mV of twice vctrl. The
       loop rows after it are under R8. ``make below-range`` on 488545c,
       every block extracted, gave the same: 0.14 to 5.16 mV at vctrl 0 V,
       within 3.06 mV from 0.05 V, at most 0.00002 mV peak to peak.
   * - R9
     - Only the core was drawn. The regulator, bias and buffers were
       schematic, so the macro could not be placed, and the regulator's
       matching and the pass device's IR drop were unchecked.
     - high
     - ``layout/ldo.py``, ``bias.py`` and ``lobuf.py`` draw the leaves on
       ``layout/devices.py`` and ``layout/passives.py``, and ``layout/qosc.py``
       joins them with straps. The regulator's input pair is a
       common-centroid quad, its sinks and cascode loads are interdigitated,
       and the divider legs are interleaved units between dummies. The bias
       mirror is one row of 5 um fingers with every centroid at its centre,
       and the four followers and current sources are split in halves in
       common centroid with lo and input routes of equal length. The pass
       device is one array, and its straps and the macro's vgm strap drop
       at most 2.24 mV from the drains to the core at the kit's maximum
       resistances (``doc/ldo_straps.md``). The leaves are simulated from
       Magic's extraction with each transistor's fingers merged
       (``doc/failures/extracted_leaves_run_time.md``).
     - ``signoff/ldo.toml`` (``ldo_phase_margin``), ``bias.toml``
       (``mirror_current``), ``lobuf.toml`` (``follower_gain``) and
       ``macro.toml`` (``macro_quadrature``), each with DRC in both decks,
       LVS and extraction, and the fault ``divider_leg_open`` (a divider
       leg left open, caught by LVS). ``make check`` on 32f4d41: phase
       margin at least 69.1 deg at the lightest load (ff_hot, vctrl 0.25 V),
       mirror error at most 4.29 % (ff_hot), follower gain at least 0.709
       (ss_cold), and the whole extracted macro at 0.0196 deg at 300 MHz, tt.
   * - DR12
     - A whole-circuit transient of the phase shifter through 64 codes at
       300 MHz is about 159,000 points at about 6 ms a point, 14 to 16
       minutes a run and 150 CPU-minutes at five corners and two
       frequencies, against 5 minutes of CI.
     - medium
     - The block bench (``qosc/vps_bench.py``) runs the phase shifter alone
       at each corner and frequency through 16 codes in one transient, the
       octant codes and the codes beside each sign change, with the selects
       that the logic itself gives in Icarus. The model ``model/vps.va`` is
       fitted from the four axis codes of that run and gives all 64 codes.
       One whole-circuit run at tt steps the source, the phase shifter and
       the logic (through d_cosim) through four codes, one in each quadrant.
     - Rows of ``signoff/vps.toml``: ``vps_model_agreement`` (at most
       0.2578 deg, ss_cold, 300 MHz, against 0.5 deg), the transistor and
       model rows at every corner, ``cosim_phase_error`` (0.054 deg). The
       whole configuration took 204 s with its two faults (``signoff run
       signoff/vps.toml`` on fdbd1c6), the bench ``vps`` 605 CPU-seconds in
       10 runs and the whole-circuit run 85.
   * - DR13
     - With every leaf drawn, the wire estimates between blocks (8 fF on each
       core output, 20 fF on each lo output, 16 fF on vgm) would have left
       the corner rows with no wiring between blocks.
     - low
     - ``make strap-loads`` extracts the macro and each block and writes the
       difference on each net between blocks into ``cells/qosc.spice``: 10.42
       to 10.44 fF on ip, in, qp and qn and 11.69 fF on vgm (f109ec1). The
       20 fF from the lo pins to the mixer lie outside the macro, so they
       moved into the mixer load as an estimate.
     - Every row of ``signoff/qosc.toml`` at five corners on the extracted
       blocks with the strap loads. ``make check`` on 32f4d41: amplitude at
       least 170.21 mV (ff_hot_low_vdd, high range, vctrl 0.25 V), high
       range top 429.29 MHz (ss_hot), phase error at most 0.80 deg over 20
       samples and 0.022 deg on nominal devices (ff_hot, 300 MHz), and every
       locked row met. ldo_loop at the ten crossings and skewed corners
       (``signoff sim review/crossings.toml ldo_loop`` on 614a78a) gave at
       least 67.3 deg (ss_hot_rc_low) and 11.08 dB (fs_cold), both at vctrl
       0.25 V. The crossings tables below are from the schematic leaves.
   * - R17
     - The series switch at the iref pin was an nfet gated by pdb. At
       ss_cold its source sits one diode above vss, so it had 0.85 V of gate
       drive against a threshold of 0.90 V, and the ideal 20 uA source of
       every bench lifted the pin to 2.92 V on a 1.62 V supply. Held at vdd
       less 0.2 V the pin took 13.0 uA.
     - high
     - A pfet_01v8 of the same size gated by pd, its n-well on vdd
       (``doc/failures/bias_iref_switch_ss_cold.md``). The bias testbench
       fails a run whose pin leaves the reference less than 0.3 V.
     - Row ``mirror_current`` of ``signoff/bias.toml``. On b182392 the pin
       sits at 0.86 to 1.15 V (ss_cold), at least 0.47 V under vdd.
   * - R18
     - The core's vgm risers (1 um of met3, four via2 and four via3 a side)
       and its met4 arm (1 um) were under the kit's DC limits at 90 C for the
       clamped core's current, about 3.4 mA a transconductor (9.16 mA in all
       with en low at ff_hot, vctrl 0.675 V, against 5.88 mA running).
     - medium
     - Risers and arm 3 um wide, 14 via2 and 49 via3 a side, a margin of
       about 2 (``doc/failures/core_vgm_riser_current.md``). No signoff check
       judges currents, so the figures are hand computations from the kit's
       technology LEF.
     - ``signoff/tio_core.toml`` passed with the wider risers on f109ec1,
       and ``doc/ldo_straps.md`` gives the path from the pass device.
   * - R19
     - The first gain row of the buffers asked 0.78 at the source's 300 MHz
       drive. At 1.62 V and ss the current sources leave saturation over that
       swing, and the schematic itself gave 0.714 (ss_cold).
     - low
     - The row asks the amplitude margin of the locked row (150 of 170 mV)
       applied to the schematic's least gain at the same drive, at least
       0.63, so the drawing may cost the followers no more than that margin
       (``doc/failures/lobuf_gain_ss_headroom.md``). The circuit is
       unchanged. The amplitude row itself binds at vctrl 0.25 V, where the
       followers give 0.88.
     - Row ``follower_gain`` of ``signoff/lobuf.toml``: the extracted
       buffers lose at most 0.5 % of the schematic's gain (tt, ``signoff run signoff/lobuf.toml`` on 855b31d).
   * - R20
     - The phase shifter's bench drives 150 mV, the source's least
       amplitude, but the source gives several hundred mV at the 300 MHz
       point (339 to 375 mV at ps in the whole-circuit run at tt). At 800 mV
       the pairs switch fully and the output swing takes them near the edge
       of saturation, so the units no longer add linearly. The transistors
       still hold 0.216 to 0.237 deg of phase error and 0.36 dB of flatness,
       but the model, fitted at the same drive, departs by 0.43 (ff_hot_low_vdd),
       0.66 (tt) and 0.83 deg (ss_cold) from the transistors.
     - low
     - The model is a fit at one drive and is used only at the drive of its
       fit. Its rows and its agreement row are judged at 150 mV, and the
       datasheet states that its figures hold at that drive. The circuit is
       unchanged. Since R25 the sum stays linear at 1 V, the model is fitted
       at each drive of the bench, and its rows are judged at 150 mV and
       1 V.
     - ``signoff sim signoff/vps.toml vps --corner ss_cold,ff_hot_low_vdd,tt
       --at freq_mhz=300 --at drive_mv=800`` on 8ced96a: least amplitude
       284.7 mV (ff_hot_low_vdd), settling 0.028 deg, input load 156.9 to
       159.1 fF.
   * - R21
     - The power-down bench started the source from the typical point and
       measured stretches sized for 300 MHz. At sf, -40 C, 1.62 V the
       source runs at 206 MHz there, so the bench stopped with 27 rising
       crossings of I where it needed 32, and the four power-down rows went
       unmeasured.
     - medium
     - The bench takes the frequency from ten cycles of its fresh start and
       lengthens both measured stretches when either would hold fewer than
       34 cycles (``doc/failures/pdown_skewed_window.md``). The locked
       corners run near 293 MHz and keep their first run.
     - ``make crossings`` runs pdown at sf and fs. ``signoff sim
       review/crossings.toml pdown --corner sf_hot,sf_cold,fs_hot,fs_cold``
       on 347e08e: sf_cold at 205.9 MHz with the stretches 1.456 times
       longer, at most 4.91 uA with pd high (fs_hot) and a wake of at most
       0.733 us.
   * - R22
     - The whole-circuit run with the logic ran at tt only, and the logic's
       outputs reached the selects through ideal bridges.
     - medium
     - The run is made at every corner from the corner's start point, and
       each select and sign passes through the kit's
       sky130_fd_sc_hd__clkdlybuf4s15_1, the cell that the stock flow puts
       on every output port of phase_ctrl, on vdd_d. Passive mixers on ps
       and on lo_i give the phase that the mixer applies.
     - Rows ``cosim_phase_error``, ``cosim_mixer_phase_error`` and
       ``cosim_amplitude`` of ``signoff/vps.toml`` at five corners:
       peak phase error at
       most 0.823 deg (tt), through the mixer at most 0.864 deg (ss_cold),
       least amplitude 782.4 mV (ff_hot_low_vdd), from ``signoff run signoff/vps.toml`` on 37d13f1.
   * - R23
     - The phase shifter was judged at 75 and 300 MHz only and with nominal
       devices, although the source covers 50 to 400 MHz and the weights
       are a matching circuit.
     - medium
     - Every row of the phase shifter's bench at 50 and 400 MHz as well,
       there through the eight octant codes, and 20 fixed-seed mismatch
       samples at tt, 300 MHz, 150 mV through the octant codes. The first
       mismatch run held ps at one rail in 13 of 20 samples, which the
       AC-coupled limiter mends (``doc/failures/vps_limiter_offset_mismatch.md``).
     - Rows of ``signoff/vps.toml`` at 50, 75, 300 and 400 MHz, and
       ``vps_mismatch_mixer_phase_error`` and
       ``vps_mismatch_amplitude_flatness``: at 50 and 400 MHz at most 1.206 deg
       through the mixer (ss_cold, 400 MHz, 150 mV), 0.265 deg of the
       fundamental, 0.117 dB of flatness and at least 164.2 mV
       (ff_hot_low_vdd, 50 MHz, 150 mV). Over mismatch at most 0.431 deg
       through the mixer (sample 11) and 0.042 dB (sample 5). Both from
       ``signoff run signoff/vps.toml`` on 37d13f1.
   * - R24
     - The locked quadrature rows sit at 75 and 300 MHz, while at the
       bottom of the low band the transconductors run further into weak
       inversion and match less well.
     - low
     - ``make mismatch`` records quad at the centre and both ends of each
       range (50, 75, 100, 200, 300 and 400 MHz) with the same 100 seeds,
       and the datasheet gives the worst over both bands with its run.
     - ``doc/records/mismatch.csv``: the worst phase error of 600
       samples is 0.984 deg at 50 MHz (sample 17) against 0.798 deg at
       75 MHz, and the worst amplitude imbalance 1.41 % at 50 MHz (sample
       100), both within the locked limits of 1.5 deg and 3 % (``make
       mismatch`` on cd8d624).
   * - R25
     - The phase shifter was judged by the fundamental of ps. At the
       source's real drive the input pairs limited, ps became the sum of two
       clipped waves, and a passive mixer on ps applied a phase up to
       4.84 deg from the code at tt, 300 MHz, 700 mV, while the fundamental
       stayed within 0.36 deg.
     - high
     - The bench measures the phase through two single-balanced passive
       mixers on ps, each switching an RF tone at the LO frequency, at 150 mV
       and 1 V driven. The sum is kept linear by attenuating each input
       about ten times at its coupling capacitor, and five limiter stages
       after it give the mixer a large, square-edged LO at every code
       (``doc/failures/vps_mixer_phase_limiting.md``). The model is fitted
       at each drive and its agreement row is judged at both.
     - Rows ``vps_mixer_phase_error`` and ``vps_model_agreement`` of
       ``signoff/vps.toml`` at every corner, frequency and drive: at most
       1.328 deg through the mixer at 150 mV (ff_hot_low_vdd, 300 MHz) and
       0.925 deg at 1 V (ss_cold, 300 MHz), the fundamental at most
       0.408 deg, the model's agreement at most 0.490 deg (ss_cold, 75 MHz,
       1 V), from ``signoff run signoff/vps.toml`` on 37d13f1.
   * - DR14
     - With pd high the phase shifter's gate-bias divider stayed across the
       supply and drew 15 to 24 uA.
     - high
     - A pfet gated by pd cuts the divider at its top, and vb is pulled to
       vss. The tails' gate line is pulled to vss, the iref_ps pin is opened
       by a pfet gated by pd, and the limiter's tails share that gate line.
     - Row ``vps_pd_current`` of ``signoff/vps.toml`` (vdd, vdd_d and
       iref_ps together, iref_ps from a PMOS mirror, the selects holding
       the code with the most of them high): at most 3.48 uA (ff_hot) at the five
       corners, from ``signoff run signoff/vps.toml`` on 37d13f1.
   * - DR15
     - With vdd at 1.98 V and vdd_d at 1.62 V, a select high from the logic
       left 0.36 V on the pfet of an inverter on vdd, and up to 45 selects
       are high at once.
     - high
     - The select inverters and sign buffers inside vps run from the pin
       vdd_d, the logic's supply.
     - The pdown bench with vdd and vdd_d at opposite ends, both ways, at
       ff_hot, ss_hot and ss_cold (``signoff sim
       review/vps_pdown_crossings.toml pdown``, part of ``make
       crossings``): at most 2.64 uA (ff_hot, vdd 1.62 V,
       vdd_d 1.98 V) and 2.60 uA the other way round, on 92a8a16.
   * - DR17
     - With pd high and the tails off, no current flowed in the loads, so
       ps_p and ps_n rose to vdd and turned the mixer switches on ps fully
       on.
     - medium
     - One pfet gated by pd feeds every load resistor of the sum and the
       limiter, and identical nfet pulldowns hold ps_p and ps_n at vss. The
       rows at 400 MHz are judged with them.
     - Row ``vps_pd_output_low`` (ps at most 100 mV with pd high) and the
       wake rows ``vps_wake_phase`` and ``vps_wake_amplitude``: ps at most
       0.49 mV with pd high (ff_hot), and 5 us after pd falls the phase
       within 0.033 deg and the amplitude within 0.0073 dB of the settled
       code at every corner, from ``signoff run signoff/vps.toml`` on 37d13f1.
   * - DR18
     - Band ends at five corners, 20 mismatch samples and the whole circuit
       at every corner would have taken a clean run past its time.
     - medium
     - The band ends and the mismatch samples step through the octant codes
       only, mismatch is at 300 MHz only, and ``make check`` runs
       ``signoff/vps.toml`` beside the other configurations on half of the
       cores. The whole-circuit run with the planted Q-sign fault is made at
       tt alone.
     - The time of each configuration and the CPU-seconds of each bench in
       the README. Not met: the clean-clone runs on 62b439b (five cores for
       the phase shifter, three for the others) and 1420d1a (four each) were
       green but took 1860 s and 1749 s against 1500 s, because the whole
       run needs about 10,400 CPU-seconds. It is listed in
       ``signoff/pending``.

Crossings
---------

The locked corners hold slow at 1.62 V and fast at 85 C with the passives
following the transistors. We also ran the crossings that the specification's
ranges allow: slow at 1.98 V, fast at -40 C, and the passives against the
transistors (ss with res and cap low, ff with res and cap high). They are
listed in ``review/crossings.toml``, which includes ``signoff/qosc.toml`` and
adds only its own corners, so CI never runs them. ``make crossings`` runs tune
at both ends of both ranges (core and buffers) and ldo_loop at both ends of
the control range (regulator and bias) at each of them, and pnoise at the
skewed corners below. The figures below are from

.. code-block:: sh

   make crossings CROSSINGS_JOBS=6

on 488545c, with every block simulated from its extracted layout (the
regulator, bias and buffers with their fingers merged) and the strap loads of
the macro. The target exits with an error, because tune finds no oscillation
at fs_hot, vctrl 0.25 V (R11). With the regulator, bias and buffers on their
schematics (ae3fe3e) the high-range tops were about 2.5 % higher, the
low-range tops about 1 % higher, the phase margins 3.4 to 5.3 deg higher and
the gain margins 0.3 to 1.1 dB higher.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, vdd, temp, res and cap
     - High range top / bottom (MHz)
     - Low range top / bottom (MHz)
     - Ratio of tops
     - Least amplitude (mV)
     - Phase / gain margin (deg, dB)
     - ibuf (V)
   * - ss_cold_rc_low
     - ss, 1.62 V, -40 C, low
     - 521.0 / 0.127
     - 182.5 / 0.042
     - 2.85
     - 324.9
     - 73.9 / 13.0
     - 0.603
   * - ss_hot_rc_low
     - ss, 1.62 V, 85 C, low
     - 465.4 / 6.95
     - 168.9 / 2.39
     - 2.76
     - 301.3
     - 67.3 / 13.9
     - 0.728
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C, high
     - 483.3 / 0.118
     - 145.4 / 0.034
     - 3.32
     - 337.0
     - 80.5 / 11.22
     - 0.959
   * - ff_hot_rc_high
     - ff, 1.98 V, 85 C, high
     - 568.6 / 26.26
     - 179.3 / 7.74
     - 3.17
     - 174.2
     - 80.0 / 14.3
     - 1.226
   * - ff_hot_low_vdd_rc_high
     - ff, 1.62 V, 85 C, high
     - 562.8 / 26.22
     - 178.7 / 7.72
     - 3.15
     - 169.9
     - 80.2 / 14.5
     - 0.870
   * - ff_cold_low_vdd
     - ff, 1.62 V, -40 C, low
     - 725.2 / 2.16
     - 258.6 / 0.711
     - 2.80
     - 255.5
     - 73.4 / 12.9
     - 0.746

Tops are at vctrl 0.675 V and bottoms at 0.25 V. Margins are the worse of en
high and en low and of both ends, and ibuf is the bias mirror's drain at the
operating point (printed by ldo_loop). Every block works at every crossing
and every row of tune and ldo_loop is met there, so nothing was mended. The
least amplitude is at the bottom of the range at fast, hot and 1.62 V, as at
ff_hot_low_vdd, the least phase margin at ss_hot_rc_low, vctrl 0.25 V, and
the least gain margin at ss_cold_high_vdd, vctrl 0.25 V (11.84 dB at
0.675 V). The highest power is 14.4 mW (ff_hot_rc_high, top of the high
range), which no row limits away from tt. The low range reaches its highest
top, 258.6 MHz, at ff_cold_low_vdd, where ``review/switch_ron.py ff_cold_low_vdd`` gives an
R_on of 4.8 ohm, so R_on omega C is 0.011 against 1.42 pF.

The extracted core is much slower in the high range than the schematic. The
same crossings run on the schematic core before the layout existed
(``signoff sim review/crossings.toml tune --corner
ss_cold_rc_low,ss_hot_rc_low,ss_cold_high_vdd,ff_hot_rc_high,ff_hot_low_vdd_rc_high,ff_cold_low_vdd
--at hi=0,1 --at vctrl=0.25,0.675``) gave high-range tops of 614.8 MHz at ss_hot_rc_low
and 976.3 MHz at ff_cold_low_vdd, and ratios of 3.42 to 4.18. In the drawn
core each switched bottom-plate node carries about 116 fF to vss (the sixteen
met3 plates and their wiring), which the transmission gate puts on the output
in the high range, and each output gains about 85 fF of its own. The low
range, where the switch grounds the bottom plates, moves by only 5 %.

Skewed process
~~~~~~~~~~~~~~

The kit's sf and fs move the nfet and the pfet apart. In its fs the lvt nfet
is slow and the lvt pfet fast (``parameters_fet_fs.spice``), and sf is the
reverse. We run both at 1.62 V, hot with the passives low and cold with them
high (``sf_hot``, ``sf_cold``, ``fs_hot``, ``fs_cold`` in
``review/crossings.toml``). Both keep the typical oxide, so
``benches/start_points.spice`` reads them as tt and every bench starts from
the typical point. The figures are from the same ``make crossings`` run on
488545c, with every block from its extracted layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, vdd, temp, res and cap
     - High range top / bottom (MHz)
     - Low range top / bottom (MHz)
     - Ratio of tops
     - Least amplitude (mV)
     - Phase / gain margin (deg, dB)
     - ibuf (V)
   * - sf_hot
     - sf, 1.62 V, 85 C, low
     - 509.6 / 13.88
     - 182.1 / 4.69
     - 2.80
     - 393.7
     - 68.3 / 14.4
     - 0.688
   * - sf_cold
     - sf, 1.62 V, -40 C, high
     - 508.8 / 0.257
     - 151.7 / 0.072
     - 3.35
     - 368.2
     - 82.7 / 12.2
     - 0.560
   * - fs_hot
     - fs, 1.62 V, 85 C, low
     - 543.4 / none
     - 202.5 / none
     - 2.68
     - none at vctrl 0.25 V, 758.6 at 0.675 V
     - 73.7 / 16.6
     - 0.907
   * - fs_cold
     - fs, 1.62 V, -40 C, high
     - 605.5 / 0.589
     - 189.5 / 0.170
     - 3.20
     - 129.3
     - 80.3 / 11.08
     - 0.785

The oscillation dies out at fs_hot, vctrl 0.25 V in both ranges, and fs_cold
runs there under the 150 mV of the amplitude row (R11,
``doc/failures/skew_fs_bottom.md``). Every other figure of tune and ldo_loop
is met. Both ranges give at least 150 mV at every skewed corner from vctrl
0.3 V (``signoff sim review/crossings.toml tune --corner
sf_hot,sf_cold,fs_hot,fs_cold --at hi=0,1 --at vctrl=0.3`` on 488545c:
156.9 and 156.0 mV at fs_hot, 277.1 and 277.4 mV at fs_cold, at least
456.8 mV at sf), where the bottoms are at most 15.8 MHz (low range) and
45.3 MHz (high range, both at fs_hot), so the bands are covered between 0.3
and 0.675 V. On ae3fe3e, with the leaves on their schematics, the same
points gave 156.9 and 155.8 mV at fs_hot. Before the power-down devices, the pass device change and the
sink (9413b6c and a57c013), the same points gave 157.5 and 156.5 mV at
fs_hot and fs_cold ran at 129.6 and 130.5 mV at vctrl 0.25 V, against 129.3
and 130.2 mV on ae3fe3e, so the changes moved the amplitude there by less
than 1 mV. The highest power is 11.0 mW (fs_cold, top of the high range).
sf_cold leaves the bias mirror's drain at 0.560 V, lower than the 0.603 V of
ss_cold_rc_low.

pnoise at the skewed corners is the last part of the same run. Its first run
is judged before it counts. sf_cold needed a window twice as
long to show ten cycles, and sf_hot, sf_cold and fs_hot took one secant step
from the typical start point.

.. list-table::
   :header-rows: 1

   * - Corner
     - First run (MHz at vctrl 0.5063 V)
     - f0 (MHz, vctrl V)
     - Phase noise, core / tuning / total (dBc/Hz)
     - K_vgm (MHz/V)
     - vgm noise (nV/sqrt(Hz))
     - Pushing, total / through vgm (MHz/V)
   * - sf_hot
     - 282.0
     - 296.1, 0.5166
     - -105.3 / -98.71 / -97.85
     - 687.4
     - 20.35
     - 13.99 / 0.27
   * - sf_cold
     - 205.8
     - 318.0, 0.5691
     - -109.9 / -98.11 / -97.83
     - 914.4
     - 16.36
     - 11.17 / 0.94
   * - fs_hot
     - 311.0
     - 302.4, 0.5003
     - -104.5 / -98.38 / -97.43
     - 713.1
     - 20.38
     - 12.27 / 0.28
   * - fs_cold
     - 295.5
     - 295.5, 0.5063
     - -109.8 / -98.22 / -97.93
     - 922.3
     - 15.90
     - 12.04 / 0.22

Every corner meets ``vgm_noise`` and ``phase_noise_corners``. The step uses
6 per volt of vctrl in ln f, so at sf_cold, where the slope is about 7, it
lands 6 % above 300 MHz. The core term is scaled to 300 MHz, but the tuning
term is taken with K_vgm at f0. At tt the bench takes no extra run and gives
the same figures as before the change (-98.088 dBc/Hz, 793.54 MHz/V,
18.012 nV/sqrt(Hz), ``signoff sim signoff/qosc.toml pnoise --corner tt`` on
9413b6c and on dbd03da).

Phase shifter at the crossings
------------------------------

The phase shifter's bench ran once at the six crossings and the four skewed
corners, at 75 and 300 MHz (``signoff sim review/vps_crossings.toml vps`` on
the circuit of a8dea24, part of ``make crossings``). Every row of
``signoff/vps.toml`` that the bench gives held at every point. These figures are
from that earlier circuit, before the attenuated sum and the limiter (R25).
The present circuit has not been run at the crossings. ``make crossings``
runs it there, at every frequency and drive of the bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
   * - ``vps_phase_error``
     - 0.431 deg
     - fs_cold, 300 MHz
   * - ``vps_amplitude_flatness``
     - 0.348 dB
     - fs_cold, 300 MHz
   * - ``vps_amplitude``
     - 179.6 mV
     - fs_hot, 300 MHz
   * - ``vps_settling``
     - 0.024 deg
     - fs_hot, 300 MHz
   * - ``vps_power``
     - 3.97 mW
     - ss_cold_high_vdd
   * - ``vps_input_load``
     - 171.8 fF
     - fs_cold, 75 MHz
   * - ``vps_model_phase_error``
     - 0.348 deg
     - ss_cold_high_vdd, 300 MHz
   * - ``vps_model_agreement``
     - 0.385 deg
     - fs_cold, 300 MHz

The model agrees least at the cold points, where the pairs' gm is highest
and the output swing largest at the same drive, which is the effect of R20
at a smaller scale.
