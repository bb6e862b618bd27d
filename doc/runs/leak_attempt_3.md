# Leakage into X, attempt 3: a series switch and a park at VG

The coarse switch keeps its size and bulk, and its drain (XC) reaches X through a series NMOS
(W 0.5 um, L 0.13 um), with a second NMOS that parks XC at VG while the coarse current is off.
The park opens on the rising edge of CEN, and the series switch is held closed for a delay gate
after GC1 rises. VG is a new port of kiestep_steer. Run with `signoff sim signoff/kiestep.toml
steer` and `leak` at tt, slow and fast (schematic, extracted array).

| variant | charge per pair, slow / fast | on-time error, fast | leakage of steer into X, fast |
|---|---|---|---|
| series W 1 um, two inverters of hold | -0.51 / -0.98 fC | -77 ps | 14 pA |
| series W 0.3 um, two inverters of hold | -1.89 / -2.09 fC | -167 ps | 14 pA |
| series W 0.5 um, four inverters of hold | -0.68 / -1.09 fC | -86 ps | 14 pA |
| series W 0.5 um, delay gate, park W 0.5 um | -0.40 / -0.40 fC | -31 ps | 14 pA |
| series W 0.5 um, delay gate, park W 0.3 um | -0.28 / -0.22 fC | -17 ps | 14 pA |

A short hold loses the charge that the series switch's resistance leaves on XC, about 1 fC at
fast, to VG. The last variant is kept. The leak testbench then reads 0.043 LSB at fast against
the 0.05 LSB allowed.
