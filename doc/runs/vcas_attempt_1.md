# VDDA - VCAS, attempt 1: diode plus series rppd and rhigh

Row vcas_crossing (signoff/crossings.toml) holds VDDA - VCAS within 0.69 .. 0.81 V at the eight
crossings where the first generator left it (0.64 V at ff, -40 C and 0.87 V at ss, 105 C).

The generator's PMOS diode was kept and its series drop split between rppd and rhigh, with the
ratio fitted so that the two resistors' temperature slopes cancel the diode's drift of about
0.75 mV/K. Each candidate ran in the startup bench at the 16 crossings and the three sign-off
corners (`signoff sim build/crossings/sweep.toml startup --corner ... --at vdd=1.08,1.32 --at
temp=-40,105`, schematic, scratch copies of spice/kiestep_bias.spice).

Result: no candidate held +-0.06 V at every crossing (doc/failures.md, the VCAS entry under
"Main job, stability bench and crossings"). The per-candidate figures of this attempt were not kept
in the repository; the best figure of the three attempts is attempt 3's (vcas_attempt_3.md).
