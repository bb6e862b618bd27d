# Leakage into X, attempt 1: switch bulks at their sources

The coarse and fine steering switches had their bulk moved from VDDA to their own bus (DC, DF), so
that the drain junction on X sees the small bus-to-X voltage in place of VDDA - VG. Run with
`signoff sim signoff/kiestep.toml leak` and `steer` at fast (schematic, extracted array, the dump
already an NMOS follower).

The coarse switch's leakage into X fell from 0.41 nA to 78 pA (49 pA of it gate overlap, 29 pA
junction). Without the body effect the switch's |Vt| at ff, 105 C is below VG, so the switch to X
left saturation: the DC bus moved 19.4 mV between X and VSSA (6.4 mV before), the charge per
coarse pair went from -0.34 to -2.54 fC, and the on-time error from -25 to -203 ps. The change was
taken back.
