# VDDA - VCAS, attempt 3: a 1.5 x Vsg multiplier

Same row and method as attempt 1 (vcas_attempt_1.md). The generator became a Vsg multiplier (PMOS
W 4 um L 0.5 um with an rhigh gate divider, 1.5 x Vsg) over a mixed rppd and rhigh drop, with two
core units as its sink. The candidate is kept on the branch vcas-hold, not merged.

| figure | value |
|---|---|
| VDDA - VCAS at tt, -40 / 27 / 105 C | 0.750 / 0.758 / 0.754 V |
| VDDA - VCAS over the 16 crossings and three corners | 0.680 .. 0.823 V (row: 0.69 .. 0.81 V) |
| crossings still outside the row | four |
| coarse cascode margin at slow | 24 mV (94 mV with the present generator) |

The multiplier removes the drift with temperature but multiplies the PMOS threshold's process spread
by 1.5, so the ss and ff ends stay outside. Since the PMOS Vsg differs by 95 to 105 mV between ss and
ff at equal current density for every size tried, a generator of one PMOS Vsg plus resistors cannot
hold +-0.06 V. It was not merged because it cuts the cascode's margin at slow from 94 to 24 mV.
