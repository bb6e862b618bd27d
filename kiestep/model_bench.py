"""Command bench `model`: the behavioural model over all codes at the corner, with its parameters
simulated at that corner (kiestep/model_params.py).

It sweeps the input 8 points per LSB from 0 to full scale at TRIM = 32 and prints, as
"name = number", every figure below; each comes from the model:
  dnl_lsb         worst |DNL| over the codes whose both edges lie in the sweep
  inl_lsb         worst |INL| after offset and gain (the line through the end points)
  missing_codes   codes inside the sweep that no input reads
  t_max_us        the longest conversion, window start to DONE
  noise_est_lsb   the largest input-referred noise over the sweep, an estimate from .noise
  gain_a0_pct     the converter's gain change from the opamp's finite A0, against infinite gain
  th_allow_lo_mv, th_allow_hi_mv   how far the threshold comparator's offset may move below and
                  above its simulated value before t_max_us, missing_codes or dnl_lsb fails
and the parameters. In its run folder it writes model_sweep.csv (one row an input) and
model_codes.csv (one row a code), from which tools/datasheet_plots.py draws the datasheet's curves.
It exits non-zero when a simulation or the model fails.
"""
import csv
import os
import time

import numpy as np

from kiestep import allowance, benchenv, constants, model, model_params

PER_LSB = 8
TRIM = 32


def fail(msg):
    benchenv.fail("model", msg)


def sweep_inputs(per_lsb=PER_LSB):
    """Inputs from 0 to full scale, per_lsb a code, each in the middle of its step."""
    points = constants.FULL_SCALE_CODE * per_lsb
    xs = (np.arange(points + 1) + 0.5) / points
    return xs[xs <= 1.0]


def sweep(params, trim=TRIM, per_lsb=PER_LSB):
    """Every figure of the model over the sweep: a dict of arrays (x, code, nc, nf, ovr, t_us,
    noise_lsb) and of the code table (widths, dnl, inl as {code: value}, missing)."""
    xs = sweep_inputs(per_lsb)
    nc, nf, ovr = model.counts_many(params, xs, trim)
    codes = model.raw_code(nc, nf)
    t_us = (constants.OVERHEAD_CYCLES + nc + nf) * params["t_clk"] * 1e6
    widths = model.code_widths(codes, per_lsb)
    dnl = model.dnl(widths)
    return {
        "x": xs, "code": codes, "nc": nc, "nf": nf, "ovr": ovr, "t_us": t_us,
        "noise_lsb": model.noise_estimate(params, nc, nf),
        "widths": widths, "dnl": dnl, "inl": model.inl(dnl),
        "missing": [c for c, w in widths.items() if w == 0],
    }


def code_times(codes, t_us):
    """{code: longest conversion among the inputs that read it}."""
    out = {}
    for c, t in zip(codes.tolist(), t_us.tolist()):
        out[c] = max(out.get(c, 0.0), t)
    return out


def write_tables(workdir, s):
    """model_sweep.csv and model_codes.csv in workdir."""
    with open(os.path.join(workdir, "model_sweep.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["x", "code", "nc", "nf", "ovr", "t_us", "noise_lsb"])
        for row in zip(s["x"], s["code"], s["nc"], s["nf"], s["ovr"], s["t_us"], s["noise_lsb"]):
            w.writerow([f"{row[0]:.6f}", int(row[1]), int(row[2]), int(row[3]), int(row[4]),
                        f"{row[5]:.4f}", f"{row[6]:.4f}"])
    times = code_times(s["code"], s["t_us"])
    with open(os.path.join(workdir, "model_codes.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["code", "width_lsb", "dnl_lsb", "inl_lsb", "t_us"])
        for c in sorted(s["widths"]):
            w.writerow([c, f"{s['widths'][c]:.4f}", f"{s['dnl'][c]:.4f}", f"{s['inl'][c]:.4f}",
                        f"{times.get(c, float('nan')):.4f}"])


def main():
    workdir, header, netlist, vdd, temp, pdk_root = benchenv.corner("model")
    t0 = time.time()
    try:
        p = model_params.params_at_corner(header, netlist, vdd, temp, workdir, pdk_root)
    except model_params.ParamError as e:
        fail(f"parameter simulation failed: {e}")
    t1 = time.time()
    try:
        s = sweep(p)
        nc, nf, _ = model.counts_many(p, [0.05, 0.95], TRIM)
        c5, c95 = (int(c) for c in model.raw_code(nc, nf))
        n95 = float(model.noise_estimate(p, nc, nf)[1])
        gain_a0 = model.gain_change_pct(p, TRIM)
        th_lo, th_hi = allowance.threshold_allowance(p, sweep)
    except (model.ModelError, allowance.AllowanceError) as e:
        fail(f"model failed: {e}")
    write_tables(workdir, s)
    for k in ("c", "c_r", "i_f", "i_r", "q_reset", "dt_win", "a_fast", "tau_s", "t_on_c", "t_on_f",
              "q_pair_c", "q_pair_f", "v_th", "v_th_window_start", "v_th_replica", "dvg_th", "tau_vg",
              "dv_th_strobe", "tau_p", "tau_p_th", "vos_zc", "vos_th", "t_strobe",
              "v_n_comp", "v_n_integ", "s_n_coarse", "s_n_fine", "beta"):
        print(f"param_{k} = {p[k]:.6g}")
    print(f"param_i_c32 = {p['i_c'][TRIM]:.6g}")
    print(f"param_a0_db = {20 * np.log10(p['a0']):.3f}")
    print(f"ratio_err_pct = {(constants.FINE_PER_COARSE * p['i_f'] / p['i_c'][TRIM] - 1) * 100:.4f}")
    print(f"model_code5 = {c5}")
    print(f"model_code95 = {c95}")
    print(f"dnl_lsb = {abs(model.worst(s['dnl'])[1]):.4f}")
    print(f"inl_lsb = {abs(model.worst(s['inl'])[1]):.4f}")
    print(f"missing_codes = {len(s['missing'])}")
    print(f"t_max_us = {float(np.max(s['t_us'])):.3f}")
    print(f"nf_max = {int(np.max(s['nf']))}")
    print(f"ovr_inputs = {int(np.sum(s['ovr']))}")
    print(f"noise_est_lsb = {float(np.max(s['noise_lsb'])):.4f}")
    print(f"noise_est95_lsb = {n95:.4f}")
    print(f"gain_a0_pct = {gain_a0:.5f}")
    print(f"th_allow_lo_mv = {th_lo * 1e3:.3f}")
    print(f"th_allow_hi_mv = {th_hi * 1e3:.3f}")
    print(f"params_wall_s = {t1 - t0:.1f}")
    print(f"model_wall_s = {time.time() - t1:.1f}")


if __name__ == "__main__":
    main()
