# The whole-circuit run slowed by the XSPICE time-step rule

**Seen.** The first cut of `benches/vps_cosim.spice` (before 830ba0a, with the default trtol, the default solver and 100 points a cycle) took 151 s of one core for 0.41 us in `signoff sim signoff/vps.toml cosim --corner tt`. Coarser steps made it slower: 201 s at 50 points a cycle and 208 s at 25.

**Cause.** An XSPICE A device in the circuit makes ngspice lower trtol from 7 to 1 for every device ("Reducing trtol to 1 for xspice 'A' devices" in the log). The truncation-error limit then holds the step near 45 ps whatever the maximum step, and a coarser maximum step only adds rejected steps. The digital part here is slow control pins whose edges are already break points, so the tighter rule buys nothing.

**Fix.** The deck sets `xtrtol=7`, which keeps the trtol of the source's other transients, runs 50 points a cycle at 300 MHz and uses KLU. The runs below are that first deck, either through `signoff sim` or run by hand from the netlist that signoff wrote with only these settings changed. The reference has 200 points a cycle and trtol 1, and its worst error is 0.0554 deg. The last column gives the largest change of any code's error from it.

| Points a cycle | trtol | Solver | Run | CPU seconds | Time points | Change of a code's error |
|---|---|---|---|---|---|---|
| 200 | 1 | sparse | by hand | 294 | 25012 | reference |
| 100 | 1 | sparse | signoff sim | 151 | 12789 | 0.0004 deg |
| 100 | 7 | sparse | by hand | 149 | 12651 | 0.0004 deg |
| 50 | 1 | sparse | signoff sim | 201 | 9314 | 0.0058 deg |
| 25 | 1 | sparse | signoff sim | 208 | 9296 | 0.0093 deg |
| 50 | 7 | sparse | by hand | 96 | 6544 | 0.0050 deg |
| 50 | 7 | KLU | by hand | 87 | 6544 | 0.0050 deg |
| 25 | 7 | sparse | by hand | 94 | 4838 | 0.047 deg |

At 25 points a cycle with trtol 7 the step is again set by the error limit and the error moves ten times as far, so 50 points is the coarsest step we keep. The times were taken with up to three other simulations on the machine. `signoff sim signoff/vps.toml cosim --corner tt` on 830ba0a, with these settings, took 71 s of wall time and 69 s of one core, and the same run with `tests/faults/vps_q_sign.patch` applied took 68 s.
