# ==============================================================================
# measure.py              figures from bench waveforms
# ==============================================================================
import cmath
import math

from .errors import BenchError

CREST_FACTOR = 6.6   # peak-to-peak over rms for a 0.1 Hz to 10 Hz record


def _paired(xs, ys, what):
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError(f"{what}: {len(xs)} and {len(ys)} points")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise BenchError(f"{what}: the sweep does not rise")


# ------------------------------------------------------------------------------
# Temperature coefficient
# ------------------------------------------------------------------------------
def box_tc_ppm(temps, volts, reference):
    """Box method: (Vmax - Vmin) / (Vref (Tmax - Tmin)), in ppm/C."""
    _paired(temps, volts, "temperature sweep")
    if reference <= 0:
        raise BenchError(f"reference voltage {reference} is not positive")
    span = max(temps) - min(temps)
    return (max(volts) - min(volts)) / (reference * span) * 1e6


def value_at(xs, ys, x):
    """Linear interpolation of ys at x, which must lie inside the sweep."""
    _paired(xs, ys, "sweep")
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"{x} lies outside the sweep {xs[0]} to {xs[-1]}")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise BenchError(f"{x} not found in the sweep")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def final_value(times, values, window, flatness):
    """Mean over the last window seconds, which must stay within flatness (relative)."""
    _paired(times, values, "transient")
    tail = [v for t, v in zip(times, values) if t >= times[-1] - window]
    if len(tail) < 2:
        raise BenchError("transient: fewer than two points in the final window")
    mean = sum(tail) / len(tail)
    spread = max(tail) - min(tail)
    if mean == 0 or spread > flatness * abs(mean):
        raise BenchError(f"transient: not settled at the end (spread {spread:.3g} V "
                         f"about {mean:.4g} V)")
    return mean


DAMPING_FLOOR = 0.05   # of the first extremum: smaller extrema are not counted


def damping_ratio(times, values, start, final):
    """The damping ratio of a response's dominant pair, from values after
    start about their final value. A damped sinusoid's successive extrema of
    opposite sign stand in the ratio r = exp(-pi zeta / sqrt(1 - zeta^2)),
    so zeta = -ln r / sqrt(pi^2 + ln^2 r); the least zeta over the successive
    pairs of extrema above DAMPING_FLOOR of the largest is returned, and 0
    for a ratio of 1 or more. With no second extremum above the floor, zeta
    is at least that of r = DAMPING_FLOOR (0.690), which is returned as the
    bound the record can show."""
    _paired(times, values, "transient")
    deviation = [(t, v - final) for t, v in zip(times, values) if t >= start]
    if len(deviation) < 3:
        raise BenchError("damping: fewer than three points after the step")
    # the largest deviation between successive crossings of the final value
    extrema = []
    for t, d in deviation:
        if d == 0:
            continue
        if extrema and (d > 0) == (extrema[-1] > 0):
            if abs(d) > abs(extrema[-1]):
                extrema[-1] = d
        else:
            extrema.append(d)
    if not extrema:
        raise BenchError("damping: the response never leaves its final value")
    largest = max(abs(d) for d in extrema)
    counted = [d for d in extrema if abs(d) >= DAMPING_FLOOR * largest]
    ratios = [abs(b / a) for a, b in zip(counted, counted[1:])]
    ratios.append(DAMPING_FLOOR)
    worst = max(ratios)
    if worst >= 1:
        return 0.0
    log = math.log(worst)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def peak_to_peak(times, values, start, stop):
    """max - min of values over start to stop, which the record must cover."""
    _paired(times, values, "transient")
    if times[0] > start or times[-1] < stop:
        raise BenchError(f"transient: {times[0]:.3g} s to {times[-1]:.3g} s does not cover "
                         f"{start:.3g} s to {stop:.3g} s")
    window = [v for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 2:
        raise BenchError("transient: fewer than two points in the window")
    return max(window) - min(window)


def settle_time(times, values, final, tolerance, start):
    """Time after start at which values enter final +- tolerance*final for good."""
    _paired(times, values, "transient")
    band = tolerance * abs(final)
    if abs(values[-1] - final) > band:
        raise BenchError("transient: ends outside the settling band")
    last_out = None
    for t, v in zip(times, values):
        if abs(v - final) > band:
            last_out = t
    if last_out is None or last_out <= start:
        return 0.0
    return last_out - start


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def tian_loop_gain(v_forward, v_return, i_forward, i_return):
    """Loop gain T from the two injections at one break point.

    Voltage injection: v_forward is the node on the driving side of the
    source, v_return the node on the loaded side.  Current injection:
    i_forward flows from the driving side into the joint, i_return from the
    joint into the load.
    """
    if v_return == 0 or i_return == 0:
        raise BenchError("loop gain: no signal reaches the loaded side of the break")
    tv = -v_forward / v_return
    ti = -i_forward / i_return
    denominator = tv + ti + 2
    if denominator == 0:
        raise BenchError("loop gain: singular injection data")
    return (tv * ti - 1) / denominator


def phase_margin(freqs, gains, unstable_poles=0):
    """Phase margin in degrees at the first downward unity crossing of |T|.

    unstable_poles = 1 is for a loop whose opened system has one pole in the
    right half-plane, as the core's shunt loop has while the self-bias loop
    runs away with the shunt's gate held. Its T starts near 180 degrees, and
    the margin is the distance of T's phase at the crossing from -1. Whether
    such a loop turns once round -1 the stable way is decided by
    nyquist_turns, which the bench must check first.
    """
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise BenchError(f"loop gain: {len(freqs)} frequencies and {len(gains)} gains")
    if unstable_poles not in (0, 1):
        raise BenchError(f"loop gain: {unstable_poles} unstable open-loop poles not handled")
    magnitudes = [abs(g) for g in gains]
    if magnitudes[0] <= 1:
        raise BenchError(f"loop gain: |T| = {magnitudes[0]:.3g} at the lowest frequency, "
                         "no loop to judge")
    starts_inverted = abs(cmath.phase(gains[0])) > math.pi / 2
    if unstable_poles == 0 and starts_inverted:
        raise BenchError("loop gain: positive feedback at the lowest frequency")
    if unstable_poles == 1 and not starts_inverted:
        raise BenchError("loop gain: starts near 0 degrees, not as a loop round an unstable pole")
    phases = [cmath.phase(gains[0])]
    for gain in gains[1:]:
        step = cmath.phase(gain) - phases[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phases.append(phases[-1] + step)
    for k in range(1, len(freqs)):
        if magnitudes[k - 1] > 1 >= magnitudes[k]:
            m0, m1 = math.log(magnitudes[k - 1]), math.log(magnitudes[k])
            share = m0 / (m0 - m1)
            phase = math.degrees(phases[k - 1] + share * (phases[k] - phases[k - 1]))
            if unstable_poles == 0:
                return 180.0 + phase
            return abs((phase - 180.0 + 180.0) % 360.0 - 180.0)
    raise BenchError("loop gain: |T| never falls through 1 in the sweep")


def nyquist_turns(freqs, gains, closure_deg=15.0, high_end=0.5, largest_step_deg=90.0):
    """Net counter-clockwise turns of T round -1 over the whole Nyquist contour.

    The contour runs from the highest swept frequency down to the lowest on
    the mirror image (T at -f is conj(T at f)), across the real axis to the
    sweep itself, up to the highest frequency, and back across the real axis
    to its start. A loop with P open-loop poles in the right half-plane is
    stable when it turns P times. The closures are straight chords, which
    hold only where the sweep reaches the ends of the plot: at the lowest
    frequency T must lie within closure_deg of the real axis, seen from the
    origin and from -1 (the DC gain is real), and at the highest |T| must be
    below high_end. A step that turns by more than largest_step_deg round -1
    leaves the count in doubt. Each of these gives no figure.
    """
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise BenchError(f"nyquist: {len(freqs)} frequencies and {len(gains)} gains")
    for value in list(freqs) + [part for g in gains for part in (g.real, g.imag)]:
        if not math.isfinite(value):
            raise BenchError("nyquist: a frequency or gain is not finite")
    if freqs[0] > freqs[-1]:
        freqs, gains = list(reversed(freqs)), list(reversed(gains))
    if freqs[0] <= 0 or any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise BenchError("nyquist: the frequencies are not positive and in order")

    lowest, highest = gains[0], gains[-1]
    slope = math.tan(math.radians(closure_deg))
    if abs(lowest.imag) > slope * min(abs(lowest.real), abs(lowest.real + 1)):
        raise BenchError(f"nyquist: T = {lowest:.3g} at {freqs[0]:.3g} Hz, off the real axis, "
                         "so the sweep does not reach low enough to close the plot at DC")
    if abs(highest) >= high_end:
        raise BenchError(f"nyquist: |T| = {abs(highest):.3g} at {freqs[-1]:.3g} Hz, "
                         "so the sweep does not reach high enough to close the plot")

    contour = [g.conjugate() for g in reversed(gains)] + list(gains)
    contour.append(contour[0])
    total = 0.0
    for here, there in zip(contour, contour[1:]):
        if here == -1 or there == -1:
            raise BenchError("nyquist: T passes through -1")
        step = cmath.phase((1 + there) / (1 + here))
        if abs(step) > math.radians(largest_step_deg):
            raise BenchError(f"nyquist: T turns by {math.degrees(step):.0f} degrees round -1 "
                             "between two points, too coarse a sweep to count")
        total += step
    turns = total / (2 * math.pi)
    if abs(turns - round(turns)) > 1e-6:
        raise BenchError(f"nyquist: the contour does not close ({turns:.6f} turns)")
    return int(round(turns))


def gain_at(freqs, gains, frequency):
    """|gain| at frequency, interpolated on log-log axes."""
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise BenchError("gain: sweep too short")
    if not freqs[0] <= frequency <= freqs[-1]:
        raise BenchError(f"gain: {frequency} Hz outside the sweep")
    logs = [math.log(f) for f in freqs]
    mags = [math.log(abs(g)) if abs(g) > 0 else -700.0 for g in gains]
    return math.exp(value_at(logs, mags, math.log(frequency)))


# ------------------------------------------------------------------------------
# Rejection and noise
# ------------------------------------------------------------------------------
def rejection_db(gain):
    if gain <= 0:
        raise BenchError("rejection: zero gain from the supply, circuit dead")
    return -20 * math.log10(gain)


def noise_vpp(freqs, densities, low=0.1, high=10.0):
    """Peak-to-peak noise from an output density in V/sqrt(Hz) between low and high."""
    _paired(freqs, densities, "noise")
    if freqs[0] > low or freqs[-1] < high:
        raise BenchError(f"noise: sweep {freqs[0]} Hz to {freqs[-1]} Hz misses {low} to {high} Hz")
    power = 0.0
    for (f0, d0), (f1, d1) in zip(zip(freqs, densities), zip(freqs[1:], densities[1:])):
        a, b = max(f0, low), min(f1, high)
        if b <= a:
            continue
        s0 = value_at([f0, f1], [d0 * d0, d1 * d1], a)
        s1 = value_at([f0, f1], [d0 * d0, d1 * d1], b)
        power += 0.5 * (s0 + s1) * (b - a)
    return CREST_FACTOR * math.sqrt(power)


def noise_split(densities, total):
    """Each device's share of the output noise power at one frequency.

    densities maps a device to its density and total is the output density,
    both in V/sqrt(Hz). Returns (device, density, share in %) from the largest
    down. The devices' powers must add up to the total's, or the split has
    missed or double-counted a source.
    """
    if not densities:
        raise BenchError("noise split: no device densities")
    if total <= 0:
        raise BenchError(f"noise split: output density {total} is not positive")
    power = sum(d * d for d in densities.values())
    if abs(power - total * total) > 0.02 * total * total:
        raise BenchError(f"noise split: devices add up to {math.sqrt(power):.4g} V/rtHz, "
                         f"the output has {total:.4g}")
    ranked = sorted(densities.items(), key=lambda item: -abs(item[1]))
    return [(name, density, 100 * density * density / (total * total)) for name, density in ranked]


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------
def least_headroom(devices):
    """The device with the least |VDS| - |VDSAT|, from {name: (vds, vdsat)}."""
    if not devices:
        raise BenchError("headroom: no devices")
    margins = {name: abs(vds) - abs(vdsat) for name, (vds, vdsat) in devices.items()}
    name = min(margins, key=margins.get)
    return name, margins[name]


def share_pct(part, whole):
    """part as a percentage of whole, which must be positive."""
    if whole <= 0:
        raise BenchError(f"share: reference {whole} is not positive")
    return 100 * part / whole


# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------
def worst_error_pct(outputs):
    """Largest |VOUT - target| / target over {code: vout}, in percent."""
    from .checks import code_voltage
    if not outputs:
        raise BenchError("function: no code measured")
    return max(abs(v - code_voltage(c)) / code_voltage(c) * 100 for c, v in outputs.items())
