# VDDA - VCAS, attempt 2: a shunt resistor across the diode, and HV diodes

Same row and method as attempt 1 (vcas_attempt_1.md): the startup bench at the 16 crossings and
the three sign-off corners, schematic, scratch copies of spice/kiestep_bias.spice.

A resistor across the PMOS diode takes part of the current, and the kit's HV PMOS was tried as the
diode.

Result: no candidate held +-0.06 V at every crossing (doc/failures.md, the VCAS entry under
"Main job, stability bench and crossings"). The per-candidate figures of this attempt were not kept
in the repository; the best figure of the three attempts is attempt 3's (vcas_attempt_3.md).
