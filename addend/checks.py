# ==============================================================================
# checks.py               operating-point checks of every bench
# ==============================================================================
from .errors import BenchError
from .measure import value_at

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


# ------------------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------------------
LIVE_BAND       = 0.03             # V either side of the live point, where the net current passes zero
COMPARATOR_GAIN = 32               # MNS is thirty-two times MND


def live_point(volts, surplus):
    """The live state of the released branch: where the net current into VBG
    turns from surplus to deficit, inside the untrimmed window."""
    crossings = [(volts[k] * surplus[k + 1] - volts[k + 1] * surplus[k]) / (surplus[k + 1] - surplus[k])
                 for k in range(len(volts) - 1) if surplus[k] > 0 >= surplus[k + 1]]
    inside = [v for v in crossings if VBG_UNTRIMMED[0] <= v <= VBG_UNTRIMMED[1]]
    if len(inside) != 1:
        raise BenchError(f"the released branch crosses zero downwards at "
                         f"{', '.join(f'{v:.3f}' for v in crossings) or 'no voltage'} V, "
                         f"so it has no single live point inside {VBG_UNTRIMMED[0]} V to {VBG_UNTRIMMED[1]} V")
    return inside[0]


def one_live_state(holding, released, top):
    """W-4: each branch is (volts, surplus, excess, pullup, q5), swept from 0 V to
    VDD (top) with st forced. A branch counts only where the comparator,
    left to itself, would hold st there: holding where COMPARATOR_GAIN times
    MND's copy of the excess stays below MPSU's pull-up, released where it
    exceeds it. Below the live point every counted point must show surplus,
    above it deficit. Returns each branch's least surplus and deficit in A
    with the voltage, or None where a branch counts no point, and the
    release margin: Q5's live current over its current where the holding
    branch first lets go on the way up."""
    branches = {}
    for name, branch in (("holding", holding), ("released", released)):
        if len({len(column) for column in branch}) != 1 or len(branch[0]) < 2:
            raise BenchError(f"{name} branch: columns of unequal or too short length")
        order = sorted(range(len(branch[0])), key=lambda k: branch[0][k])
        branches[name] = [[column[k] for k in order] for column in branch]
        volts = branches[name][0]
        if volts[0] > 1e-6 or volts[-1] < top - 1e-6:
            raise BenchError(f"{name} branch forced from {volts[0]:.3f} V to {volts[-1]:.3f} V, "
                             f"not 0 V to {top} V")
    if len(branches["holding"][0]) != len(branches["released"][0]) or any(
            abs(a - b) > 1e-6 for a, b in zip(branches["holding"][0], branches["released"][0])):
        raise BenchError("the two branches were not swept over the same voltages")

    volts = branches["released"][0]
    live = live_point(volts, branches["released"][1])
    pullup = branches["released"][3]     # MPSU saturates only while st is low
    figures = {"live_v": live}
    for name, releases in (("holding", False), ("released", True)):
        _, surplus, excess, _, _ = branches[name]
        counted = [k for k in range(len(volts))
                   if (COMPARATOR_GAIN * excess[k] > pullup[k]) == releases]
        below = [k for k in counted if volts[k] < live - LIVE_BAND]
        above = [k for k in counted if volts[k] > live + LIVE_BAND]
        least = min(below, key=lambda k: surplus[k]) if below else None
        most = max(above, key=lambda k: surplus[k]) if above else None
        figures[f"{name}_surplus"] = (surplus[least], volts[least]) if below else None
        figures[f"{name}_deficit"] = (-surplus[most], volts[most]) if above else None
    if figures["holding_surplus"] is None:
        raise BenchError("the start-up does not hold at any point below the live state, "
                         "not even with the core dead")
    if figures["released_deficit"] is None:
        raise BenchError("the start-up is not released at any point above the live state")

    _, _, excess, _, q5 = branches["holding"]
    first = next(k for k in range(len(volts)) if COMPARATOR_GAIN * excess[k] > pullup[k])
    q5_live = value_at(volts, branches["released"][4], live)
    if q5[first] <= 0 or q5_live <= 0:
        raise BenchError(f"Q5 carries {q5[first]:.3g} A at the release and {q5_live:.3g} A live")
    figures["release_margin"] = q5_live / q5[first]
    figures["release_at_v"] = volts[first]
    return figures
