# Crossings: each block's shortest bench outside the sign-off corners

Made by `make crossings` (`python3 -m kiestep.crossings`) on 2026-12-23 at commit 8a97944, from the schematic netlists. For each pair of transistor and passive corners (res, cap and hbt together) it ran

```
signoff sim build/crossings/sweep.toml stb startup brownout comp steer ratio vth --corner ss_wcs --at vdd=1.08,1.32 --at temp=-40,105
```

where `build/crossings/sweep.toml` holds the four corners ss_wcs, ss_bcs, ff_wcs and ff_bcs with the library and simulator settings of `signoff/kiestep.toml`. The ratio figure is the nominal sample (no mismatch). A figure marked miss is outside its bound, and one marked close lies within 5% of the bound's span from it.

| process | passives | temp (C) | vdd (V) | pm (deg) | start (uA) | VDDA - VCAS (V) | after dip (uA) | recovery (us) | t_dec (ns) | comp (uA) | bus (mV) | q_pair (fC) | t_on_err (ps) | CLK to I (ns) | trim step min | cascode margin (mV) | ratio (%) | VTH move (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | wcs | -40 | 1.08 | 74.26 | 5.253 | 0.7101 | 5.253 | 0.8209 | 1.884 | 16.67 | 3.922 | -0.1503 | -3.835 | 0.755 | 0.992 | 143.4 | -0.0001614 | 1.333 |
| ss | wcs | -40 | 1.32 | 68.77 | 6.025 | 0.7411 | 6.025 | 0.8004 | 1.045 | 19.08 | 4.983 | -0.2475 | -15.21 | 0.6674 | 0.9919 | 353.3 | 0.000131 | 1.48 |
| ss | wcs | 105 | 1.08 | 82.69 | 10.29 | 0.818 (miss) | 10.29 | 0.7957 | 2.134 | 17.36 | 4.073 | -0.09663 | -1.338 | 0.7487 | 0.9922 | 88.75 | 0.06359 | 2.009 |
| ss | wcs | 105 | 1.32 | 80.11 | 11.53 | 0.863 (miss) | 11.53 | 0.7852 | 1.347 | 19.64 | 5.173 | -0.1838 | -10.71 | 0.6752 | 0.9838 | 297 | 0.07695 | 2.233 |
| ss | bcs | -40 | 1.08 | 75.11 | 6.787 | 0.7091 | 6.787 | 0.8261 | 1.662 | 16.89 | 3.909 | -0.1372 | -2.882 | 0.7992 | 0.992 | 143.4 | -0.0001675 | 1.887 |
| ss | bcs | -40 | 1.32 | 71.72 | 7.804 | 0.7383 | 7.804 | 0.8086 | 0.9716 | 19.36 | 4.968 | -0.2154 | -12.54 | 0.7168 | 0.9919 | 353.3 | 0.0001311 | 2.099 |
| ss | bcs | 105 | 1.08 | 75.41 | 13.19 | 0.8228 (miss) | 13.19 | 0.8048 | 1.918 | 17.62 | 4.058 | -0.04338 | 3.027 | 0.7909 | 0.9922 | 88.76 | 0.06359 | 2.644 |
| ss | bcs | 105 | 1.32 | 74.45 | 14.81 | 0.8678 (miss) | 14.81 | 0.7904 | 1.255 | 19.96 | 5.157 | -0.1348 | -6.79 | 0.7257 | 0.9838 | 297 | 0.07695 | 3.037 |
| ff | wcs | -40 | 1.08 | 70.49 | 6.135 | 0.6481 (miss) | 6.135 | 0.7538 | 1.177 | 18.02 | 4.44 | -0.1875 | -11.63 | 0.6785 | 0.9936 | 140.3 | 0.002545 | 1.563 |
| ff | wcs | -40 | 1.32 | 66.6 | 6.832 | 0.6752 (miss) | 6.832 | 0.7436 | 0.7558 | 20.61 | 5.646 | -0.2699 | -19.25 | 0.6489 | 0.9854 | 350.3 | 0.003845 | 1.697 |
| ff | wcs | 105 | 1.08 | 79.69 | 11.57 | 0.7559 | 11.57 | 0.7266 | 1.476 | 18.87 | 4.986 | -0.1402 | -8.97 | 0.6728 | 0.9876 | 89.72 | 0.08271 | 3.062 |
| ff | wcs | 105 | 1.32 | 76.68 | 12.67 | 0.7931 | 12.67 | 0.7288 | 1.031 | 21.38 | 6.387 | -0.2863 | -21.41 | 0.6558 | 0.9875 | 298.2 | 0.1027 | 3.317 |
| ff | bcs | -40 | 1.08 | 72.41 | 7.865 | 0.6426 (miss) | 7.865 | 0.764 | 1.063 | 18.3 | 4.424 | -0.2061 | -12.92 | 0.7192 | 0.9936 | 140.3 | 0.002543 | 2.196 |
| ff | bcs | -40 | 1.32 | 70.03 | 8.779 | 0.6679 (miss) | 8.779 | 0.7553 | 0.7195 | 20.96 | 5.629 | -0.2573 | -18.23 | 0.6989 | 0.9854 | 350.3 | 0.003854 | 2.386 |
| ff | bcs | 105 | 1.08 | 73.62 | 14.72 | 0.7557 | 14.72 | 0.7349 | 1.343 | 19.18 | 4.965 | -0.1065 | -6.358 | 0.7137 | 0.5843 | 89.74 | 0.08271 | 3.974 |
| ff | bcs | 105 | 1.32 | 72.45 | 16.15 | 0.7922 | 16.15 | 0.7361 | 0.9862 | 21.77 | 6.362 | -0.2896 | -21.77 | 0.7065 | 0.9875 | 298.2 | 0.1026 | 4.427 |

| crossing | figure | value | verdict | bound |
|---|---|---|---|---|
| ss wcs, 105 C, 1.08 V | startup.vcas_drop_v | 0.818 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ss wcs, 105 C, 1.32 V | startup.vcas_drop_v | 0.863 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ss bcs, 105 C, 1.08 V | startup.vcas_drop_v | 0.8228 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ss bcs, 105 C, 1.32 V | startup.vcas_drop_v | 0.8678 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ff wcs, -40 C, 1.08 V | startup.vcas_drop_v | 0.6481 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ff wcs, -40 C, 1.32 V | startup.vcas_drop_v | 0.6752 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ff bcs, -40 C, 1.08 V | startup.vcas_drop_v | 0.6426 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |
| ff bcs, -40 C, 1.32 V | startup.vcas_drop_v | 0.6679 | miss | VCAS budget, VDDA - 0.75 V +- 0.06 V |

## Notes

The cases that missed or came within 5 % of a bound are held as rows of
`signoff/crossings.toml`, with those crossings as its corners: `pm_crossing` (stb at ss_wcs and
ff_wcs, -40 C, 1.32 V, which came within 5 % of 55 deg before the nulling resistor went from 22 to
18 kohm: 56.5 and 53.9 deg at commit 09cb2bd, 68.8 and 66.6 deg now) and `vcas_crossing` (startup at
the eight crossings where VDDA - VCAS leaves 0.75 +- 0.06 V). `signoff run signoff/crossings.toml`
takes a few seconds; its vcas_crossing row fails as the design stands and is listed in
`signoff/pending`. The comparator's supply current at ff, 105 C, 1.32 V is held by the row `comp_crossing`. It
reached 25.02 and 25.41 uA (wcs, bcs) after the latch was enlarged for offset, and is 21.38 and
21.77 uA in this run, after the preamp's tail went to 7.5 uA (doc/failures.md). The held threshold
moves at most 4.43 mV (ff, bcs, 105 C, 1.32 V) against the row vth_hold's 6.25 mV.

The phase margin is lowest cold at the high supply, where the integrator is fastest. Note that the
stb bench feeds the integrator a fixed 10 uA, while the bias block gives 6.8 uA (IBN1) at ff_wcs,
-40 C, 1.32 V.

VDDA - VCAS rises by about 0.75 mV/K at both processes, so the sign-off corners, which pair ss
with cold and ff with hot, hide the drift. We checked what the drift costs the source array by
running the ratio and steer benches with their VCAS source moved to the crossing's value (a
scratch copy of the decks, not committed). At ss_bcs, 105 C, 1.08 V a drop of 0.87 V instead of
0.75 V lowers the coarse current by 0.06 % and moves the nominal ratio error from 0.045 % to
0.081 %. At ff_bcs, -40 C, 1.08 V a drop of 0.64 V moves it from 0.003 % to 0.006 %.

The cascode margin is the coarse cascode's Vsd less its Vdsat with the benches' VCAS, 0.75 V below
VDDA. With the bias's own value at ss, 105 C, 1.08 V (`--at vcas_drop=0.82` on the steer bench)
it is 29 mV with wcs and 27 mV with bcs passives, and it was -85 mV with the W 4 L 0.5 um coarse
switch.

The brownout bench restarts at all 16 crossings. At ss the core current falls to 0.03 uA during
the dip, and at ff the core still runs at 0.4 V (0.7 to 2.1 uA). The restart does not rely on the
start-up detector, because the PMOS diode node P is left near VSSA by the dip, so the mirror
conducts as soon as VDDA rises. Dips of 100 us at 0.4 V and dips to 0.3 .. 0.7 V with 10 ns and
10 us edges recovered too at ss_wcs and ss_bcs, -40 C (exploratory decks, not committed).
