"""Tests of the behavioural model (kiestep.model) and of its parameter arithmetic
(kiestep.model_params): cases with answers worked by hand from the logic's counting rules."""
import math

import numpy as np
import pytest

from kiestep import model, model_params

LSB_A = 0.390625e-6          # one unit, the fine current
T = 10e-9


def ideal(**over):
    """Ideal parameters: C 4 pF, If one unit, Ic 32 units at every trim, no lag, no offsets, the
    strobe exactly mid-cycle, VTH - VG = 88 LSB (11 cycles of one replica unit on C/8)."""
    c = 4e-12
    p = {
        "t_clk": T, "c": c, "i_c": [32 * LSB_A] * 64, "i_f": LSB_A, "i_off": 0.0,
        "q_reset": 0.0, "dt_win": 0.0, "t_on_c": 0.0, "t_on_f": 0.0, "q_pair_c": 0.0,
        "a_fast": 1.0, "tau_s": 1e-9, "tau_p": 1e-15, "tau_p_th": 1e-15, "v_th": 88 * LSB_A * T / c, "t_th": 0.0,
        "dvg_th": 0.0, "tau_vg": 1e-6, "dv_th_strobe": 0.0, "vos_zc": 0.0, "vos_th": 0.0, "t_strobe": T / 2,
        "c_r": c / 8, "i_r": LSB_A, "n_add": 0,
    }
    p.update(over)
    return p


def by_hand(x):
    """The code the logic counts for an ideal circuit, worked by hand: Q = 512 x LSB after the
    window. Coarse cycle n strobes at (n - 1/2) coarse steps run down, and stops after the first
    strobe with Q - (n - 1/2) 32 < 88; the residue r = Q - 32 Nc is then run down by fine cycles
    whose m-th strobe sees r - (m - 1/2) < 0 first. So Nf = floor(r + 1/2) + 1 and the code is
    32 Nc + Nf = floor(512 x + 1/2) + 1 (whatever Nc is, as long as r > -1/2)."""
    return math.floor(512 * x + 0.5) + 1


@pytest.mark.parametrize("x", [0.0, 0.01, 0.05, 0.1, 0.171, 0.5, 0.9, 0.95, 0.999])
def test_ideal_code_by_hand(x):
    code, ovr = model.predict(ideal(), x, 32)
    assert code == by_hand(x)
    assert ovr == 0


def test_ideal_95_percent_counts():
    # 95 %: Q = 486.4 LSB. Coarse: strobe n sees 486.4 - 32 (n - 0.5) < 88 first at n = 13
    # (486.4 - 400 = 86.4); residue 486.4 - 416 = 70.4: Nf = 71. Code 32 x 13 + 71 = 487.
    code, _ = model.predict(ideal(), 0.95, 32)
    assert code == 487


def test_ratio_error_moves_95_percent_code_up():
    # Coarse current 1 % low (31.68 LSB a step): strobe n sees 486.4 - 31.68 (n - 0.5) < 88 first
    # at n = 14; residue 486.4 - 443.52 = 42.88, Nf = 44: code 492, up by 5 from 487, not down.
    # 1 % high (32.32 LSB): n = 13, residue 66.24, Nf = 67: code 483, down by 4.
    base, _ = model.predict(ideal(), 0.95, 32)
    assert base == 487
    low, _ = model.predict(ideal(i_c=[32 * LSB_A * 0.99] * 64), 0.95, 32)
    assert low == 492
    high, _ = model.predict(ideal(i_c=[32 * LSB_A * 1.01] * 64), 0.95, 32)
    assert high == 483


def test_trim_code_selects_its_coarse_current():
    ic = [32 * LSB_A] * 64
    ic[40] = 32 * LSB_A * 0.99
    assert model.predict(ideal(i_c=ic), 0.95, 40)[0] == 492
    assert model.predict(ideal(i_c=ic), 0.95, 39)[0] == model.predict(ideal(), 0.95, 32)[0]


def test_offsets_have_their_sign():
    # zero-crossing offset +2 LSB at OUT (2 x 0.977 mV): the fine phase stops 2 cycles earlier
    lsb_v = LSB_A * T / 4e-12
    base, _ = model.predict(ideal(), 0.3, 32)
    assert model.predict(ideal(vos_zc=2 * lsb_v), 0.3, 32)[0] == base - 2
    # charge left by the reset: +3 LSB reads 3 codes higher
    assert model.predict(ideal(q_reset=3 * LSB_A * T), 0.3, 32)[0] == base + 3
    # fine current late by one cycle: one more fine cycle
    assert model.predict(ideal(t_on_f=T), 0.3, 32)[0] == base + 1


def test_lag_delays_the_zero_crossing():
    # a slow lag of 5 ns on the whole response (a = 0): the fine ramp seen at OUT runs 5 ns late,
    # 0.5 LSB, so an input 0.3 LSB below a code edge reads one code higher
    x = (200 + 0.5 - 0.3) / 512
    base, _ = model.predict(ideal(), x, 32)
    late, _ = model.predict(ideal(a_fast=0.0, tau_s=5e-9), x, 32)
    assert late == base + 1


def test_each_comparator_has_its_own_preamp_lag():
    # 5 ns on the zero-crossing preamp alone makes the fine ramp cross 0.5 LSB late, as above.
    # 20 ns on the threshold preamp alone lags the coarse ramp by 64 LSB, so coarse runs one cycle
    # longer (Nc 6 for 5) and the fine count takes it up: the code holds
    x = (200 + 0.5 - 0.3) / 512
    base, _ = model.predict(ideal(), x, 32)
    assert model.predict(ideal(tau_p=5e-9), x, 32)[0] == base + 1
    assert model.predict(ideal(tau_p_th=20e-9), x, 32)[0] == base
    nc0, _, _ = model.counts_many(ideal(), [x], 32)
    nc1, _, _ = model.counts_many(ideal(tau_p_th=20e-9), [x], 32)
    assert (nc0[0], nc1[0]) == (5, 6)


def test_overrange_sets_ovr():
    # With the threshold at VG, 120 % (614.4 LSB) still reads above after 17 coarse cycles
    # (614.4 - 32 x 16.5 = 86.4 > 0): OVR, CODE 32 x 17. With the 88 LSB threshold the coarse
    # phase ends at 17 (86.4 < 88) and the fine phase takes the rest: no OVR, code 615.
    code, ovr = model.predict(ideal(v_th=0.0), 1.2, 32)
    assert (code, ovr) == (32 * 17, 1)
    assert model.predict(ideal(), 1.2, 32) == (615, 0)


def test_garbled_inputs_raise():
    p = ideal()
    with pytest.raises(model.ModelError):
        model.predict(p, 0.5, 64)
    with pytest.raises(model.ModelError):
        model.predict(p, float("nan"), 32)
    with pytest.raises(model.ModelError):
        model.predict(p, "0.5", 32)
    bad = dict(p)
    del bad["tau_p"]
    with pytest.raises(model.ModelError):
        model.predict(bad, 0.5, 32)
    with pytest.raises(model.ModelError):
        model.predict(ideal(c=float("nan")), 0.5, 32)
    with pytest.raises(model.ModelError):
        model.predict(ideal(i_c=[1e-6] * 63), 0.5, 32)


def test_widths_and_dnl_from_known_codes():
    # 4 points per LSB; code 5 is 2 points wide (0.5 LSB), code 6 is 6 points (1.5 LSB)
    codes = [3] * 4 + [4] * 4 + [5] * 2 + [6] * 6 + [7] * 4 + [8] * 4
    w = model.code_widths(codes, 4, lo=1, hi=510)
    assert w == {4: 1.0, 5: 0.5, 6: 1.5, 7: 1.0}
    d = model.dnl(w)
    assert d[5] == pytest.approx(-0.5)
    assert d[6] == pytest.approx(0.5)
    assert d[4] == pytest.approx(0.0)
    key, val = model.worst(d)
    assert (key, val) == (5, pytest.approx(-0.5))       # the first of two equal magnitudes


def test_missing_code_has_zero_width():
    codes = [1] * 8 + [2] * 8 + [4] * 16 + [5] * 8 + [6] * 8
    w = model.code_widths(codes, 8)
    assert w[3] == 0.0
    assert w[4] == 2.0


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert model.worst({1: 0.2, 2: -0.7}) == (2, -0.7)
    assert model.worst({2: -0.7, 1: 0.2}) == (2, -0.7)
    assert model.worst({1: 0.9, 2: -0.3}) == (1, 0.9)
    assert model.worst({2: -0.3, 1: 0.9}) == (1, 0.9)
    with pytest.raises(model.ModelError):
        model.worst({})


def test_inl_of_a_wide_code():
    # one code 1 LSB wide too many, then back: INL rises by 1 at that code, end-point corrected
    d = {1: 0.0, 2: 1.0, 3: 0.0, 4: -1.0, 5: 0.0}
    i = model.inl(d)
    assert i[2] == pytest.approx(1.0)
    assert i[5] == pytest.approx(0.0)


def test_bad_sweeps_raise():
    with pytest.raises(model.ModelError):
        model.code_widths([1, 2], 8)
    with pytest.raises(model.ModelError):
        model.code_widths([1, 1, 1, 2], 0)


# ---- parameter arithmetic ------------------------------------------------------------------------

def test_parse_needs_every_figure():
    log = "MODEL c_ff = 4064.3\nnoise\nMODEL cr_ff = 499.8\n"
    assert model_params.parse(log, ["c_ff", "cr_ff"]) == {"c_ff": 4064.3, "cr_ff": 499.8}
    with pytest.raises(model_params.ParamError):
        model_params.parse(log, ["c_ff", "tau_p_ns"])
    with pytest.raises(model_params.ParamError):
        model_params.parse("MODEL c_ff = \n", ["c_ff"])
    with pytest.raises(model_params.ParamError):
        model_params.parse("MODEL c_ff = nan\n", ["c_ff"])


def test_coarse_by_trim_superposes_legs():
    step = 12e-9
    pts = {0: 12.0e-6, 1: 12.0e-6 + step, 2: 12.0e-6 + 2 * step, 4: 12.0e-6 + 4 * step,
           8: 12.0e-6 + 8 * step, 16: 12.0e-6 + 16 * step, 32: 12.0e-6 + 32 * step,
           63: 12.0e-6 + 63 * step}
    ic = model_params.coarse_by_trim(pts, step)
    assert ic[37] == pytest.approx(12.0e-6 + 37 * step)
    pts[63] += step          # the legs no longer add up to code 63
    with pytest.raises(model_params.ParamError):
        model_params.coarse_by_trim(pts, step)
    del pts[16]
    with pytest.raises(model_params.ParamError):
        model_params.coarse_by_trim(pts, step)


def test_decay_fit_recovers_tau_and_amplitude():
    tau = 12e-9
    pts = [(t, 3e-3 * math.exp(-(t - 470e-9) / tau)) for t in (483e-9, 488e-9, 493e-9, 498e-9)]
    fit_tau, amp = model_params.decay_fit(pts)
    assert fit_tau == pytest.approx(tau, rel=1e-6)
    assert amp(470e-9) == pytest.approx(3e-3, rel=1e-6)
    with pytest.raises(model_params.ParamError):
        model_params.decay_fit([(483e-9, 1e-3), (488e-9, -1e-3)])
    with pytest.raises(model_params.ParamError):
        model_params.decay_fit([(483e-9, 1e-3), (488e-9, 2e-3)])


def test_on_time_from_mean_inverts_the_ramp():
    # a ramp 0.1 mV/ns from 30 mV, on at 552 ns, no slow lag: its mean over 575..710 ns
    slope, v0, t_on = 0.1e-3 / 1e-9, 30e-3, 552e-9
    ts = np.linspace(575e-9, 710e-9, 400)
    mean = float(np.mean(v0 - slope * (ts - t_on)))
    got = model_params.on_time_from_mean(mean, v0, slope, 550e-9, (575e-9, 710e-9), 1.0, 10e-9)
    assert got == pytest.approx(t_on, abs=1e-12)


def test_cap_size_reads_the_netlist():
    net = (".subckt kiestep_integ A B\nXCI OUT X cap_cmim w=52u l=52u\n.ends\n"
           ".subckt kiestep_steer A\nxcr VTH VSSA cap_cmim w=18.2u l=18.2u\n.ends\n")
    assert model_params.cap_size(net, "kiestep_integ", "XCI") == ("52u", "52u")
    assert model_params.cap_size(net, "kiestep_steer", "xcr") == ("18.2u", "18.2u")
    with pytest.raises(model_params.ParamError):
        model_params.cap_size(net, "kiestep_integ", "xcr")
    with pytest.raises(model_params.ParamError):
        model_params.cap_size(net, "kiestep_bias", "XCI")


def test_threshold_rises_as_vg_recovers():
    # VTH holds while VG's 10 mV excess decays with 100 ns: VTH - VG grows by 10 mV (1 - 1/e)
    # 100 ns later, and each strobe adds its own step
    p = ideal(v_th=0.08, t_th=240e-9, dvg_th=0.01, tau_vg=100e-9, dv_th_strobe=-0.001)
    assert model.threshold(p, 240e-9, 0, 10) == pytest.approx(0.08)
    assert model.threshold(p, 340e-9, 0, 10) == pytest.approx(0.08 + 0.01 * (1 - math.exp(-1)))
    assert model.threshold(p, 240e-9, 3, 10) == pytest.approx(0.077)


def test_threshold_replica_cycles_after_the_window():
    # n_add = 4 cycles of I_r T / C_r = 7.8125 mV from the check cycle (k = 100) on; the strobe at
    # mid-cycle sees half a cycle more in each; nothing before the check, four cycles at most
    step = LSB_A * T / (4e-12 / 8)
    p = ideal(v_th=0.08, n_add=4)
    assert model.threshold(p, 0.0, 0, 99) == pytest.approx(0.08)
    assert model.threshold(p, 0.0, 0, 100) == pytest.approx(0.08 + 0.5 * step)
    assert model.threshold(p, 0.0, 0, 102) == pytest.approx(0.08 + 2.5 * step)
    assert model.threshold(p, 0.0, 0, 110) == pytest.approx(0.08 + 4 * step)


def test_threshold_step_follows_the_replica_current():
    # two replica units on the same C_r: each cycle after the check adds twice the step
    step = LSB_A * T / (4e-12 / 8)
    p = ideal(v_th=0.08, n_add=4, i_r=2 * LSB_A)
    assert model.threshold(p, 0.0, 0, 102) == pytest.approx(0.08 + 2 * 2.5 * step)
    assert model.threshold(p, 0.0, 0, 110) == pytest.approx(0.08 + 2 * 4 * step)
    with pytest.raises(model.ModelError):
        model.check_params(ideal(i_r=0.0))


def test_split_replica_keeps_codes_and_shortens_fine_only_conversions():
    # VTH after 10 cycles in reset (80 LSB) plus 4 from the check on (8 LSB each) against 88 LSB held
    # from reset: at the check the split threshold is 80 + 4 = 84 LSB (half a cycle charged at the
    # mid-cycle strobe). An input of 87 LSB (x = 0.17) then has a coarse phase with the split and
    # none without, and reads the same code either way; 82 LSB (x = 0.16) is below both.
    held = ideal()
    split = ideal(v_th=80 * LSB_A * T / 4e-12, n_add=4)
    for x, coarse_with_split in ((0.17, True), (0.16, False)):
        nc_h, nf_h, _ = model.counts_many(held, [x], 32)
        nc_s, nf_s, _ = model.counts_many(split, [x], 32)
        assert nc_h[0] == 0
        assert (nc_s[0] > 0) == coarse_with_split
        assert 32 * nc_s[0] + nf_s[0] == 32 * nc_h[0] + nf_h[0] == by_hand(x)
    # the longest fine-only conversion is shorter with the split (Nf at most about 84 + 1)
    xs = [k / 2048 for k in range(0, 400)]
    nc_s, nf_s, _ = model.counts_many(split, xs, 32)
    nc_h, nf_h, _ = model.counts_many(held, xs, 32)
    assert max(nf_s[nc_s == 0]) <= 86 < max(nf_h[nc_h == 0])


def noisy(**over):
    """Ideal parameters with no noise, then the terms given."""
    p = ideal(v_n_comp=0.0, v_n_integ=0.0, s_n_coarse=0.0, s_n_fine=0.0)
    p.update(over)
    return p


def test_noise_estimate_of_one_lsb_at_the_comparator():
    # one LSB at OUT is If T / C; that much comparator noise is 1 LSB rms, at any count
    lsb_v = LSB_A * T / 4e-12
    n = model.noise_estimate(noisy(v_n_comp=lsb_v), [0, 15], [0, 45])
    assert n == pytest.approx([1.0, 1.0], rel=1e-9)
    # comparator and integrator add in power
    n = model.noise_estimate(noisy(v_n_comp=lsb_v, v_n_integ=lsb_v), [3], [7])
    assert n[0] == pytest.approx(math.sqrt(2), rel=1e-9)


def test_noise_estimate_source_terms_follow_their_own_counts():
    # S^2 N T / 2 = (If T)^2 gives 1 LSB: S = If sqrt(2 T / N)
    s = LSB_A * math.sqrt(2 * T / 8)
    coarse = model.noise_estimate(noisy(s_n_coarse=s), [8, 0], [0, 8])
    fine = model.noise_estimate(noisy(s_n_fine=s), [8, 0], [0, 8])
    assert coarse == pytest.approx([1.0, 0.0], abs=1e-9)
    assert fine == pytest.approx([0.0, 1.0], abs=1e-9)
    # four times the on-time doubles the noise
    assert model.noise_estimate(noisy(s_n_fine=s), [0], [32])[0] == pytest.approx(2.0, rel=1e-9)


def test_noise_estimate_needs_its_terms():
    with pytest.raises(model.ModelError):
        model.noise_estimate(ideal(), [1], [1])
    with pytest.raises(model.ModelError):
        model.noise_estimate(noisy(v_n_comp=float("nan")), [1], [1])
    with pytest.raises(model.ModelError):
        model.noise_estimate(noisy(s_n_fine=-1e-12), [1], [1])
    with pytest.raises(model.ModelError):
        model.noise_estimate(noisy(v_n_integ="1e-4"), [1], [1])


def test_code_times_keep_the_longest_in_both_orders():
    from kiestep import model_bench
    codes = np.array([5, 5, 6, 6])
    assert model_bench.code_times(codes, np.array([1.2, 1.5, 1.7, 1.6])) == {5: 1.5, 6: 1.7}
    assert model_bench.code_times(codes, np.array([1.5, 1.2, 1.6, 1.7])) == {5: 1.5, 6: 1.7}


def test_sweep_of_the_ideal_model():
    from kiestep import model_bench
    s = model_bench.sweep(noisy(), per_lsb=2)
    # ideal: code = floor(512 x + 1/2) + 1, every code one LSB wide, none missing
    assert s["missing"] == []
    assert max(abs(v) for v in s["dnl"].values()) < 1e-9
    assert max(abs(v) for v in s["inl"].values()) < 1e-9
    assert s["code"][0] == 1 and s["code"][-1] == 513
    # each conversion takes 103 + Nc + Nf cycles of 10 ns
    assert s["t_us"] == pytest.approx((103 + s["nc"] + s["nf"]) * 0.01, rel=1e-9)


def test_finite_gain_factor():
    # beta A0 = 0.9 x 1000 = 900: g = 1 / (1 + 1/900) = 900/901
    assert model.finite_gain(ideal(a0=1000.0, beta=0.9)) == pytest.approx(900 / 901, rel=1e-12)
    assert model.finite_gain(ideal()) == 1.0
    with pytest.raises(model.ModelError):
        model.finite_gain(ideal(a0=-1000.0, beta=0.9))
    with pytest.raises(model.ModelError):
        model.finite_gain(ideal(a0=1000.0, beta=1.5))


@pytest.mark.parametrize("x", [0.05, 0.5, 0.95])
def test_finite_gain_keeps_charge_balance(x):
    # OUT scaled by g = 900/901 moves only where the thresholds decide; the fine phase still ends
    # where the charge crosses zero, so the code is the ideal one worked by hand.
    code, _ = model.predict(ideal(a0=1000.0, beta=0.9), x, 32)
    assert code == by_hand(x)


def test_gain_change_from_a0_is_small():
    # A0 = 40 dB (beta A0 = 90) scales OUT by 1 %, yet the converter's gain moves by far less,
    # because both ends of the rundown are read at the same OUT level.
    change = model.gain_change_pct(ideal(a0=100.0, beta=0.9), 32, per_lsb=200)
    assert abs(change) < 0.01
