# Bottom plates of neighbouring bank columns coupled unevenly

**Seen.** The extracted array (2 fixed and 16 switched units a side, capacitance only, `signoff extract` on a configuration holding the array and a schematic of two cap_bank instances) gave 4.75 fF between the bottom nodes of neighbouring columns against 1.21 fF between nodes that never share a channel. The columns of in and qp are neighbours, those of in and qn are not, so bot_in coupled 3.5 fF more to bot_qp than to bot_qn. In the high range the transmission gate ties each bottom node to its output, so this is an uneven I-to-Q capacitance of about 3 fF on a node of about 0.7 pF, worth roughly 0.1 degree of fixed phase error.

**Cause.** Each channel held only met2 tracks and a met4 line. Nothing on met3 stood between the bottom plates and tabs of one column and those of the next, 2.9 um apart. Widening the channel to 5 um only brought the excess down to 2.0 fF.

**Fix.** A 0.3 um met3 vss shield runs down the middle of every channel, joined to the vss tabs of the column on its left, 1.5 um and 1.8 um from the two columns' capm (the rule asks 1.34 um). The channel grew from 3.2 to 3.6 um. The same extraction then gave 1.24 fF between every pair of bottom nodes, neighbours or not.
