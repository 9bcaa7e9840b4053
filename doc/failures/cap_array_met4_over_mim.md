# vss met4 over the units loaded the bank's bottom nodes

**Seen.** The first array had a vss met4 sheet over the right half of every unit and the channel beside it, next to each column's 2.9 um top-plate stripe. Extraction (`signoff extract`, capacitance only) gave 178 to 182 fF from each switched bottom node to vss and 74.8 fF from each output to vss. A single unit extracted with and without a vss met4 sheet over it showed 2.3 fF from the bottom node to that sheet.

**Cause.** Magic extracts met4 over capm as met4 to the met3 bottom plate (about 0.1 fF/um2, the wiring capacitance that also appears from top to bottom plate). A vss sheet over the switched units therefore loads the bottom node, and in the high range that node hangs on the output through the switched units. The stripe's 0.5 um gaps to the wide sheet added sidewall capacitance to every output.

**Fix.** Each stripe is 1.6 um wide with one column of via3, and vss met4 is kept to a 1 um line in the middle of each channel, with pads only over dummy units. Bottom node to vss fell to 107 to 111 fF with the switches drawn, and each output to vss to 45.3 fF. The plate shields added later bring the bottom node to 116 fF.
