"""The behavioural model's parameters at one corner, from short ngspice runs of benches/model/."""
import concurrent.futures
import fcntl
import hashlib
import json
import math
import os
import re

import numpy as np

from kiestep import constants, conversion

ROOT = conversion.ROOT
DECKS = os.path.join(ROOT, "benches", "model")
T_CLK = 10e-9
RUNDOWN_IIN = 2e-6          # input of the rundown deck's window
RUNDOWN_WINDOW = 24         # its window, cycles (WIN E21..E45)
RUNDOWN_COARSE = 3          # its coarse cycles (CEN E49..E52)
RUNDOWN_FINE = 16           # its fine cycles (FEN E60..E76)
MAX_PARALLEL = 2
TRIM_POINTS = (0, 1, 2, 4, 8, 16, 32, 63)   # codes simulated; the others by superposition
TRIM_SUPER_MAX = 0.25       # allowed superposition error at code 63, in trim steps (1/32 unit)
FIGURE = re.compile(r"^MODEL (\w+) = (\S+)\s*$")
BENCH_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NOISE_DECK = os.path.join(ROOT, "benches", "noise.sp")
STB_DECK = os.path.join(ROOT, "benches", "stb.sp")


class ParamError(RuntimeError):
    """A parameter simulation that failed or could not be read: never a number."""


def fill(deck, fields):
    """The text of deck (a file in benches/model/) with each @NAME@ replaced by fields[NAME]."""
    text = open(os.path.join(DECKS, deck)).read()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ParamError(f"{deck}: fields not filled: {', '.join(sorted(set(left)))}")
    return text


def parse(log, need, pattern=FIGURE):
    """Figures printed as 'MODEL name = number' (or as pattern matches); every name in need must be
    there, and a number."""
    found = {}
    for line in log.splitlines():
        m = pattern.match(line.strip())
        if m:
            try:
                value = float(m.group(2))
            except ValueError:
                raise ParamError(f"unreadable figure in line: {line.strip()!r}")
            if value != value or value in (float("inf"), float("-inf")):
                raise ParamError(f"figure {m.group(1)} is not finite: {line.strip()!r}")
            found[m.group(1)] = value
    missing = [k for k in need if k not in found]
    if missing:
        raise ParamError(f"simulation log lacks {', '.join(missing)}")
    return found


def run_deck(workdir, name, text, need, pattern=FIGURE, *, pdk_root, timeout_s=None):
    """Run one filled deck in workdir/name/ (one ngspice thread); returns the figures it prints
    as pattern matches them."""
    wd = os.path.join(workdir, name)
    log = conversion.run_ngspice(wd, "deck.sp", text, pdk_root, timeout_s, ParamError,
                                 bad=("no such vector",))
    return parse(log, need, pattern)


def noise_deck(header, netlist_path):
    """The noise bench (benches/noise.sp) with the corner's lines and the listed cells in place of
    what signoff supplies to it."""
    lines = open(NOISE_DECK).read().splitlines(keepends=True)
    return lines[0] + header + f".include {netlist_path}\n" + "".join(lines[1:])


def stb_deck(header, netlist_path):
    """The stability bench (benches/stb.sp) with the corner's lines, the listed cells and the
    project's root in place of what signoff supplies to it."""
    lines = open(STB_DECK).read().replace("$ROOT", ROOT).splitlines(keepends=True)
    return lines[0] + header + f".include {netlist_path}\n" + "".join(lines[1:])


def cap_size(netlist_text, subckt, instance):
    """(w, l) of a cap_cmim instance inside a subcircuit of the netlist, as written there."""
    body = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            body = []
        elif key == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise ParamError(f"netlist has no subcircuit {subckt}")
    for words in body:
        if words[0].lower() == instance.lower():
            if "cap_cmim" not in [w.lower() for w in words]:
                raise ParamError(f"{subckt}.{instance} is not a cap_cmim")
            kv = dict(w.lower().split("=", 1) for w in words if "=" in w)
            if "w" not in kv or "l" not in kv:
                raise ParamError(f"{subckt}.{instance} lacks w or l")
            return kv["w"], kv["l"]
    raise ParamError(f"{subckt} has no instance {instance}")


def decks(header_text, netlist_path, vdd, temp):
    """The six runs: name -> (deck text, figures it must print[, their pattern if not MODEL lines])."""
    header = conversion.corner_header(header_text, vdd, temp)
    netlist_text = open(netlist_path).read()
    c_w, c_l = cap_size(netlist_text, "kiestep_integ", "XCI")
    cr_w, cr_l = cap_size(netlist_text, "kiestep_steer", "xcr")
    base = {"HEADER": header, "NETLIST": netlist_path}
    rundown_need = ["clk_delay_ns", "strobe_ns", "vth_a_mv", "vth_b_mv", "vth_c_mv", "vw_mv",
                    "vg_a_mv", "vg_b_mv"]
    rundown_meas = open(os.path.join(DECKS, "rundown_meas.inc")).read()
    core = os.path.join(ROOT, "spice", "kiestep_core.spice")
    n_thr = constants.N_CHK
    if not 1 <= n_thr <= 20:
        raise ParamError(f"N_CHK {n_thr} does not fit the rundown deck (1..20)")
    # C_r held at OUT, then TEN for N_CHK cycles ending at E20, as the logic's reset phase does
    replica = dict(base, CORE=core, TEN_ON=(20 - n_thr) * 10)
    return {
        "sources": (fill("sources.sp", base),
                    [f"ic_na_{k}" for k in TRIM_POINTS] + ["if_na", "ioff_na", "ir_na"]),
        "caps": (fill("caps.sp", dict(base, C_W=c_w, C_L=c_l, CR_W=cr_w, CR_L=cr_l)),
                 ["c_ff", "cr_ff"]),
        "comp": (fill("comp.sp", base),
                 ["tau_p_ns", "tau_th_ns", "vos_zc_mv", "lag_zc_mv", "vos_th_mv", "lag_th_mv"]),
        "rundown0": (fill("rundown.sp", dict(replica, IIN="0", TSTOP="300n", WIN_END="250",
                                            T_W="290", RUNDOWN="")), rundown_need),
        "rundown": (fill("rundown.sp", dict(replica, IIN=f"{RUNDOWN_IIN:.6g}", TSTOP="800n",
                                           WIN_END="450", T_W="490", RUNDOWN=rundown_meas)),
                    rundown_need + ["avc_mv", "d1_mv", "d2_mv", "d3_mv", "d4_mv", "vc_mv",
                                    "avf_mv", "vf_mv"]),
        "noise": (noise_deck(header, netlist_path),
                  ["noise_comp_uv", "noise_integ_uv", "noise_coarse_pa", "noise_fine_pa"],
                  BENCH_FIGURE),
        "stb": (stb_deck(header, netlist_path), ["a0_db", "beta_integ"], BENCH_FIGURE),
    }


def simulate(header_text, netlist_path, vdd, temp, workdir, pdk_root):
    """Run the decks, at most MAX_PARALLEL at once; returns name -> figures (raw, deck units)."""
    runs = decks(header_text, netlist_path, vdd, temp)
    order = ["rundown", "rundown0", "comp", "noise", "stb", "sources", "caps"]   # longest first
    out = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futs = {pool.submit(run_deck, workdir, n, *runs[n], pdk_root=pdk_root): n for n in order}
        for fut in concurrent.futures.as_completed(futs):
            out[futs[fut]] = fut.result()
    return out


def derive(raw, vdd, temp):
    """The model's parameters (SI units) from the decks' raw figures.

    Times are from the clock's rising edge at the macro's pin. The derivations, with n the deck's
    window in cycles, T the period and v = OUT - VG:
      q_reset    = C v_w(0)                           charge at OUT after a window with no input
      dt_win     = C (v_w(I) - v_w(0)) / I - n T       the window's length beyond n T
      tau_s      from the tail of v after the coarse pair (15 to 30 ns after it, past the ringing):
                 e(t) = A exp(-t / tau_s), least squares of ln e
      a_fast     the share of the loop's response that follows at once: the tail's amplitude at the
                 turn-off is (1 - a) (Ic / C) tau_s (1 - exp(-3 T / tau_s))
      t_on_c     the coarse current's on-time after its edge, from the mean of v over the coarse ramp,
                 given a_fast and tau_s (solved together with a_fast by a fixed point)
      q_pair_c   = C (v_w - v_c) - 3 T Ic              charge of a coarse on/off pair beyond Ic x on-time
      t_on_f     the same as t_on_c for the fine ramp, against the settled level before it
      v_th       VTH - VG at the end of the 2 uA window (OUT above VTH, as at the check); dvg_th and
                 tau_vg: VG's excess over its operating point then, and its decay (VG recovering from
                 the charge of C_r's reset); dv_th_strobe: its change per strobe of the threshold
                 comparator
      tau_p, tau_p_th, vos_zc, vos_th   from comp.sp (each comparator's preamp and offset); t_strobe from the clock's fall through the core's gating
      v_n_comp, v_n_integ, s_n_coarse, s_n_fine   from the noise bench's .noise terms
      a0, beta   the opamp's open-loop gain with OUT at VG (the reset loop's gain at 1 Hz) and the
                 integrate configuration's feedback factor, from the stability bench
    """
    src, cap, comp, r0, r, nz, stb = (raw[k] for k in ("sources", "caps", "comp", "rundown0",
                                                       "rundown", "noise", "stb"))
    T = T_CLK
    C = cap["c_ff"] * 1e-15
    C_r = cap["cr_ff"] * 1e-15
    i_f = src["if_na"] * 1e-9
    i_c = coarse_by_trim({k: src[f"ic_na_{k}"] * 1e-9 for k in TRIM_POINTS}, i_f / 32)
    i_off = src["ioff_na"] * 1e-9
    if not (C > 0 and C_r > 0 and i_f > 0 and all(i > 0 for i in i_c)):
        raise ParamError("a capacitance or rundown current is not positive")
    i_c32 = i_c[32]
    # times: the deck's E_k at the macro's pin; the model's E0 is the deck's E21 (RST opens)
    t_pin = r["clk_delay_ns"] * 1e-9
    e = lambda k: k * T + t_pin
    # window: OUT - VG after a window with no input (4 cycles) and with RUNDOWN_IIN (24 cycles)
    v_w0 = r0["vw_mv"] * 1e-3
    v_w = r["vw_mv"] * 1e-3
    q_reset = C * v_w0
    dt_win = C * (v_w - v_w0) / RUNDOWN_IIN - RUNDOWN_WINDOW * T
    # the integrator's slow lag: the tail after the coarse pair, against the level before the fine
    v_c = r["vc_mv"] * 1e-3
    tail = [(t, r[f"d{n}_mv"] * 1e-3 - v_c) for n, t in ((1, 533e-9), (2, 538e-9), (3, 543e-9),
                                                         (4, 548e-9))]
    tau_s, amp_at = decay_fit(tail)
    slope_c = i_c32 / C
    avg_c = r["avc_mv"] * 1e-3
    # solve for the coarse on-time t_on_c and the fast share a (fixed point; the tail's amplitude
    # at the turn-off is (1 - a) slope tau_s (1 - exp(-3T/tau_s)))
    t_on_c, a = e(49), 0.5
    for _ in range(50):
        t_off = t_on_c + RUNDOWN_COARSE * T
        slow = amp_at(t_off) / (slope_c * tau_s * (1 - math.exp(-RUNDOWN_COARSE * T / tau_s)))
        a = min(max(1.0 - slow, 0.0), 1.0)
        t_on_c = on_time_from_mean(avg_c, v_w, slope_c, e(49), (502e-9, 520e-9), a, tau_s)
    q_pair_c = C * (v_w - v_c) - RUNDOWN_COARSE * T * i_c32
    # fine: on-time from the mean over 625..760 ns against the settled level before it
    t_on_f = on_time_from_mean(r["avf_mv"] * 1e-3, v_c, i_f / C, e(60), (625e-9, 760e-9), a, tau_s)
    # threshold replica: VTH - VG at the rundown deck's window end (OUT above VTH, as at the
    # check); VG's excess over its operating point at window start and end (the share of C_r's
    # reset charge), which decays with tau_vg while VTH holds; the change per strobe
    v_th = r["vth_b_mv"] * 1e-3
    t_th = e(45) - e(21)
    vg_a, vg_b = r["vg_a_mv"] * 1e-3, r["vg_b_mv"] * 1e-3
    if vg_a > vg_b > 0:
        tau_vg = (450e-9 - 220e-9) / math.log(vg_a / vg_b)
    else:
        vg_b, tau_vg = 0.0, 1.0            # no recovery seen: VTH - VG holds
    dv_th_strobe = (r["vth_c_mv"] - r["vth_b_mv"]) * 1e-3 / 4
    i_r = src["ir_na"] * 1e-9
    return {
        "vdd": vdd, "temp": temp, "t_clk": T, "n_thr": constants.N_CHK, "n_add": constants.N_ADD,
        "c": C, "c_r": C_r, "i_r": i_r,
        "i_c": i_c, "i_f": i_f, "i_off": i_off,
        "q_reset": q_reset, "dt_win": dt_win,
        "a_fast": a, "tau_s": tau_s,
        "t_on_c": t_on_c - e(49), "t_on_f": t_on_f - e(60),
        "q_pair_c": q_pair_c, "q_pair_f": C * (v_c - r["vf_mv"] * 1e-3) - RUNDOWN_FINE * T * i_f,
        "v_th": v_th, "t_th": t_th, "dvg_th": vg_b, "tau_vg": tau_vg, "dv_th_strobe": dv_th_strobe,
        "v_th_window_start": r["vth_a_mv"] * 1e-3,
        "v_th_replica": constants.N_CHK * T * i_r / C_r,
        "tau_p": comp["tau_p_ns"] * 1e-9, "tau_p_th": comp["tau_th_ns"] * 1e-9,
        "vos_zc": comp["vos_zc_mv"] * 1e-3, "vos_th": comp["vos_th_mv"] * 1e-3,
        "t_strobe": r["strobe_ns"] * 1e-9,
        "v_n_comp": nz["noise_comp_uv"] * 1e-6, "v_n_integ": nz["noise_integ_uv"] * 1e-6,
        "s_n_coarse": nz["noise_coarse_pa"] * 1e-12, "s_n_fine": nz["noise_fine_pa"] * 1e-12,
        "a0": 10 ** (stb["a0_db"] / 20), "beta": stb["beta_integ"],
    }


def on_time_from_mean(mean, v0, slope, edge, span, a, tau_s, n=400):
    """The current's on-time t_on (absolute) for which the model's ramp
        v(t) = v0 - slope (t - t_on) + (1 - a) slope tau_s (1 - exp(-(t - t_on)/tau_s))
    has the simulated mean over span; v falls with t_on fixed, so a few Newton steps suffice."""
    ts = np.linspace(span[0], span[1], n)
    t_on = edge
    for _ in range(30):
        d = np.maximum(ts - t_on, 0.0)
        v = v0 - slope * d + (1 - a) * slope * tau_s * (1 - np.exp(-d / tau_s))
        dv = slope - (1 - a) * slope * np.exp(-d / tau_s)        # dv/dt_on
        step = (mean - v.mean()) / dv.mean()
        t_on += step
        if abs(step) < 1e-14:
            break
    return t_on


def coarse_by_trim(points, step):
    """Coarse current at every TRIM code 0..63 from the simulated codes 0 and 2^k (k = 0..5):
        Ic(t) = Ic(0) + sum_k bit_k(t) (Ic(2^k) - Ic(0))
    Code 63 is simulated too: the sum must match it within TRIM_SUPER_MAX trim steps."""
    need = [0] + [1 << k for k in range(6)] + [63]
    missing = [k for k in need if k not in points]
    if missing:
        raise ParamError(f"coarse current missing at trim codes {missing}")
    w = [points[1 << k] - points[0] for k in range(6)]
    out = [points[0] + sum(w[k] for k in range(6) if (t >> k) & 1) for t in range(64)]
    err = (points[63] - out[63]) / step
    if abs(err) > TRIM_SUPER_MAX:
        raise ParamError(f"trim legs do not add up: code 63 differs by {err:.2f} steps")
    return out


def decay_fit(points):
    """Fit e(t) = A exp(-(t - t0)/tau) to (t, e) samples: least-squares line of ln|e| against t.
    Returns tau and the function t -> |e(t)| of the fit. The samples must share one sign."""
    pts = [(t, e) for t, e in points if abs(e) > 1e-7]
    if len(pts) < 2 or any((e > 0) != (pts[0][1] > 0) for _, e in pts):
        raise ParamError(f"no clean decay to fit a time constant: {points}")
    xs = np.array([t for t, _ in pts])
    ys = np.log(np.abs([e for _, e in pts]))
    slope, icpt = np.polyfit(xs, ys, 1)
    if slope >= 0:
        raise ParamError(f"deviation does not decay: {points}")
    return -1.0 / slope, (lambda t: math.exp(icpt + slope * t))


CACHE = os.path.join(ROOT, "build", "cache", "model_params")


def run_key(header_text, netlist_path, vdd, temp, pdk_root):
    """A digest of everything the six runs read: their decks with the netlist's path taken out, the
    netlist's and the core's text, this module and the ngspice runner, the kit's path. Comment
    lines of the netlist are left out: signoff heads each bench's copy of the cells with a comment
    naming the bench, and the adc and model benches must find the same key."""
    h = hashlib.sha256()
    runs = decks(header_text, netlist_path, vdd, temp)
    for name in sorted(runs):
        h.update(name.encode())
        h.update(runs[name][0].replace(netlist_path, "@NETLIST@").replace(ROOT, "@ROOT@").encode())
    with open(netlist_path, "rb") as f:
        h.update(b"".join(line for line in f.read().splitlines(keepends=True)
                          if not line.lstrip().startswith(b"*")))
    for path in (os.path.join(ROOT, "spice", "kiestep_core.spice"), __file__, conversion.__file__):
        with open(path, "rb") as f:
            h.update(f.read())
    h.update(pdk_root.encode())
    return h.hexdigest()[:20]


def params_at_corner(header_text, netlist_path, vdd, temp, workdir, pdk_root):
    """The model's parameters at this corner.

    The adc and model benches both need them at each corner: the first of the two to get here runs
    the block simulations in its own workdir and stores their raw figures under build/cache/,
    keyed by all that the runs read, and the other waits for it and reads them (a file lock). The
    workdir then holds source.txt, naming the run folder that made them."""
    os.makedirs(workdir, exist_ok=True)
    key = run_key(header_text, netlist_path, vdd, temp, pdk_root)
    os.makedirs(CACHE, exist_ok=True)
    stored = os.path.join(CACHE, key + ".json")
    with open(os.path.join(CACHE, key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(stored):
            with open(stored) as f:
                entry = json.load(f)
            raw = entry["raw"]
            with open(os.path.join(workdir, "source.txt"), "w") as f:
                f.write(f"raw figures read from {stored}, simulated in {entry['workdir']}\n")
        else:
            raw = simulate(header_text, netlist_path, vdd, temp, workdir, pdk_root)
            with open(stored + ".tmp", "w") as f:
                json.dump({"workdir": os.path.abspath(workdir), "raw": raw}, f)
            os.replace(stored + ".tmp", stored)
    return derive(raw, vdd, temp)
