"""Behavioural model of a Kiestep conversion: the integrator's charge, cycle by cycle."""
import math

import numpy as np

from kiestep import constants

FULL_SCALE_A = constants.FULL_SCALE_CURRENT
N_WIN = constants.WINDOW_CYCLES
NC_MAX = constants.NC_MAX
NF_MAX = constants.NF_MAX
SUBSTEPS = 8                 # time steps from a clock edge to the strobe, and from there to the next

PARAM_KEYS = ("t_clk", "c", "i_c", "i_f", "i_off", "q_reset", "dt_win", "t_on_c", "t_on_f",
              "q_pair_c", "a_fast", "tau_s", "tau_p", "tau_p_th", "v_th", "t_th", "dvg_th", "tau_vg", "dv_th_strobe",
              "vos_zc", "vos_th", "t_strobe", "c_r", "i_r", "n_add")


class ModelError(ValueError):
    """Parameters or inputs that the model cannot use."""


def check_params(p):
    """Every parameter present and a finite number (i_c: 64 positive currents)."""
    if not isinstance(p, dict):
        raise ModelError("parameters must be a dict")
    missing = [k for k in PARAM_KEYS if k not in p]
    if missing:
        raise ModelError(f"parameters lack {', '.join(missing)}")
    ic = p["i_c"]
    if len(ic) != 64 or not all(isinstance(v, (int, float)) and v > 0 for v in ic):
        raise ModelError("i_c must hold 64 positive currents, one per trim code")
    for k in PARAM_KEYS:
        if k != "i_c" and (not isinstance(p[k], (int, float)) or not math.isfinite(p[k])):
            raise ModelError(f"parameter {k} is not a finite number: {p[k]!r}")
    for k in ("t_clk", "c", "c_r", "i_f", "i_r", "tau_s", "tau_p", "tau_p_th", "tau_vg"):
        if p[k] <= 0:
            raise ModelError(f"parameter {k} must be positive: {p[k]!r}")
    if not 0.0 <= p["a_fast"] <= 1.0:
        raise ModelError(f"a_fast must lie in 0..1: {p['a_fast']!r}")


# ---- mechanisms: one function each -------------------------------------------------------------

def input_current(x):
    """I_in = x x 2 uA: the sense current sunk from IIN, x the fraction of full scale."""
    return np.asarray(x, dtype=float) * FULL_SCALE_A


def coarse_current(p, trim):
    """I_c(TRIM): the coarse current into X at the trim code (31 + TRIM/32 units, as simulated)."""
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim <= 63:
        raise ModelError(f"trim must be an integer 0..63, got {trim!r}")
    return p["i_c"][int(trim)]


def overlap(t, start, length):
    """Time that a current switched on at `start` for `length` has flowed by t:
        clip(t - start, 0, length)"""
    return np.clip(t - start, 0.0, length)


def window_charge(p, i_in, t):
    """Charge at OUT from the reset and the window by time t:
        Q_w(t) = q_reset [t > 0] + I_in clip(t + dt_win, 0, N_WIN T + dt_win)
    q_reset is what opening the reset switch leaves on C (OUT - VG with no input, times C); dt_win is
    the window's length beyond N_WIN T (the reset switch's R_on C and the switches' edges)."""
    T = p["t_clk"]
    return (p["q_reset"] * (t > 0) + i_in * overlap(t, -p["dt_win"], N_WIN * T + p["dt_win"]))


def leakage_charge(p, t):
    """Q_leak(t) = -I_off max(t, 0): current into X from the rundown sources while both are off."""
    return -p["i_off"] * np.maximum(t, 0.0)


def rundown_charge(p, i_run, t_on, k0, n, t):
    """Charge taken by a rundown current switched on at E_k0 for n cycles:
        Q(t) = -I clip(t - (k0 T + t_on), 0, n T)
    t_on: the current's effective on-time after the edge at OUT, less the integrator's slow lag."""
    T = p["t_clk"]
    return -i_run * overlap(t, k0 * T + t_on, n * T)


def coarse_pair_charge(p, k0, n, t):
    """Q_pair(t) = -q_pair_c [t > (k0 + n) T + t_on_c]: charge of the coarse on/off pair beyond
    I_c x on-time, lumped at its turn-off (the fine pair's own charge lands after the last strobe)."""
    T = p["t_clk"]
    return -p["q_pair_c"] * (t > (k0 + n) * T + p["t_on_c"])


def first_order_lag(y0, u0, u1, h, tau):
    """One step h of dy/dt = (u - y)/tau with u linear from u0 to u1 across the step (exact):
        y1 = u1 - b tau + (y0 - u0 + b tau) exp(-h/tau),   b = (u1 - u0)/h"""
    b = (u1 - u0) / h
    return u1 - b * tau + (y0 - u0 + b * tau) * math.exp(-h / tau)


def finite_gain(p):
    """OUT - VG per unit of Q/C with the opamp's open-loop gain A0 and feedback factor beta:
        g = 1 / (1 + 1/(beta A0))
    Every threshold and the zero crossing see Q/C scaled by g. The counts move only where a
    threshold decides, because the fine phase ends where Q crosses the same level whatever g is.
    Without a0 in the parameters the gain is infinite (g = 1)."""
    a0, beta = p.get("a0", math.inf), p.get("beta", 1.0)
    if not (a0 > 0 and 0 < beta <= 1):
        raise ModelError(f"a0 must be positive and beta in (0, 1]: {a0!r}, {beta!r}")
    return 1.0 / (1.0 + 1.0 / (beta * a0))


def integrator_output(a_fast, u, s):
    """OUT - VG seen: the fast share of the loop's response follows at once (its delay is in the
    currents' t_on), the slow share through a first-order lag tau_s:
        v = a u + (1 - a) s,   ds/dt = (u - s)/tau_s,   u = Q/C"""
    return a_fast * u + (1.0 - a_fast) * s


def threshold(p, t, n_strobes, k):
    """VTH - VG at time t in cycle k, after n strobes of the threshold comparator. VTH holds on C_r
    while VG recovers from the charge that C_r's reset shared with it (excess dvg_th at t_th), and
    the replica units (current I_r) charge C_r again for n_add cycles from the check cycle (k = N_WIN) on:
        v_th(t) = v_th + dvg_th (1 - exp(-(t - t_th)/tau_vg)) + dv_th_strobe n
                  + (I_r T / C_r) min(max(k - N_WIN, 0) + t_strobe / T, n_add)   (k >= N_WIN)"""
    cycles = np.where(k >= N_WIN, np.minimum(max(k - N_WIN, 0) + p["t_strobe"] / p["t_clk"],
                                             p["n_add"]), 0.0)
    return (p["v_th"] + p["dvg_th"] * (1.0 - np.exp(-(t - p["t_th"]) / p["tau_vg"]))
            + p["dv_th_strobe"] * n_strobes + p["i_r"] * p["t_clk"] / p["c_r"] * cycles)


def decides_above(preamp, level, offset):
    """A strobe's decision: 1 when the preamp's input-referred signal exceeds level + offset."""
    return preamp > level + offset


# ---- the conversion ---------------------------------------------------------------------------

IDLE, WINDOW, CHECK, COARSE, FINE, DONE = range(6)


def counts_many(params, xs, trim):
    """Coarse and fine counts Nc, Nf and OVR flags of inputs xs (fractions of full scale) at trim
    code `trim`, under the control logic's counting rules.

    Time t runs from E0, the clock's rising edge at the macro's pin on which RST opens, and
    E_k = k T. Voltages are OUT - VG, which both comparators see. The window takes cycles
    0 .. N_WIN - 1, the check cycle N_WIN strobes CTH, coarse cycles follow while the strobe reads
    OUT above VTH and fine cycles while it reads OUT above VG. Each comparator strobes at
    E_k + t_strobe, and the logic acts on the decision at E_(k+1). A count that reaches its cap
    (NC_MAX, NF_MAX) sets OVR, and the conversion takes OVERHEAD_CYCLES + Nc + Nf cycles from the
    window's start."""
    check_params(params)
    p = params
    xs = np.atleast_1d(np.asarray(xs, dtype=float))
    if xs.size == 0 or not np.all(np.isfinite(xs)) or np.any(xs < 0) or np.any(xs > 1.2):
        raise ModelError("inputs must be finite fractions of full scale in 0..1.2")
    T, C = p["t_clk"], p["c"] / finite_gain(p)
    i_in = input_current(xs)
    i_c = coarse_current(p, trim)
    i_f = p["i_f"]
    m = xs.size
    phase = np.full(m, WINDOW)
    nc = np.zeros(m, dtype=int)
    nf = np.zeros(m, dtype=int)
    ovr = np.zeros(m, dtype=bool)
    k_c = np.full(m, 10 ** 6)          # first coarse cycle (none yet)
    k_f = np.full(m, 10 ** 6)          # first fine cycle
    n_th = np.zeros(m)                 # threshold strobes so far

    def charge(t):
        """Q(t)/C: every charge that has reached C by t."""
        n_c = np.where(k_c < 10 ** 6, nc_cycles(t), 0)
        q = (window_charge(p, i_in, t) + leakage_charge(p, t)
             + rundown_charge(p, i_c, p["t_on_c"], k_c, n_c, t)
             + np.where(n_c > 0, coarse_pair_charge(p, k_c, n_c, t), 0.0)
             + rundown_charge(p, i_f, p["t_on_f"], k_f, nf_cycles(t), t))
        return q / C

    # the number of cycles each rundown runs, as far as decided by time t (a phase still under way
    # runs on past t, which is the same for the charge up to t)
    def nc_cycles(t):
        return np.where(phase == COARSE, NC_MAX + 1, nc)

    def nf_cycles(t):
        return np.where(phase == FINE, NF_MAX + 1, nf)

    t = -2 * T
    u = charge(np.full(m, t))
    s = u.copy()
    v = integrator_output(p["a_fast"], u, s)
    # each comparator's preamp, the zero-crossing one (tau_p) and the threshold one (tau_p_th)
    pre = v.copy()
    pre_th = v.copy()
    last_cycle = N_WIN + constants.CHECK_CYCLES + NC_MAX + NF_MAX + 1
    h1 = p["t_strobe"] / SUBSTEPS
    h2 = (T - p["t_strobe"]) / SUBSTEPS
    for k in range(-2, last_cycle):
        if np.all(phase == DONE):
            break
        above = None
        for j in range(2 * SUBSTEPS):
            h = h1 if j < SUBSTEPS else h2
            t_next = t + h
            u_next = charge(np.full(m, t_next))
            s = first_order_lag(s, u, u_next, h, p["tau_s"])
            v_next = integrator_output(p["a_fast"], u_next, s)
            pre = first_order_lag(pre, v, v_next, h, p["tau_p"])
            pre_th = first_order_lag(pre_th, v, v_next, h, p["tau_p_th"])
            t, u, v = t_next, u_next, v_next
            if j == SUBSTEPS - 1:      # the strobe of cycle k
                thr = threshold(p, t, n_th, k)
                above = np.where(phase == FINE, decides_above(pre, 0.0, p["vos_zc"]),
                                 decides_above(pre_th, thr, p["vos_th"]))
                n_th = n_th + (phase == CHECK) + (phase == COARSE)
        # the logic acts on the strobe at E_(k+1)
        nxt = k + 1
        if k == N_WIN - 1:
            phase = np.where(phase == WINDOW, CHECK, phase)
            continue
        was = phase.copy()
        go_coarse = (was == CHECK) & above
        go_fine_from_check = (was == CHECK) & ~above
        nc = nc + (was == COARSE)
        nf = nf + (was == FINE)
        coarse_end = (was == COARSE) & ~above
        coarse_cap = (was == COARSE) & above & (nc >= NC_MAX)
        fine_end = (was == FINE) & ~above
        fine_cap = (was == FINE) & above & (nf >= NF_MAX)
        k_c = np.where(go_coarse, nxt, k_c)
        k_f = np.where(go_fine_from_check | coarse_end, nxt, k_f)
        phase = np.where(go_coarse, COARSE, phase)
        phase = np.where(go_fine_from_check | coarse_end, FINE, phase)
        phase = np.where(fine_end | coarse_cap | fine_cap, DONE, phase)
        ovr = ovr | coarse_cap | fine_cap
    if not np.all(phase == DONE):
        raise ModelError("a conversion did not finish")
    return nc, nf, ovr.astype(int)


def gain_change_pct(params, trim, per_lsb=2000, span_lsb=2.0):
    """The converter's gain with the parameters' finite A0 against infinite gain, in percent:
        G = (x95 - x5) / (c95 - c5),   change = (G_inf / G_a0 - 1) x 100
    x5 and x95 are the inputs where the code first steps past its value at 5 % and 95 % of full
    scale, found on a grid of per_lsb inputs an LSB over span_lsb LSB from each."""
    def edges(p):
        out = []
        for x0 in (0.05, 0.95):
            xs = x0 + np.arange(per_lsb * span_lsb) / (per_lsb * constants.FULL_SCALE_CODE)
            codes = raw_code(*counts_many(p, xs, trim)[:2])
            step = np.nonzero(codes > codes[0])[0]
            if step.size == 0:
                raise ModelError(f"no code step within {span_lsb} LSB of {x0}")
            out.append((xs[step[0]], codes[step[0]]))
        (x5, c5), (x95, c95) = out
        return (x95 - x5) / (c95 - c5)
    ideal = {k: v for k, v in params.items() if k not in ("a0", "beta")}
    return (edges(ideal) / edges(params) - 1.0) * 100.0


def raw_code(nc, nf):
    """The raw code the logic registers from its counts: FINE_PER_COARSE Nc + Nf."""
    return constants.FINE_PER_COARSE * nc + nf


def predict_many(params, xs, trim):
    """Raw codes and OVR flags of inputs xs (fractions of full scale) at trim."""
    nc, nf, ovr = counts_many(params, xs, trim)
    return raw_code(nc, nf), ovr


def predict(params, x, trim):
    """(raw code, ovr) of one conversion of input x (fraction of full scale) at trim code `trim`."""
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise ModelError(f"input must be a number, got {x!r}")
    codes, ovrs = predict_many(params, [x], trim)
    return int(codes[0]), int(ovrs[0])


# ---- noise, an estimate from .noise ------------------------------------------------------------

NOISE_KEYS = ("v_n_comp", "v_n_integ", "s_n_coarse", "s_n_fine")


def noise_estimate(params, nc, nf):
    """Input-referred noise of conversions with counts nc, nf, in LSB rms. It is an estimate: ngspice
    has no periodic noise analysis and its devices are silent in transient, so each term comes from
    .noise at the corner and is added in power:
        sigma_Q^2 = (C v_comp)^2 + (C v_integ)^2 + S_c^2 Nc T / 2 + S_f^2 Nf T / 2
        sigma     = sigma_Q / (I_f T)
    v_comp is the zero-crossing comparator's input noise, v_integ the noise across C frozen when the
    reset opens, S_c and S_f the coarse and fine sources' white current noise (A/sqrt(Hz)), each on
    for its count of cycles. The threshold comparator's noise only moves the hand-over from coarse to
    fine, which the fine count absorbs up to the ratio error, so it is not a term."""
    missing = [k for k in NOISE_KEYS if k not in params]
    if missing:
        raise ModelError(f"parameters lack {', '.join(missing)}")
    for k in NOISE_KEYS:
        v = params[k]
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise ModelError(f"noise parameter {k} must be a finite number >= 0: {v!r}")
    T, C = params["t_clk"], params["c"]
    nc, nf = np.asarray(nc, dtype=float), np.asarray(nf, dtype=float)
    q2 = ((C * params["v_n_comp"]) ** 2 + (C * params["v_n_integ"]) ** 2
          + params["s_n_coarse"] ** 2 * nc * T / 2 + params["s_n_fine"] ** 2 * nf * T / 2)
    return np.sqrt(q2) / (params["i_f"] * T)


# ---- linearity from a fine sweep ----------------------------------------------------------------

def code_widths(codes, per_lsb, lo=1, hi=constants.FULL_SCALE_CODE - 2):
    """Width in LSB of each code lo..hi from a monotonic sweep with per_lsb inputs per LSB:
        W(c) = (number of sweep points that read c) / per_lsb
    Only codes whose both edges lie inside the sweep are counted (the first and last code read are
    cut by the sweep's ends). Returns {code: width}."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 3:
        raise ModelError("a sweep needs at least three codes")
    if not per_lsb > 0:
        raise ModelError("points per LSB must be positive")
    first, last = int(codes.min()), int(codes.max())
    out = {}
    for c in range(max(lo, first + 1), min(hi, last - 1) + 1):
        out[c] = float(np.count_nonzero(codes == c)) / per_lsb
    if not out:
        raise ModelError("no whole code inside the sweep")
    return out


def dnl(widths):
    """DNL(c) = W(c) / mean W - 1, the mean over the codes measured (a gain error is not a DNL)."""
    if not widths:
        raise ModelError("no code widths")
    w = np.array([widths[c] for c in sorted(widths)])
    mean = w.mean()
    if mean <= 0:
        raise ModelError("code widths are all zero")
    return dict(zip(sorted(widths), w / mean - 1.0))


def inl(dnls):
    """INL(c) = sum of DNL up to c, less the straight line through its two ends (end-point INL)."""
    codes = sorted(dnls)
    cum = np.cumsum([dnls[c] for c in codes])
    line = np.linspace(cum[0], cum[-1], len(cum))
    return dict(zip(codes, cum - line))


def worst(values):
    """(key, value) of the largest |value| in a dict; the first such key on a tie."""
    if not values:
        raise ModelError("nothing to pick the worst of")
    key = max(values, key=lambda k: (abs(values[k]), -list(values).index(k)))
    return key, values[key]
