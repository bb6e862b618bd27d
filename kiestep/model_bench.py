"""Command bench `model`: the behavioural model's linearity at the corner (stretch row model_dnl).

signoff runs it once a corner from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST (the listed leaf cells), SIGNOFF_VDD and SIGNOFF_TEMP set. It extracts the model's
parameters from block simulations at the corner (kiestep/model_params.py), runs the model over a
sweep of the input, 8 points per LSB from 0 to full scale, at TRIM = 32, and prints
  dnl_lsb        worst |DNL| over the codes whose both edges lie in the sweep (code widths)
  inl_lsb        worst |INL|, end-point line
  missing_codes  codes that no input reads (within the sweep)
  t_max_us       the longest conversion over the sweep, window start to DONE
  nf_max         the largest fine count, and ovr_inputs, the inputs flagged OVR
and the parameters, as "name = number". It exits non-zero when a simulation or the model fails.
"""
import os
import sys
import time

import numpy as np

from kiestep import benchenv, constants, model, model_params

PER_LSB = 8
TRIM = 32


def fail(msg):
    benchenv.fail("model", msg)


def sweep(per_lsb):
    """per_lsb inputs a code from 0 to full scale, each half a step above the grid."""
    points = constants.FULL_SCALE_CODE * per_lsb
    xs = (np.arange(points + 1) + 0.5) / points
    return xs[xs <= 1.0]


def linearity(params, trim=TRIM, per_lsb=PER_LSB):
    """(dnl_lsb, inl_lsb, missing codes, codes) from the sweep 0..1 of full scale."""
    xs = sweep(per_lsb)
    codes, _ = model.predict_many(params, xs, trim)
    widths = model.code_widths(codes, per_lsb)
    missing = [c for c, w in widths.items() if w == 0]
    d = model.dnl(widths)
    _, dnl_worst = model.worst(d)
    _, inl_worst = model.worst(model.inl(d))
    return abs(dnl_worst), abs(inl_worst), missing, codes


def conversion_time(params, trim=TRIM, per_lsb=PER_LSB):
    """(longest conversion in us from the window's start, largest fine count, inputs flagged OVR)
    over the sweep 0..1 of full scale."""
    nc, nf, ovr = model.counts_many(params, sweep(per_lsb), trim)
    cycles = constants.OVERHEAD_CYCLES + int(np.max(nc + nf))
    return cycles * params["t_clk"] * 1e6, int(np.max(nf)), int(np.sum(ovr))


def main():
    workdir, header, netlist, vdd, temp, pdk_root = benchenv.corner("model")
    t0 = time.time()
    try:
        p = model_params.params_at_corner(header, netlist, vdd, temp, workdir, pdk_root)
    except model_params.ParamError as e:
        fail(f"parameter simulation failed: {e}")
    t1 = time.time()
    try:
        dnl_lsb, inl_lsb, missing, codes = linearity(p)
        c5, _ = model.predict(p, 0.05, TRIM)
        c95, ovr95 = model.predict(p, 0.95, TRIM)
        t_max_us, nf_max, ovr_inputs = conversion_time(p)
    except model.ModelError as e:
        fail(f"model failed: {e}")
    for k in ("c", "c_r", "i_f", "i_r", "q_reset", "dt_win", "a_fast", "tau_s", "t_on_c", "t_on_f",
              "q_pair_c", "q_pair_f", "v_th", "v_th_window_start", "v_th_replica", "dvg_th", "tau_vg",
              "dv_th_strobe",
              "tau_p", "vos_zc", "vos_th", "t_strobe"):
        print(f"param_{k} = {p[k]:.6g}")
    print(f"param_i_c32 = {p['i_c'][TRIM]:.6g}")
    print(f"ratio_err_pct = {(constants.FINE_PER_COARSE * p['i_f'] / p['i_c'][TRIM] - 1) * 100:.4f}")
    print(f"model_code5 = {c5}")
    print(f"model_code95 = {c95}")
    print(f"dnl_lsb = {dnl_lsb:.4f}")
    print(f"inl_lsb = {inl_lsb:.4f}")
    print(f"missing_codes = {len(missing)}")
    print(f"t_max_us = {t_max_us:.3f}")
    print(f"nf_max = {nf_max}")
    print(f"ovr_inputs = {ovr_inputs}")
    print(f"params_wall_s = {t1 - t0:.1f}")
    print(f"model_wall_s = {time.time() - t1:.1f}")


if __name__ == "__main__":
    main()
