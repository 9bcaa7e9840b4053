# Sizing tables

`make tables` sweeps the kit's devices at tt, ss_cold and ff_hot and writes, for each corner, into `build/tables/CORNER/`:

| File | Contents |
|---|---|
| `nfet_lvt_l035.csv`, `pfet_lvt_l035.csv` | gm/ID table of the transconductor devices (L 0.35 um) at VDS 0.675 V |
| `pfet_lvt_l1.csv` | regulator input pair (L 1 um) at VDS 0.9 V |
| `nfet_l015.csv` | bank switch (nfet_01v8, L 0.15 um) at VDS 0.9 V |
| `inverter.csv` | unit inverter of the transconductor (nfet 16 um, pfet 20 um) at its trip point against its supply vgm |
| `summary.txt` | thresholds, their sum, the unit inverter's self-loaded frequency and the switch on resistance |

Per-width columns are per um of gate width. The inverter table gives gm = gmn + gmp at the trip point, the gate and drain capacitance (drain includes the junctions), and f_self = gm / (2 pi (C_gate + C_drain)), the frequency of an integrator loaded only by itself and one equal inverter.

## How the core is sized

The integrator runs at f = gm / (2 pi C) with C the whole node. With a + b = 1.4 the node holds 3.4 inverters of gate and drain besides the bank, the follower and the clamp, so a core with no bank runs at roughly 2/3.4 of the unit inverter's f_self, which is 3.96 GHz at ss_cold and vgm 1.35 V. The top of the range is therefore sized at ss_cold. The fixed bank was chosen so that the whole high-range node puts ss_cold at about 480 MHz, against 400 MHz required, and the threshold sum at ff_hot (about 0.57 V by the model's vth at VDS 0.675 V) keeps vgm 0.5 V near threshold, so the bottom of the range stays far under 200 MHz.

The unit inverter's width is set by matching, not speed: gm/ID near 6 at the 300 MHz point turns a threshold sigma of 1.4 mV (nfet 16 x 0.35 um) and 2.4 mV (pfet 20 x 0.35 um) into about 1.4 % of current.
