# Filter resistor ends left open by their met3 risers

**Seen.** The first drawing of the bias block failed the match (`signoff extract signoff/bias.toml`, before d2aaba8): "port vbn lacks 1 res_high_po end", with each end of the filter resistor on a net of its own and the schematic's irefi unmatched.

**Cause.** Each head of the resistor gets a via stack from met1 to met3, kept 0.1 um inside the head, and the met3 riser to the irefi track or the vbn spine was drawn from the head's outer edge. Riser and landing missed each other by 0.1 um, so both ends floated. The resistor alone, turned or not, extracted with both ends on its labels.

**Fix.** The risers start at the centre of the landing. The match then reported 14 devices and 10 ports.
