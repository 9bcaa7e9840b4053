# Compensation zero in the right half-plane at light load

With the input pair at four times its former gm, the Miller capacitor and its series resistor were scaled by that gm to 7.8 pF and 0.62 kOhm. At ss_hot, vctrl 0.25 V, the phase margin fell to 55 degrees and the gain margin to 12.4 dB (69 degrees and 16.8 dB before), and the loop crossed unity at only 5.0 MHz at ss_hot, vctrl 0.675 V. The 200 uA minimum load had been removed, so at the lightest load the pass device carries only the divider's 90 uA and its 1/gm is 0.56 to 0.86 kOhm. The resistor was below that, and the zero moved into the right half-plane.

Fix: the resistor is sized against the pass device's 1/gm at the lightest load, not against the pair's gm. With 1.26 kOhm (res_high_po 2 um by 6.5 um) and 6.05 pF the worst margins are 61.9 degrees (ss_hot, vctrl 0.25 V) and 14.5 dB (ss_cold, vctrl 0.675 V), and the crossing stays at 6.7 to 12.1 MHz.
