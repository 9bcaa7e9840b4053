Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked cases by hand from the kit's model
files and ran no simulation. A second reading of the plan against the
specification added case R1. Each finding below is covered by a row of
``signoff/qosc.toml`` or by a run made once outside CI, whose result is given
with the command that made it. Figures are from the schematic at the corner
named.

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
     - Top sized at ss_cold by cutting bank capacitance. The fixed bank is
       0.42 pF a side, the whole high-range node about 0.73 pF.
     - Rows ``high_range_top``, ``low_range_top`` (tune). ``make review``
       runs ``signoff sim signoff/qosc.toml tune --corner ss_cold``,
       which gave the same figures as the last whole run:
       450.4 MHz (hi 1) and 113.1 MHz (hi 0).
   * - DR2
     - A switched part of four times the high-range capacitance gives a ratio
       of 5, and 4:1 on the MIM alone becomes 4.23 at cap high.
     - high
     - Switched part is three times the whole high-range node, parasitics
       included (2.2 pF a side).
     - Run once: ``signoff sim signoff/qosc.toml tune --corner tt`` gave
       533.9 and 142.3 MHz at vctrl 0.675 V, a ratio of 3.75 at
       typical, against 4.0 planned. At ss_cold (cap high) the ratio is 3.98.
       The low range still covers 50 to 100 MHz at every corner, so the
       switched part was left as it is for this cut.
   * - DR3
     - Lightest regulator load (ss_cold, res high, vctrl 0.25 V) is about
       5 uA, so the pass device is in weak inversion and the phase margin is
       15 to 20 degrees. Input pair short of headroom with its well at vdd.
     - high
     - A designed minimum load of about 200 uA on vgm from the bias mirror.
       Input pair's n-well on its common source.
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
     - tune lengthens its first run tenfold until two rising edges follow
       enable (up to 0.5 s), then runs 100 cycles at 200 points a cycle.
     - Rows ``low_range_bottom``, ``high_range_bottom``, ``amplitude``,
       ``startup`` at ss_cold. The run found 26.8 kHz (hi 0) there.
   * - DR6
     - With a = 0.3 and b = 0.4 the common-mode loop of the two integrators
       has a gain above one and latches.
     - medium
     - a = 0.35 and b = 1.05 (a + b = 1.4, b - a = 0.7).
     - Run once: ``make review`` kicks all four outputs with 200 uA for 2 ns
       while running (vgm from an ideal source, hi 1). The common mode moved
       by 70 mV (ss_cold, vgm 1.35 V), 74 mV (ss_cold, 0.9 V), 37 mV
       (ff_hot, 1.35 V) and 136 mV (ff_hot, 0.5 V), and returned to within
       0.3 mV in 40 cycles in each case, with the oscillation running on.
   * - DR7
     - Switch loss budgeted at 100 MHz, but the low range reaches far higher
       at ff_hot.
     - low
     - Switches sized at the real top of the low range: 8.2 ohm against
       2.2 pF keeps R_on omega C at 0.019 at 173 MHz, the low range's top at
       ff_hot. b - a = 0.7 leaves a wide excess over this loss.
     - Rows ``amplitude``, ``startup`` at ff_hot, hi 0.
   * - DR8
     - A gm with a tanh limit misses the rail-to-rail oscillator by tens of
       percent.
     - medium
     - The model describes each integrator by its large-signal output current
       over the whole swing at 5 to 7 values of vgm.
     - Row ``model_agreement``. The model is not built yet and stands in
       ``signoff/pending``.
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
