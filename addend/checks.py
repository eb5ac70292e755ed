# ==============================================================================
# checks.py               operating-point checks of every bench
# ==============================================================================
from .errors import BenchError

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
VBG_TARGET      = 1.200            # V
VBG_UNTRIMMED   = (1.136, 1.262)   # V, process shift plus mismatch inside the trim range
VBG_TRIM_TOL    = 3.0e-3           # V
VOUT_TOL        = 0.01             # share of the code's value
CODES           = range(8)
TRIM_CODES      = range(64)


def code_voltage(code):
    if code not in CODES:
        raise BenchError(f"output code {code!r} is not 0 to 7")
    return 1.0 + 0.2 * code


def alive(vbg):
    """The core has started: VBG before trim lies inside the trim range."""
    low, high = VBG_UNTRIMMED
    if not low <= vbg <= high:
        raise BenchError(f"VBG {vbg:.4f} V outside {low} V to {high} V: core dead or off its state")
    return vbg


def trimmed(vbg, code):
    if int(code) != code or int(code) not in TRIM_CODES:
        raise BenchError(f"trim code {code!r} is not 0 to 63")
    if abs(vbg - VBG_TARGET) > VBG_TRIM_TOL:
        raise BenchError(f"VBG {vbg:.4f} V after trim (code {int(code)}) is more than "
                         f"{VBG_TRIM_TOL * 1e3:.0f} mV from {VBG_TARGET} V")
    return vbg


def output(vout, code):
    target = code_voltage(code)
    if abs(vout - target) > VOUT_TOL * target:
        raise BenchError(f"VOUT {vout:.4f} V at code {code} is more than "
                         f"{VOUT_TOL * 100:.0f} % from {target:.1f} V")
    return vout


def untrimmed_output(vout, code, vbg):
    """VOUT of an untrimmed core, from its own VBG: the code's tap of the
    ladder (code + 5 of 12 units) times the buffer's gain of 2."""
    alive(vbg)
    code_voltage(code)
    target = vbg * (code + 5) / 12 * 2
    if abs(vout - target) > VOUT_TOL * target:
        raise BenchError(f"VOUT {vout:.4f} V at code {code} is more than "
                         f"{VOUT_TOL * 100:.0f} % from {target:.4f} V, its value from "
                         f"VBG {vbg:.4f} V before trim")
    return vout


def delivers(volts, surplus, low=0.0, high=1.13):
    """DR-3: with VBG forced from low to high (just below the live window),
    the core delivers more than its load at every point, so no false state
    exists in between."""
    if len(volts) != len(surplus) or len(volts) < 2:
        raise BenchError(f"{len(volts)} forced voltages and {len(surplus)} currents")
    if min(volts) > low + 1e-6 or max(volts) < high - 1e-6:
        raise BenchError(f"VBG forced from {min(volts):.3f} V to {max(volts):.3f} V, "
                         f"not {low} V to {high} V")
    worst = min(range(len(volts)), key=lambda k: surplus[k])
    if surplus[worst] <= 0:
        raise BenchError(f"the core delivers {surplus[worst] * 1e6:.3f} uA more than its load "
                         f"at VBG = {volts[worst]:.3f} V: a false state can hold there")
    return volts[worst], surplus[worst]
