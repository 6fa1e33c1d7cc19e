# ============================================================================
# measure.py   Waveform measurements for the benches
# ============================================================================

from typing import NamedTuple

import numpy as np

F0          = 2.0e9
PERIOD      = 1.0 / F0
CODE_PERIOD = 8 * PERIOD
LOAD_OHM    = 50.0
STEP_LIMIT  = 0.25

# wrdata prints time to nine digits, so a window edge may miss the record by a hair
TIME_SLACK  = 1e-15


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def whole_cycles(t_start, t_stop, period):
    # guard against 4.0 periods arriving as 3.9999999
    cycles = int(np.floor((t_stop - t_start) / period + 1e-9))
    if cycles < 1:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is under one period")
    return t_stop - cycles * period, t_stop


def code_periods(t_start, t_stop, minimum):
    """Whole clk_code periods ending at t_stop, at least minimum of them."""
    periods = int(np.floor((t_stop - t_start) / CODE_PERIOD + 1e-9))
    if periods < minimum:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s holds {max(periods, 0)} whole "
                         f"clk_code periods, under the {minimum} required")
    return t_stop - periods * CODE_PERIOD, t_stop


def same_phase(first, second, period=CODE_PERIOD):
    """Whether two windows have equal length and start at the same phase of the period."""
    offset = (second[0] - first[0]) / period
    return abs(offset - round(offset)) < 1e-6 and \
        abs((second[1] - second[0]) - (first[1] - first[0])) < 1e-6 * period


def window(t, x, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.size < 2:
        raise ValueError("time and signal differ in length or hold under two samples")
    if not t[0] - TIME_SLACK <= t_start < t_stop <= t[-1] + TIME_SLACK:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is outside the record "
                         f"{t[0]:g} to {t[-1]:g} s")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    return times, np.interp(times, t, x)


# ----------------------------------------------------------------------------
# Fundamental, average and power
# ----------------------------------------------------------------------------

def fundamental(t, v, f0, t_start, t_stop):
    return tone(t, v, f0, *whole_cycles(t_start, t_stop, 1.0 / f0))


def tone(t, v, frequency, t_start, t_stop):
    """Phasor of one spectral line over a window that holds whole cycles of it."""
    cycles = (t_stop - t_start) * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s holds {cycles:.4f} cycles "
                         f"of {frequency:g} Hz, not a whole number")
    times, values = window(t, v, t_start, t_stop)

    # trapezoid error is (w h)^2 / 12, so steps up to 10 ps keep 0.1 % at 2 GHz
    kernel = np.exp(-2j * np.pi * frequency * times)
    return 2.0 * np.trapezoid(values * kernel, times) / (t_stop - t_start)


def sidebands(t, v, carrier, offset, t_start, t_stop):
    """Lines at carrier - offset and carrier + offset in dBc, in that order."""
    reference = abs(tone(t, v, carrier, t_start, t_stop))
    if not reference > 0:
        raise ValueError(f"no line at {carrier:g} Hz to refer the sidebands to")
    lines = [abs(tone(t, v, carrier + sign * offset, t_start, t_stop)) for sign in (-1, 1)]
    return tuple(20.0 * np.log10(max(line, 1e-30) / reference) for line in lines)


def average(t, x, t_start, t_stop):
    times, values = window(t, x, t_start, t_stop)
    return np.trapezoid(values, times) / (t_stop - t_start)


def power_dbm(amplitude, load=LOAD_OHM):
    if not amplitude > 0:
        raise ValueError(f"amplitude {amplitude} has no power in dBm")
    return 10.0 * np.log10(amplitude**2 / (2.0 * load) / 1e-3)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

class Step(NamedTuple):
    first:  int
    second: int
    change: float
    reason: str


def code_table(codes, amplitudes):
    codes = [int(code) for code in codes]
    if len(codes) != len(amplitudes):
        raise ValueError("codes and amplitudes differ in length")
    if len(set(codes)) != len(codes):
        raise ValueError("repeated code")
    return dict(zip(codes, (float(amplitude) for amplitude in amplitudes)))


def endpoint_lsb(table):
    missing = [code for code in (0, 127) if code not in table]
    if missing:
        raise ValueError(f"endpoint code {missing} missing")

    lsb = (table[127] - table[0]) / 127
    if not lsb > 0:
        raise ValueError(f"endpoint LSB {lsb} is not positive")
    return lsb


def inl_endpoint(codes, amplitudes, at_codes):
    table = code_table(codes, amplitudes)
    lsb = endpoint_lsb(table)

    missing = [code for code in at_codes if code not in table]
    if missing:
        raise ValueError(f"INL code {missing} missing")
    return {code: (table[code] - table[0]) / lsb - code for code in at_codes}


def wrong_steps(codes, amplitudes, words, lsb):
    if not len(codes) == len(amplitudes) == len(words):
        raise ValueError("codes, amplitudes and words differ in length")

    failures = []
    for k in range(len(codes) - 1):
        first, second = int(codes[k]), int(codes[k + 1])
        change = amplitudes[k + 1] - amplitudes[k]
        same_word = tuple(words[k]) == tuple(words[k + 1])
        reason = step_fault(change, second - first, same_word, lsb)
        if reason:
            failures.append(Step(first, second, change, reason))
    return failures


def step_fault(change, code_change, same_word, lsb):
    if same_word:
        return "repeated word moves" if abs(change) > STEP_LIMIT * lsb else ""

    line_change = code_change * lsb
    if change * line_change < 0:
        return "moves the wrong way"
    if abs(change) < STEP_LIMIT * abs(line_change):
        return "too small"
    return ""


# ----------------------------------------------------------------------------
# Gate pulses
# ----------------------------------------------------------------------------

def crossings(t, v, threshold):
    """Interpolated times where v crosses threshold, and whether each crossing rises."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and signal differ in length or hold under two samples")

    high = v > threshold
    edges = np.flatnonzero(high[1:] != high[:-1])
    times = t[edges] + (threshold - v[edges]) * (t[edges + 1] - t[edges]) \
        / (v[edges + 1] - v[edges])
    return times, high[edges + 1]


def high_pulses(t, v, threshold):
    times, rising = crossings(t, v, threshold)

    # a pulse cut by either end of the record has no width
    if rising.size and not rising[0]:
        times, rising = times[1:], rising[1:]
    if rising.size and rising[-1]:
        times, rising = times[:-1], rising[:-1]
    return times[1::2] - times[0::2]


def pulse_timing(t, v, threshold, t_start, t_stop, period):
    """Mean width of the high pulses rising in the window, and the mean phase of their rising edges."""
    times, rising = crossings(t, v, threshold)
    rises = times[rising & (times >= t_start) & (times < t_stop)]
    falls = times[~rising]

    # a pulse cut by the end of the record has no width
    rises = rises[rises < falls.max(initial=-np.inf)]
    if rises.size == 0:
        raise ValueError(f"no whole pulse rising between {t_start:g} and {t_stop:g} s")

    after = np.searchsorted(falls, rises)
    width = float(np.mean(falls[after] - rises))

    return width, t_start + mean_phase(rises - t_start, period)


def mean_phase(times, period):
    """Circular mean of the times modulo the period, within half a period of zero, so
    edges near a period boundary do not split."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / period)))
    return period * angle / (2 * np.pi)


def edge_spread(edges, period):
    """Spread of edge times that lie within half a period of each other, modulo the period."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("no edges, or an edge that is not finite")
    offsets = (edges - edges[0] + period / 2) % period - period / 2
    return float(offsets.max() - offsets.min())


def runt_count(widths, min_width):
    return int(np.sum(np.asarray(widths) < min_width))


# ----------------------------------------------------------------------------
# Switch words
# ----------------------------------------------------------------------------

WORD_LOW  = 0.2
WORD_HIGH = 0.8


def rising_phase(t, gates, threshold, period):
    """Circular mean phase of every rising crossing of the gates, in 0 to one period."""
    rises = []
    for v in gates:
        times, rising = crossings(t, v, threshold)
        rises.append(times[rising])
    rises = np.concatenate(rises)
    if rises.size == 0:
        raise ValueError("no gate rises, so the RF cycles cannot be placed")
    return mean_phase(rises, period) % period


def cycle_words(t, gates, rail, first, period):
    """Start and word of every whole cycle from first on. A gate reads 1 where its peak in
    the cycle is over 80 % of the cycle's mean rail, 0 under 20 % and None between."""
    t = np.asarray(t, dtype=float)
    gates = [np.asarray(v, dtype=float) for v in gates]
    rail = np.asarray(rail, dtype=float)
    if t.size < 2 or any(v.shape != t.shape for v in gates + [rail]):
        raise ValueError("time, gates and rail differ in length or hold under two samples")
    if not all(np.all(np.isfinite(v)) for v in [t, rail] + gates):
        raise ValueError("a sample is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if not t[0] - TIME_SLACK <= first:
        raise ValueError(f"first cycle at {first:g} s starts before the record")

    cycles = int(np.floor((t[-1] - first) / period + 1e-9))
    if cycles < 1:
        raise ValueError(f"no whole cycle from {first:g} s")
    starts = first + period * np.arange(cycles)

    words = []
    for start in starts:
        level = average(t, rail, start, start + period)
        if not level > 0:
            raise ValueError(f"rail {level:g} V at {start:g} s is not positive")
        inside = (t >= start) & (t <= start + period)
        word = []
        for v in gates:
            peak = max(v[inside].max(initial=-np.inf),
                       *np.interp([start, start + period], t, v)) / level
            word.append(1 if peak > WORD_HIGH else 0 if peak < WORD_LOW else None)
        words.append(tuple(word))
    return starts, words


# ----------------------------------------------------------------------------
# Peaks
# ----------------------------------------------------------------------------

def peak_abs(t, x):
    x = np.asarray(x, dtype=float)
    if np.shape(t) != x.shape or x.size == 0:
        raise ValueError("time and signal differ in length or are empty")
    return float(np.max(np.abs(x)))


def worst(named_values):
    pairs = list(dict(named_values).items())
    if not pairs:
        raise ValueError("nothing to pick the worst of")
    if any(not np.isfinite(value) for _, value in pairs):
        raise ValueError("a value is not finite")
    return max(pairs, key=lambda pair: pair[1])
