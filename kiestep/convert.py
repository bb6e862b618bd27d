"""The main job: one conversion on transistors at a corner, printing its code.

    python3 -m kiestep.convert [--x 0.95] [--trim 32] [--corner tt]

Runs the whole circuit (spice/*.spice leaf blocks, spice/kiestep_core.spice, the control logic as
d_cosim) in a folder of its own under build/convert/, one ngspice thread, and prints the raw 10-bit code, the host's 9-bit code
with the nominal offset word 0, the conversion time and the analog supply current.
"""
import argparse
import os
import sys

from kiestep import conversion, corners, trim

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--x", type=float, default=0.95, help="input, fraction of full scale (2 uA)")
    ap.add_argument("--trim", type=int, default=32, help="trim code 0..63")
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--wave", help="also write OUT, VG, VTH and the phase controls to this file")
    a = ap.parse_args(argv)
    if not 0 <= a.trim <= 63:
        ap.error("--trim must be 0..63")
    if not 0.0 <= a.x <= 1.2:
        ap.error("--x must be 0..1.2")
    out = os.path.join(conversion.ROOT, "build", "convert", f"{a.corner}_x{a.x:g}_t{a.trim}_{os.getpid()}")
    os.makedirs(out, exist_ok=True)
    netlist = conversion.cell_netlist(out)
    vvp = conversion.compile_logic(out)
    vdd, temp = corners.CORNERS[a.corner][5:7]
    try:
        r = conversion.run(out, corners.header(a.corner), netlist, vvp, a.x, a.trim, vdd, temp,
                           corners.pdk_root(),
                           wave=os.path.abspath(a.wave) if a.wave else None)
    except conversion.ConversionError as e:
        sys.exit(f"convert: {e}")
    host, over = trim.host_code(r["code"], 0.0)
    print(f"input {a.x:g} of full scale ({a.x * 2:g} uA), TRIM {a.trim}, corner {a.corner}")
    print(f"code = {r['code']}  (ideal {trim.ideal_code(a.x):.1f}; host code {host}"
          f"{', over range' if over else ''}; OVR {r['ovr']})")
    print(f"t_conv_us = {r['t_conv_us']:.3f}")
    print(f"iavdd_ua = {r['iavdd_ua']:.1f}")
    print(f"run folder: {os.path.relpath(out, conversion.ROOT)}")


if __name__ == "__main__":
    main()
