# Drawn core slower than its bank budget in the high range

**Seen.** tune at ss_hot, hi 1, vctrl 0.675 V gave 556.8 MHz with the schematic core and 438.5 MHz with the extracted core (`signoff sim signoff/qosc.toml tune --corner ss_hot --at hi=1 --at vctrl=0.675`, and the same figure in the whole `signoff run signoff/qosc.toml`). The low range moved by only 5 %, so the ratio of the two ranges fell from 3.94 to 3.24.

**Cause.** The bank budget counted only the off switch's 90 fF on the high-range node. In the drawn array each switched bottom-plate node carries about 116 fF to vss (sixteen met3 plates, the bottom-node tracks, the shielded bus above the array and the switch's finger contacts). In the high range the transmission gate ties that node to the output through the switched MIM, so it loads the output. Each output also gains about 85 fF of array and bus wiring.

**Fix.** None was needed for the limits, because the top keeps 9.6 % over 400 MHz at the slowest corner and both ranges still span their limits. The budget now counts the bottom-plate wiring, and a redrawn array should shorten the bottom-node tracks before the bank is sized again.
