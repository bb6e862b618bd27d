"""The kit's corner lines for decks run outside signoff, as SIGNOFF_HEADER gives them to its benches."""
import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _signoff_settings():
    """The corners of the locked limits file, and the simulator options and leaf cells of the
    sign-off configuration, so that decks run outside signoff see exactly what its benches see."""
    with open(os.path.join(ROOT, "signoff", "kiestep.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    with open(os.path.join(ROOT, "signoff", "kiestep.toml"), "rb") as f:
        config = tomllib.load(f)
    options, cells = config["spice"]["options"], tuple(config["library"]["cells"])
    table = {}
    for c in limits["corner"]:
        # name: (mos, res, cap, hbt, dio, vdd, temp); a corner that sets no res, cap or hbt is typical
        table[c["name"]] = (c["process"], c.get("res", "typ"), c.get("cap", "typ"),
                            c.get("hbt", "typ"), c["process"], float(c["vdd"]), float(c["temp"]))
    return table, options, cells


CORNERS, OPTIONS, CELLS = _signoff_settings()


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
        f".option seed=1 {OPTIONS}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f'.include "{cells}"',
    ]) + "\n"
