# Crossings: each block's shortest bench outside the sign-off corners

Run on 2026-12-23, schematic netlists, with `signoff sim signoff/kiestep.toml BENCH --corner C --at vdd=V`
(the corner's process, temperature, res and cap; only the supply crossed). The specification asks
for slow and cold; fast and hot at low supply; passives against transistors. The first two were run
for the benches below; passives against transistors (ss devices with bcs res/cap, ff with wcs) were
not run: the locked corners have no such combination and no configuration for it exists yet.

| bench | crossing | figures | verdict |
|---|---|---|---|
| stb | fast, 105 C, 1.08 V | pm_deg 73.7, gbw_mhz 34.1, a0_db 56.5 | pm row met |
| stb | slow, -40 C, 1.32 V | pm_deg 56.5 (reset loop), gbw_mhz 76.6, a0_db 63.9 | pm row met by 1.5 deg: the closest margin found; kept as a case to watch |
| startup | fast, 105 C, 1.08 V | ib_ua 14.7, vg_v 0.216, VDDA - VCAS 0.756 V | met |
| startup | slow, -40 C, 1.32 V | ib_ua 6.0, vg_v 0.264, VDDA - VCAS 0.741 V | met |
| comp | fast, 105 C, 1.08 V | t_dec_ns 1.14, vos_mv 0.24, iavg_ua 20.7 | within the 4 ns budget |
| comp | slow, -40 C, 1.32 V | t_dec_ns 0.86, vos_mv 0.23 | within budget |
| ratio | fast, 105 C, 1.08 V | see below | |
| ratio | slow, -40 C, 1.32 V | see below | |
| steer | fast, 105 C, 1.08 V | trim monotonic, smallest step 0.92, largest 2.66 steps, superposition error 1.6 steps; other figures within budget | trim unevenness open (doc/failures.md) |

The steer crossing was run with `signoff sim signoff/kiestep.toml steer --corner fast --at vdd=1.08`
while the block was designed.
