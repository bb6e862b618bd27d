"""The model over all codes with the comparators' preamps scaled and the threshold's replica cycles
split differently: the study behind doc/runs/fine_phase_attempt_3.md.

    python3 tools/fine_phase_study.py --params build/cache/model_params/KEY.json --vdd 1.2 \
        --temp 27 --preamp-scale 0.5 --n-chk 8 --n-add 3

--params is a cache entry that the adc or model bench wrote (the block runs' raw figures at one
corner); --vdd and --temp are that corner's. The parameters change as the circuit would:
    v_th  -> v_th - (N_CHK0 - n_chk) I_r T / C_r   (the replica cycles before the check)
    n_add -> n_add                                 (the replica cycles from the check cycle on)
    tau_p, tau_p_th -> preamp_scale x each
It prints the longest conversion, the missing codes, the worst DNL, the longest fine count and the
fine counts of conversions with Nc >= 8 (the steady residue window)."""
import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kiestep import constants, model, model_bench, model_params  # noqa: E402


def study(raw, vdd, temp, preamp_scale, n_chk, n_add):
    """The figures of the model at one corner's parameters, changed as the module says."""
    return study_params(model_params.derive(raw, vdd, temp), preamp_scale, n_chk, n_add)


def study_params(params, preamp_scale, n_chk, n_add):
    if not preamp_scale > 0:
        raise ValueError(f"preamp scale must be positive, got {preamp_scale}")
    if not 0 <= n_chk <= constants.N_CHK or n_add < 0:
        raise ValueError(f"n_chk must lie in 0..{constants.N_CHK} and n_add be >= 0")
    p = dict(params)
    p["v_th"] -= (constants.N_CHK - n_chk) * p["i_r"] * p["t_clk"] / p["c_r"]
    p["n_add"] = n_add
    p["tau_p"] *= preamp_scale
    p["tau_p_th"] *= preamp_scale
    s = model_bench.sweep(p)
    steady = s["nf"][s["nc"] >= 8]
    return {"t_max_us": float(np.max(s["t_us"])), "missing": len(s["missing"]),
            "dnl_lsb": abs(model.worst(s["dnl"])[1]), "nf_max": int(np.max(s["nf"])),
            "residue_lo": int(steady.min()), "residue_hi": int(steady.max()),
            "tau_p_ns": p["tau_p"] * 1e9, "tau_p_th_ns": p["tau_p_th"] * 1e9}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--temp", type=float, required=True)
    ap.add_argument("--preamp-scale", type=float, default=1.0)
    ap.add_argument("--n-chk", type=int, default=constants.N_CHK)
    ap.add_argument("--n-add", type=int, default=constants.N_ADD)
    a = ap.parse_args()
    with open(a.params) as f:
        raw = json.load(f)["raw"]
    r = study(raw, a.vdd, a.temp, a.preamp_scale, a.n_chk, a.n_add)
    print(" ".join(f"{k}={v:.3f}" if isinstance(v, float) else f"{k}={v}" for k, v in r.items()))


if __name__ == "__main__":
    main()
