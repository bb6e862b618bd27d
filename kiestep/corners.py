"""The kit's corner lines for decks run outside signoff (the main job and the tests); signoff's
own benches get the same lines from SIGNOFF_HEADER."""
import os

CORNERS = {
    # name: (mos, res, cap, hbt, dio, vdd, temp), as in signoff/kiestep.limits.toml
    "tt": ("tt", "typ", "typ", "typ", "tt", 1.2, 27.0),
    "slow": ("ss", "wcs", "wcs", "wcs", "ss", 1.08, -40.0),
    "fast": ("ff", "bcs", "bcs", "bcs", "ff", 1.32, 105.0),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, "ihp-sg13g2")):
        raise SystemExit("PDK_ROOT must name the folder that holds ihp-sg13g2")
    return root


def header(corner):
    """Model, option, temperature and supply lines of one corner, with the kit's standard cells."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    mos, res, cap, hbt, dio, vdd, temp = CORNERS[corner]
    models = os.path.join(pdk_root(), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    cells = os.path.join(pdk_root(), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")
    return "\n".join([
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        ".option seed=1 method=gear reltol=1e-4 rshunt=1e12 itl1=300 itl4=100",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f'.include "{cells}"',
    ]) + "\n"
