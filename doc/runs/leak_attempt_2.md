# Leakage into X, attempt 2: other coarse switch devices

Both the junction leakage and the gate-overlap current of the coarse switch scale with its width,
about 33 pA a micrometre at ff, 105 C with the bulk at VDDA. Two other devices were tried in the
steer testbench at slow and fast (schematic, extracted array).

- W 4 um, L 1 um with the bulk at the source keeps the switch saturated at fast, but it still
  leaked 52 pA into X, the charge per coarse pair moved from -0.01 fC at slow to -0.77 fC at fast,
  the on-time error reached -60 ps at fast, and the coarse cascode kept only 65 mV above its
  Vdsat at slow. W 3 um left 29 mV.
- A thick-oxide PMOS has no gate current and stays saturated with its bulk at the source, but its
  Vsg at 12.5 uA is 0.79 to 0.86 V at ss, -40 C, which puts the DC bus above the coarse cascode's
  saturation limit (about 0.74 V).

Neither was kept. The width that the DC bus needs at slow sets a leakage that no device choice on
X removes.
