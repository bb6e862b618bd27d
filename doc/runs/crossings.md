# Crossings: each block's shortest bench outside the sign-off corners

Made by `make crossings` (`python3 -m kiestep.crossings`) on 2026-12-23 at commit 09cb2bd, from the schematic netlists. For each pair of transistor and passive corners (res, cap and hbt together) it ran

```
signoff sim build/crossings/sweep.toml stb startup brownout comp steer ratio --corner ss_wcs --at vdd=1.08,1.32 --at temp=-40,105
```

where `build/crossings/sweep.toml` holds the four corners ss_wcs, ss_bcs, ff_wcs and ff_bcs with the library and simulator settings of `signoff/kiestep.toml`. The ratio figure is the nominal sample (no mismatch). A figure marked miss is outside its bound, and one marked close lies within 5% of the bound's span from it.

| process | passives | temp (C) | vdd (V) | pm (deg) | start (uA) | VDDA - VCAS (V) | after dip (uA) | recovery (us) | t_dec (ns) | comp (uA) | bus (mV) | q_pair (fC) | t_on_err (ps) | CLK to I (ns) | trim step min | ratio (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | wcs | -40 | 1.08 | 62.78 | 5.253 | 0.7101 | 5.253 | 0.8209 | 1.648 | 18.24 | 2.741 | 0.127 | 18.46 | 0.8082 | 0.992 | 0.006508 |
| ss | wcs | -40 | 1.32 | 56.51 (close) | 6.025 | 0.7411 | 6.025 | 0.8004 | 0.8565 | 20.35 | 3.41 | -0.04564 | 0.9458 | 0.7255 | 0.9919 | 0.002101 |
| ss | wcs | 105 | 1.08 | 77.49 | 10.29 | 0.818 (miss) | 10.29 | 0.7957 | 1.807 | 19.03 | 2.943 | 0.04411 | 9.933 | 0.8273 | 0.9429 | 0.04547 |
| ss | wcs | 105 | 1.32 | 73.3 | 11.53 | 0.863 (miss) | 11.53 | 0.7852 | 1.087 | 20.84 | 3.665 | 0.007814 | 4.926 | 0.7482 | 0.992 | 0.03452 |
| ss | bcs | -40 | 1.08 | 68.84 | 6.787 | 0.7091 | 6.787 | 0.8261 | 1.52 | 18.35 | 2.731 | 0.1124 | 18.1 | 0.8077 | 0.992 | 0.006504 |
| ss | bcs | -40 | 1.32 | 63.74 | 7.804 | 0.7383 | 7.804 | 0.8086 | 0.8271 | 20.48 | 3.399 | -0.0311 | 2.011 | 0.7252 | 0.9919 | 0.002096 |
| ss | bcs | 105 | 1.08 | 76.33 | 13.19 | 0.8228 (miss) | 13.19 | 0.8048 | 1.675 | 19.15 | 2.931 | 0.03591 | 9.276 | 0.8271 | 0.9429 | 0.04546 |
| ss | bcs | 105 | 1.32 | 74.17 | 14.81 | 0.8678 (miss) | 14.81 | 0.7904 | 1.045 | 20.96 | 3.653 | 0.007661 | 4.613 | 0.7479 | 0.992 | 0.03452 |
| ff | wcs | -40 | 1.08 | 58.46 | 6.135 | 0.6481 (miss) | 6.135 | 0.7538 | 1.009 | 19.72 | 3.317 | -0.02743 | 1.301 | 0.716 | 0.9854 | 0.002961 |
| ff | wcs | -40 | 1.32 | 53.89 (miss) | 6.832 | 0.6752 (miss) | 6.832 | 0.7436 | 0.6542 | 22.04 | 4.15 | -0.1224 | -7.411 | 0.6899 | 0.9935 | 0.001933 |
| ff | wcs | 105 | 1.08 | 73.51 | 11.57 | 0.7559 | 11.57 | 0.7266 | 1.233 | 20.6 | 3.765 | -0.1534 | -10.03 | 0.7371 | 0.9299 | 0.03855 |
| ff | wcs | 105 | 1.32 | 69.37 | 12.67 | 0.7931 | 12.67 | 0.7288 | 0.8711 | 22.64 | 4.741 | -0.1193 | -7.987 | 0.7076 | 0.9874 | 0.04205 |
| ff | bcs | -40 | 1.08 | 64.92 | 7.865 | 0.6426 (miss) | 7.865 | 0.764 | 0.9309 | 19.82 | 3.305 | -0.02707 | 1.429 | 0.7156 | 0.9854 | 0.002955 |
| ff | bcs | -40 | 1.32 | 61.41 | 8.779 | 0.6679 (miss) | 8.779 | 0.7553 | 0.6408 | 22.21 | 4.136 | -0.1133 | -6.882 | 0.6894 | 0.9935 | 0.001931 |
| ff | bcs | 105 | 1.08 | 73.65 | 14.72 | 0.7557 | 14.72 | 0.7349 | 1.143 | 20.68 | 3.748 | -0.1446 | -9.521 | 0.7361 | 0.9299 | 0.03854 |
| ff | bcs | 105 | 1.32 | 71.54 | 16.15 | 0.7922 | 16.15 | 0.7361 | 0.8357 | 22.77 | 4.721 | -0.1145 | -7.698 | 0.7069 | 0.9874 | 0.04207 |

| crossing | figure | value | verdict | bound |
|---|---|---|---|---|
| ss wcs, -40 C, 1.32 V | stb.pm_deg | 56.51 | close | row pm |
| ss wcs, 105 C, 1.08 V | startup.vcas_drop_v | 0.818 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ss wcs, 105 C, 1.32 V | startup.vcas_drop_v | 0.863 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ss bcs, 105 C, 1.08 V | startup.vcas_drop_v | 0.8228 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ss bcs, 105 C, 1.32 V | startup.vcas_drop_v | 0.8678 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ff wcs, -40 C, 1.08 V | startup.vcas_drop_v | 0.6481 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ff wcs, -40 C, 1.32 V | stb.pm_deg | 53.89 | miss | row pm |
| ff wcs, -40 C, 1.32 V | startup.vcas_drop_v | 0.6752 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ff bcs, -40 C, 1.08 V | startup.vcas_drop_v | 0.6426 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ff bcs, -40 C, 1.32 V | startup.vcas_drop_v | 0.6679 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |

## Notes

The cases that missed or came within 5 % of a bound are held as rows of
`signoff/crossings.toml`, with those crossings as its corners: `pm_crossing` (stb at ss_wcs and
ff_wcs, -40 C, 1.32 V) and `vcas_crossing` (startup at the eight crossings where VDDA - VCAS
left 0.75 +- 0.06 V). `signoff run signoff/crossings.toml` takes a few seconds and fails on both
rows as the design stands.

The phase margin is lowest cold at the high supply, where the integrator is fastest. Note that the
stb bench feeds the integrator a fixed 10 uA, while the bias block gives 6.8 uA (IBN1) at ff_wcs,
-40 C, 1.32 V.

VDDA - VCAS rises by about 0.75 mV/K at both processes, so the sign-off corners, which pair ss
with cold and ff with hot, hide the drift. We checked what the drift costs the source array by
running the ratio and steer benches with their VCAS source moved to the crossing's value (a
scratch copy of the decks, not committed). At ss_bcs, 105 C, 1.08 V a drop of 0.87 V instead of
0.75 V lowers the coarse current by 0.06 % and moves the nominal ratio error from 0.045 % to
0.081 %. At ff_bcs, -40 C, 1.08 V a drop of 0.64 V moves it from 0.003 % to 0.006 %.

The brownout bench restarts at all 16 crossings. At ss the core current falls to 0.03 uA during
the dip, and at ff the core still runs at 0.4 V (0.7 to 2.1 uA). The restart does not rely on the
start-up detector, because the PMOS diode node P is left near VSSA by the dip, so the mirror
conducts as soon as VDDA rises. Dips of 100 us at 0.4 V and dips to 0.3 .. 0.7 V with 10 ns and
10 us edges recovered too at ss_wcs and ss_bcs, -40 C (exploratory decks, not committed).
