"""Converter constants from kiestep/constants.toml, and the values derived from them."""
import os
import tomllib

SOURCE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "constants.toml")

with open(SOURCE, "rb") as f:
    _source = tomllib.load(f)

for _key in ("resolution_bits", "fine_per_coarse", "window_cycles", "nc_max", "nf_max", "n_chk",
             "n_add", "c_r_reset_cycles", "hold_cycles", "check_cycles", "load_cycles", "done_cycles"):
    if isinstance(_source[_key], bool) or not isinstance(_source[_key], int) or _source[_key] < 0:
        raise ValueError(f"{SOURCE}: {_key} must be a whole number, not {_source[_key]!r}")

# source values
RESOLUTION_BITS = _source["resolution_bits"]
FINE_PER_COARSE = _source["fine_per_coarse"]
FULL_SCALE_CURRENT = float(_source["full_scale_current"])
WINDOW_CYCLES = _source["window_cycles"]
NC_MAX = _source["nc_max"]
NF_MAX = _source["nf_max"]
N_CHK = _source["n_chk"]
N_ADD = _source["n_add"]
C_R_RESET_CYCLES = _source["c_r_reset_cycles"]
HOLD_CYCLES = _source["hold_cycles"]
CHECK_CYCLES = _source["check_cycles"]
LOAD_CYCLES = _source["load_cycles"]
DONE_CYCLES = _source["done_cycles"]
if FINE_PER_COARSE < 2 or FINE_PER_COARSE & (FINE_PER_COARSE - 1):
    raise ValueError(f"{SOURCE}: fine_per_coarse must be a power of two, not {FINE_PER_COARSE}")

# code
FULL_SCALE_CODE = 2 ** RESOLUTION_BITS
LSB_PER_COARSE = FINE_PER_COARSE
FULL_SCALE_COARSE_STEPS = FULL_SCALE_CODE // FINE_PER_COARSE
FINE_SHIFT = FINE_PER_COARSE.bit_length() - 1
MAX_CODE = FINE_PER_COARSE * NC_MAX + NF_MAX
CODE_BITS = MAX_CODE.bit_length()

# cycles
RESET_CYCLES = C_R_RESET_CYCLES + N_CHK + HOLD_CYCLES
OVERHEAD_CYCLES = WINDOW_CYCLES + CHECK_CYCLES + LOAD_CYCLES + DONE_CYCLES
LONGEST_CYCLES = OVERHEAD_CYCLES + NC_MAX + NF_MAX

# counter widths
COARSE_BITS = NC_MAX.bit_length()
FINE_BITS = NF_MAX.bit_length()
CYCLE_COUNT_BITS = max(RESET_CYCLES, WINDOW_CYCLES).bit_length()
REPLICA_COUNT_BITS = max(N_ADD.bit_length(), 1)

