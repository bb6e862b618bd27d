"""One Kiestep conversion on transistors in ngspice, with the control logic as d_cosim."""
import os
import re
import shutil
import subprocess

from kiestep import constants, corners

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FULL_SCALE_A = constants.FULL_SCALE_CURRENT
IREF_A = 3.125e-6
T_CLK = 10e-9
T_START = 33e-9            # START falls mid-cycle; the conversion starts on the edge at 40 ns
MAX_CYCLES = 4 + constants.RESET_CYCLES + constants.LONGEST_CYCLES   # to START's edge, then both caps


class ConversionError(RuntimeError):
    """A conversion that did not finish or could not be read: never a code."""


def spiceinit(pdk_root):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for osdi in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{osdi}")
    return "\n".join(lines) + "\n"


def corner_header(header_text, vdd, temp):
    """The kit's corner lines from signoff's header, at this run's supply and temperature."""
    out = []
    for line in header_text.splitlines():
        low = line.strip().lower()
        if low.startswith(".temp") or low.startswith(".param vdd"):
            continue
        out.append(line)
    out.append(f".temp {temp:g}")
    out.append(f".param vdd={vdd:g}")
    return "\n".join(out) + "\n"


CORE = """.include {netlist}
.include {root}/spice/kiestep_core.spice
xcore VDDA 0 VDD 0 CLK IIN IREF RSTNL WINL CENL FENL TENL TRSTNL CMPENL CTH CZC
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 kiestep_core
"""


WAVE_NODES = ("v(xcore.out)", "v(xcore.vg)", "v(xcore.vth)", "v(RSTNL)", "v(WINL)", "v(CENL)",
              "v(FENL)", "v(DONE)")


def deck(header, netlist, vvp, x, trim, vdd, temp, t_stop=None, dut=None, wave=None):
    """The deck of one conversion of an input at fraction x of full scale with trim code `trim`.

    dut replaces the macro's core (the leaf cells and kiestep_core) with other lines; the tests of
    this bench's measurements use it to put comparator decisions at known times. wave names a file
    to which the integrator's output, VG, VTH and the phase controls are also written."""
    wave_save = " ".join(WAVE_NODES) if wave else ""
    wave_write = f"wrdata {wave} {' '.join(WAVE_NODES)}" if wave else ""
    if not 0 <= trim <= 63:
        raise ValueError(f"trim {trim} outside 0..63")
    if not 0.0 <= x <= 1.2:
        raise ValueError(f"input fraction {x} outside 0..1.2")
    half = vdd / 2
    t_stop = t_stop or (T_START + (MAX_CYCLES + 5) * T_CLK)
    bits = [(trim >> k) & 1 for k in range(6)]
    trims = "\n".join(f"vtrim{k} trim{k}_s 0 {b * vdd:g}\nrtrim{k} trim{k}_s TRIM{k} 1k"
                      for k, b in enumerate(bits))
    codes = " ".join(f"c{k}" for k in range(constants.CODE_BITS))
    dcodes = " ".join(f"dc{k}" for k in range(constants.CODE_BITS))
    return f"""* Kiestep conversion: x = {x:.6f} of full scale, TRIM = {trim}, {vdd:g} V, {temp:g} C
{corner_header(header, vdd, temp)}
* With an XSPICE instance in the deck ngspice 45 runs at trtol = 1 whatever .option trtol says;
* xtrtol sets it back to 7. chgtol = 1e-13 C raises the floor of each capacitor's charge tolerance
* (reltol x chgtol) to 1e-17 C, 1/390 of one LSB's charge. Together they cut a conversion's CPU
* time to about a third and left all 30 codes of the adc bench at the three corners as they were;
* reltol = 3e-4 on top of them moved codes by one LSB (doc/runs/ci_time.md).
* The maximum time step stays 0.5 ns: at 1 ns a conversion at fast stopped with "Timestep too
* small" at 5.5 ns (doc/runs/ci_time.md).
.option xtrtol=7 chgtol=1e-13
* The whole core's operating point at the slow process needs more than the default 100 Newton
* iterations (doc/failures.md); signoff's options leave itl1 at its default for the block benches.
.option itl1=300
{dut if dut is not None else CORE.format(netlist=netlist, root=ROOT)}

* supplies through the bench's 0.5 ohm
vdda vdda_s 0 {vdd:g}
rvdda vdda_s VDDA 0.5
vddd vddd_s 0 {vdd:g}
rvddd vddd_s VDD 0.5

* 100 MHz clock: 100 ps edges, 50 ohm, a kit clock buffer standing for the chip's clock tree
vclk clk_s 0 pulse(0 {vdd:g} 0 100p 100p 4.9n 10n)
rclk clk_s clk_r 50
xclkbuf CLK clk_r VDD 0 sg13g2_buf_4

* RST_N rises at 13 ns, START is high from 23 ns to {T_START * 1e9:g} ns
vrstn rstn_s 0 pwl(0 0 13n 0 13.1n {vdd:g})
rrstn rstn_s RSTN 1k
crstn RSTN 0 10f
vstart start_s 0 pwl(0 0 23n 0 23.1n {vdd:g} {T_START * 1e9:g}n {vdd:g} {T_START * 1e9 + 0.1:g}n 0)
rstart start_s START 1k
cstart START 0 10f

* the sense mirror and the reference, as Norton sources sinking out of the macro. The sense
* current rises over the first 20 ns, long before the window: with it at its full value in the
* operating point, some inputs at slow found no operating point (the input dump at pA levels).
iin IIN 0 pwl(0 0 20n {x * FULL_SCALE_A:.6e})
riin IIN 0 1G
ciin IIN 0 0.3p
iref IREF 0 dc {IREF_A:.6e}
rref IREF 0 1G
cref IREF 0 0.3p

* trim pins
{trims}

* control logic: Icarus through d_cosim; bridges at VDD/2 with 50 ps edges
abin [CLK RSTN START CTH CZC] [dclk drstn dstart dcth dczc] abr
.model abr adc_bridge in_low={half:g} in_high={half:g} rise_delay=50p fall_delay=50p
adut [dclk drstn dstart dcth dczc] [drstn_o dwin dcen dfen dten dtrstn dcmpen {dcodes} ddone dovr dbusy] dut
.model dut d_cosim simulation="ivlng" sim_args=["{vvp}"]
about [drstn_o dwin dcen dfen dten dtrstn dcmpen {dcodes} ddone dovr dbusy]
+ [RSTNL WINL CENL FENL TENL TRSTNL CMPENL {codes} DONE OVR BUSY] dbr
.model dbr dac_bridge out_low=0 out_high={vdd:g} t_rise=50p t_fall=50p

.control
save v(RSTNL) v(BUSY) v(DONE) v(OVR) {" ".join(f"v({c})" for c in codes.split())} i(vdda) {wave_save}
stop when v(DONE) > {half:g}
tran 20p {t_stop:.4e} 0 0.5n
meas tran t_start when v(BUSY)={half:g} rise=1
meas tran t_e0 when v(RSTNL)={half:g} rise=1
meas tran t_done when v(DONE)={half:g} rise=1
let t_read = t_done - 3n
{chr(10).join(f"meas tran b{k} find v(c{k}) at=$&t_read" for k in range(constants.CODE_BITS))}
meas tran ovr find v(OVR) at=$&t_read
meas tran i_avdd avg i(vdda) from=t_start to=t_done
let code = 0
{chr(10).join(f"let code = code + {2 ** k} * (b{k} gt {half:g})" for k in range(constants.CODE_BITS))}
let ovr_bit = ovr gt {half:g}
let t_conv_us = (t_done - t_e0) * 1e6
let iavdd_ua = -i_avdd * 1e6
echo "KIESTEP code = $&code"
echo "KIESTEP ovr = $&ovr_bit"
echo "KIESTEP t_conv_us = $&t_conv_us"
echo "KIESTEP iavdd_ua = $&iavdd_ua"
{wave_write}
.endc
.end
"""


RESULT = re.compile(r"^KIESTEP (\w+) = (\S+)\s*$")


def parse(log):
    """Figures from a conversion's log; every one must be present and a number."""
    found = {}
    for line in log.splitlines():
        m = RESULT.match(line.strip())
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ConversionError(f"unreadable figure in line: {line.strip()!r}")
    need = ("code", "ovr", "t_conv_us", "iavdd_ua")
    missing = [k for k in need if k not in found]
    if missing:
        raise ConversionError(f"conversion log lacks {', '.join(missing)}")
    code = found["code"]
    if code != int(code) or not 0 <= code < 2 ** constants.CODE_BITS:
        raise ConversionError(f"code {code} is not a {constants.CODE_BITS}-bit count")
    if found["t_conv_us"] <= 0:
        raise ConversionError(f"conversion time {found['t_conv_us']} us is not positive")
    found["code"] = int(code)
    found["ovr"] = int(found["ovr"])
    return found


def run_ngspice(workdir, deck_name, text, pdk_root, timeout_s, error, bad=()):
    """Write deck_name (and a .spiceinit) in workdir, run ngspice on it with one thread, keep its
    log beside it, and return the log; raise `error` on a time-out, a non-zero exit, or an error
    line in the log (a failed meas among them). With timeout_s None the run has no wall-clock
    limit of its own: under signoff the bench's `minutes` bound it, and a wall-clock limit per
    deck fails runs on a loaded machine."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(spiceinit(pdk_root))
    with open(os.path.join(workdir, deck_name), "w") as f:
        f.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    try:
        res = subprocess.run(["ngspice", "-b", deck_name], cwd=workdir, env=env,
                             capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise error(f"{deck_name} in {workdir} timed out after {timeout_s} s")
    log = res.stdout + res.stderr
    log_name = os.path.splitext(deck_name)[0] + ".log"
    with open(os.path.join(workdir, log_name), "w") as f:
        f.write(log)
    if res.returncode != 0:
        raise error(f"ngspice exited {res.returncode} in {workdir}")
    for word in ("Error:", "error:", "Timestep too small", "failed!") + tuple(bad):
        if word in log:
            raise error(f"ngspice reported '{word.strip(':')}' in {workdir}/{log_name}")
    return log


RTL = ("kiestep_constants_pkg.sv", "kiestep_ctrl_cosim.v", "kiestep_ctrl.sv")


def compile_logic(outdir):
    """The control logic compiled for d_cosim into outdir; returns the .vvp path."""
    vvp = os.path.join(outdir, "kiestep_ctrl.vvp")
    src = [os.path.join(ROOT, "rtl", f) for f in RTL]
    res = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, capture_output=True, text=True)
    if res.returncode != 0:
        raise ConversionError(f"iverilog failed:\n{res.stdout}{res.stderr}")
    return vvp




def cell_netlist(outdir):
    """The leaf cells' schematics in one file in outdir, for runs outside signoff; returns its path."""
    os.makedirs(outdir, exist_ok=True)
    path = os.path.join(outdir, "cells.spice")
    with open(path, "w") as f:
        for cell in corners.CELLS:
            f.write(open(os.path.join(ROOT, "spice", f"{cell}.spice")).read() + "\n")
    return path


LOGIC = "kiestep_ctrl.vvp"
WAVE = "wave.txt"


def run(workdir, header, netlist, vvp, x, trim, vdd, temp, pdk_root, timeout_s=None, dut=None,
        wave=None):
    """Run one conversion in workdir; returns its figures or raises ConversionError.

    ngspice lowercases the strings of a .model line and may do so to control lines, so a path with
    capitals (a clone under /tmp/tmp.RQd...) would not be found: the compiled logic is copied into
    the run folder and named there, and the wave file is written there and copied to `wave`."""
    os.makedirs(workdir, exist_ok=True)
    logic = os.path.join(workdir, LOGIC)
    if not (os.path.exists(logic) and os.path.samefile(vvp, logic)):
        shutil.copyfile(vvp, logic)
    text = deck(header, netlist, LOGIC, x, trim, vdd, temp, dut=dut, wave=WAVE if wave else None)
    figures = parse(run_ngspice(workdir, "conversion.sp", text, pdk_root, timeout_s,
                                ConversionError))
    if wave:
        shutil.copyfile(os.path.join(workdir, WAVE), wave)
    return figures
