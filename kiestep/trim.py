"""The trim procedure's arithmetic on raw codes, inputs given as fractions of full scale."""
import math

from kiestep import constants

FULL_SCALE_CODE = float(constants.FULL_SCALE_CODE)
MAX_RAW_CODE = 2 ** constants.CODE_BITS - 1
MAX_HOST_CODE = constants.FULL_SCALE_CODE - 1

# four reads a trim point: 10 % and 90 % of full scale, each also half an LSB higher
TRIM_READS = (0.10, 0.10 + 0.5 / FULL_SCALE_CODE, 0.90, 0.90 + 0.5 / FULL_SCALE_CODE)
SPAN = (TRIM_READS[2] - TRIM_READS[0]) * FULL_SCALE_CODE   # codes between 10 % and 90 %

# trim legs
TRIM_NOMINAL = 32                # trim steps in one unit: the 1-unit leg alone
TRIM_MAX = 63
FIXED_UNITS = constants.FINE_PER_COARSE - 1   # coarse units outside the trim legs
ACCEPT = 0.0017                  # |g - 1| accepted: resolution plus half a trim step (R5)


class TrimError(ValueError):
    """A trim that cannot be applied: reported, never clamped."""


def ideal_code(x):
    """Ideal code of an input at fraction x of full scale."""
    if not isinstance(x, (int, float)) or math.isnan(x):
        raise ValueError(f"input fraction must be a number, got {x!r}")
    return FULL_SCALE_CODE * x


def _check_reads(reads):
    """reads: dict input fraction -> raw code, holding exactly the four trim reads."""
    if not isinstance(reads, dict):
        raise ValueError("trim reads must map each input fraction to its code")
    missing = [x for x in TRIM_READS if not any(abs(x - k) < 1e-9 for k in reads)]
    if missing:
        raise ValueError(f"trim reads are missing inputs {missing}")
    out = {}
    for x in TRIM_READS:
        key = min(reads, key=lambda k: abs(k - x))
        code = reads[key]
        if isinstance(code, bool) or not isinstance(code, int) or code < 0 or code > MAX_RAW_CODE:
            raise ValueError(f"code at {x:.5f} of full scale is not a {constants.CODE_BITS}-bit "
                             f"count: {code!r}")
        out[x] = code
    return out


def gain(reads):
    """g = (mean code at 90 % - mean code at 10 %) / SPAN, from the four trim reads."""
    r = _check_reads(reads)
    lo = (r[TRIM_READS[0]] + r[TRIM_READS[1]]) / 2.0
    hi = (r[TRIM_READS[2]] + r[TRIM_READS[3]]) / 2.0
    return (hi - lo) / SPAN


def trim_from_gain(g):
    """Trim code that brings the coarse current to FINE_PER_COARSE g units:
        t = round(TRIM_NOMINAL (FINE_PER_COARSE g - FIXED_UNITS))

    Outside 0..63 is a trim failure, raised as TrimError and never clamped."""
    if not isinstance(g, (int, float)) or math.isnan(g) or g <= 0:
        raise ValueError(f"gain must be a positive number, got {g!r}")
    ratio = float(constants.FINE_PER_COARSE)
    t = int(math.floor(float(TRIM_NOMINAL) * (ratio * g - float(FIXED_UNITS)) + 0.5))
    if t < 0 or t > TRIM_MAX:
        raise TrimError(f"trim {t} for gain {g:.5f} is outside 0..{TRIM_MAX}")
    return t


def accepted(g):
    """True when the gain at a trim is within the acceptance band (R5)."""
    return abs(g - 1.0) <= ACCEPT


def step_toward_one(t, g):
    """The one corrective step: a gain above 1 means too little coarse current, so one more step."""
    t2 = t + 1 if g > 1.0 else t - 1
    if t2 < 0 or t2 > TRIM_MAX:
        raise TrimError(f"corrective step from trim {t} leaves 0..{TRIM_MAX}")
    return t2


def better(candidates):
    """candidates: list of (trim, gain); the one whose gain is nearer 1 (the first on a tie)."""
    if not candidates:
        raise ValueError("no trim candidates")
    return min(candidates, key=lambda c: abs(c[1] - 1.0))


def offset_word(reads):
    """Offset word in quarter LSB: mean(code - ideal) over the four reads at the kept trim."""
    r = _check_reads(reads)
    mean = sum(r[x] - ideal_code(x) for x in TRIM_READS) / len(TRIM_READS)
    return math.floor(4.0 * mean + 0.5) / 4.0


def error_lsb(x, code, offset):
    """Error at input x after offset subtraction: (code - offset word) - FULL_SCALE_CODE x."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"code must be an integer count, got {code!r}")
    return (code - offset) - ideal_code(x)


def host_code(code, offset):
    """What the host reports: raw count less the offset word, rounded, then saturated to the
    resolution, and over range when the corrected count passes MAX_HOST_CODE."""
    v = int(math.floor(code - offset + 0.5))
    return min(max(v, 0), MAX_HOST_CODE), v > MAX_HOST_CODE
