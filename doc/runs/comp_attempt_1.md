# Zero-crossing comparator and supply current, first attempt

A 73 kohm load with NMOS clamps and the 7.1 uA tail (one bias unit through a 1:3 mirror) kept
the pair saturated at fast (118 mV at the zero crossing) but cut the preamp gain to 5.4 at tt,
and the offset sigma rose to 1.65 mV at tt (`signoff sim signoff/kiestep.toml comp --corner tt`,
schematic, 20 samples), above the 1.5 mV limit. Half-current NMOS sinks under 198 kohm loads and a
4.7 uA tail then gave 0.67 / 0.80 / 0.68 mV at tt / slow / fast.

With that comparator, one bias unit into each comparator's diode and the VG ladder at 1.5 uA, one
95 % conversion at tt (`python3 -m kiestep.convert --x 0.95 --corner tt`, schematic) draws
112.3 uA on VDDA, against 129.6 uA before and the 110 uA aimed at. Code 492 (model 491 at TRIM
32), 1.61 us.

At the eleven crossings (`signoff sim signoff/crossings.toml comp --samples 0`, schematic) the pair
keeps 175 to 535 mV beyond saturation at the zero crossing, and the comparator draws 10.6 to
21.6 uA (comp_crossing: 18.61 uA at ff_wcs_hot_1v32, 21.60 uA at ff_bcs_hot_1v32).
