"""Command bench `adc`: the trim procedure at 1.2 V and 27 C, then the 5 % and 95 % conversions at
the corner on transistors, with the model's codes for the same two inputs."""
import concurrent.futures
import os
import resource
import sys
import time

from kiestep import benchenv, conversion, model, model_params, trim

TRIM_VDD = 1.2
TRIM_TEMP = 27.0
X5, X95 = 0.05, 0.95


def fail(msg):
    benchenv.fail("adc", msg)


class Runner:
    def __init__(self, base, header, netlist, vvp, pdk_root, jobs):
        self.base, self.header, self.netlist, self.vvp = base, header, netlist, vvp
        self.pdk_root, self.jobs = pdk_root, jobs
        self.done = {}
        self.walls = []

    def wave(self, points):
        """points: list of (x, trim, vdd, temp); runs those not yet run, side by side."""
        todo = [p for p in points if p not in self.done]
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futs = {}
            for p in todo:
                x, t, vdd, temp = p
                wd = os.path.join(self.base, f"conv_x{x:.6f}_t{t}_v{vdd:g}_T{temp:g}")
                futs[pool.submit(self._one, wd, p)] = p
            for fut in concurrent.futures.as_completed(futs):
                p = futs[fut]
                try:
                    self.done[p] = fut.result()
                except conversion.ConversionError as e:
                    fail(f"conversion x={p[0]:.6f} trim={p[1]} at {p[2]:g} V {p[3]:g} C: {e}")
        return [self.done[p] for p in points]

    def _one(self, wd, p):
        t0 = time.time()
        x, t, vdd, temp = p
        r = conversion.run(wd, self.header, self.netlist, self.vvp, x, t, vdd, temp, self.pdk_root)
        self.walls.append(time.time() - t0)
        return r


def main():
    base, header, netlist, vdd, temp, pdk_root = benchenv.corner("adc")
    # signoff runs the three corners side by side: a third of the cores each, unless set.
    # os.cpu_count() ignores taskset and cpusets; the affinity mask follows them, as nproc does.
    jobs = int(os.environ.get("KIESTEP_JOBS", str(max(1, len(os.sched_getaffinity(0)) // 3))))
    try:
        vvp = conversion.compile_logic(base)
    except conversion.ConversionError as e:
        fail(str(e))
    run = Runner(base, header, netlist, vvp, pdk_root, jobs)
    t_begin = time.time()

    def reads_at(t):
        res = run.wave([(x, t, TRIM_VDD, TRIM_TEMP) for x in trim.TRIM_READS])
        return {x: r["code"] for x, r in zip(trim.TRIM_READS, res)}

    # The model's parameters come from block simulations at this corner (two ngspice runs at a
    # time), made beside the first wave of conversions.
    params_pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    params_future = params_pool.submit(model_params.params_at_corner, header, netlist, vdd, temp,
                                       os.path.join(base, "model"), pdk_root)

    # 1. TRIM = 32: gain
    r32 = reads_at(trim.TRIM_NOMINAL)
    g32 = trim.gain(r32)
    print(f"gain_trim32 = {g32:.6f}")
    # 2. trim from the gain (a trim out of range is a reported failure, never clamped)
    try:
        t1 = trim.trim_from_gain(g32)
    except trim.TrimError as e:
        fail(f"trim failure: {e}")
    # 3. reads at t; the corner's conversions wait for the kept trim, so none is run twice
    r1 = reads_at(t1)
    g1 = trim.gain(r1)
    candidates = [(t1, g1, r1)]
    if not trim.accepted(g1):
        try:
            t2 = trim.step_toward_one(t1, g1)
        except trim.TrimError as e:
            fail(f"trim failure: {e}")
        r2 = reads_at(t2)
        candidates.append((t2, trim.gain(r2), r2))
    t_kept, g_kept = trim.better([(c[0], c[1]) for c in candidates])
    r_kept = {c[0]: c[2] for c in candidates}[t_kept]
    off = trim.offset_word(r_kept)
    # 4. the corner's conversions at the kept trim
    c5, c95 = run.wave([(X5, t_kept, vdd, temp), (X95, t_kept, vdd, temp)])
    err5 = trim.error_lsb(X5, c5["code"], off)
    err95 = trim.error_lsb(X95, c95["code"], off)
    # 5. the model's raw codes at the same trim, against the transistors'
    try:
        params = params_future.result()
        m5, _ = model.predict(params, X5, t_kept)
        m95, _ = model.predict(params, X95, t_kept)
    except (model_params.ParamError, model.ModelError) as e:
        fail(f"model: {e}")
    params_pool.shutdown()

    print(f"trim_code = {t_kept}")
    print(f"gain_trimmed = {g_kept:.6f}")
    print(f"offset_word_lsb = {off:.2f}")
    print(f"code5 = {c5['code']}")
    print(f"code95 = {c95['code']}")
    print(f"ovr95 = {c95['ovr']}")
    print(f"err5_lsb = {err5:.3f}")
    print(f"err95_lsb = {err95:.3f}")
    print(f"model_code5 = {m5}")
    print(f"model_code95 = {m95}")
    print(f"agree5_lsb = {abs(m5 - c5['code'])}")
    print(f"agree95_lsb = {abs(m95 - c95['code'])}")
    print(f"t95_us = {c95['t_conv_us']:.4f}")
    print(f"iavdd_ua = {c95['iavdd_ua']:.2f}")
    print(f"conversions = {len(run.done)}")
    print(f"conversion_wall_max_s = {max(run.walls):.1f}")
    print(f"bench_wall_s = {time.time() - t_begin:.1f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
