# ============================================================================
# model.py   Behavioural model of the DRAC
# ============================================================================

from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq, least_squares

from boxtone.decode import BITS, CODE_MAX, SEGMENTS, switch_word
from boxtone.measure import inl_endpoint

CODES       = np.arange(CODE_MAX + 1)
CHECK_CODES = (16, 31, 48, 63, 80, 95, 112, 127)
RAMP_STEP   = 32

# Relative sigma of the conductance of one unscaled switch unit. The law
# fitted to each of the eight tt mismatch samples of the inl bench in the CI
# run of 48f1318 leaves 0.35 % rms at the INL codes, against 0.28 % without
# mismatch, and 7 % per unit gives the model the 0.21 % that mismatch adds in
# quadrature. The drivers' and the rail's mismatch is thus counted as the
# array's.
UNIT_SIGMA     = 0.07
MISMATCH_SEED  = 1

# ----------------------------------------------------------------------------
# Test envelope
# ----------------------------------------------------------------------------

# One periodic record of 65536 samples at the code rate (262.144 us). The
# subcarriers are the FFT bins 1 to 600 either side of DC (3.815 kHz apart,
# 4.58 MHz occupied) and DC is empty. Each carries a 16-QAM symbol whose I and
# Q levels are -3, -1, 1 or 3 over the root of 10, drawn by numpy's
# default_rng(8), every I in FFT order and then every Q. Eight times over, the
# magnitude is clipped at 8.0 dB above the record's rms and every bin outside
# the occupied ones is set to zero. The magnitude is then clipped once more,
# at the level that leaves exactly 8.0 dB. The peak maps to code 127 and the
# codes start from 0 under the ramp limit.
CODE_RATE       = 250e6
RECORD_SAMPLES  = 65536
SUBCARRIER_SIDE = 600
ENVELOPE_SEED   = 8
TARGET_PAPR_DB  = 8.0
CLIP_PASSES     = 8

CHANNEL_WIDTH   = 5e6
ADJACENT_OFFSET = 5e6


# ----------------------------------------------------------------------------
# Code table of the block runs
# ----------------------------------------------------------------------------

TABLE_HEADER = "code,amplitude_v,phase_deg"


def write_table(path, codes, phasors):
    rows = "".join(f"{int(code)},{abs(phasor):.9g},{np.degrees(np.angle(phasor)):.6f}\n"
                   for code, phasor in zip(codes, phasors))
    Path(path).write_text(TABLE_HEADER + "\n" + rows)


def read_table(path, needed=()):
    """Fundamental phasor of each code, by code, with every needed code present."""
    path = Path(path)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != TABLE_HEADER:
        raise ValueError(f"{path}: header is not {TABLE_HEADER}")

    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            code, amplitude, phase = int(fields[0]), float(fields[1]), float(fields[2])
            if len(fields) != 3 or not 0 <= code <= CODE_MAX or not amplitude > 0 or \
                    not np.isfinite(amplitude) or not np.isfinite(phase):
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        if code in table:
            raise ValueError(f"{path}:{number}: code {code} repeated")
        table[code] = amplitude * np.exp(1j * np.radians(phase))

    missing = [code for code in needed if code not in table]
    if missing:
        raise ValueError(f"{path}: code {' '.join(map(str, missing))} missing")
    return table


# ----------------------------------------------------------------------------
# Array share
# ----------------------------------------------------------------------------

def unit_weights(scales):
    """Conductance of each of the 20 bits in unscaled units, bit n of segment i at 5 i + n."""
    scales = np.asarray(scales, dtype=float)
    if scales.shape != (SEGMENTS,) or not np.all(scales > 0):
        raise ValueError(f"segment scales {scales} are not {SEGMENTS} positive numbers")
    return np.array([2**bit * scale for scale in scales for bit in range(BITS)])


def words(codes):
    return np.array([switch_word(int(code)) for code in codes], dtype=float)


def array_share(codes, weights):
    """x, the share of the array's conductance that a code turns on."""
    weights = np.asarray(weights, dtype=float)
    return words(codes) @ weights / weights.sum()


# ----------------------------------------------------------------------------
# Amplitude and phase laws
# ----------------------------------------------------------------------------

# A(x)   = scale s (1 + rho) / (1 + rho s)
# s      = u (1 + rise u) / (1 + rise),   u = (x + offset) / (1 + offset)
# phi(A) = c2 (A / scale)^2 + c1 (A / scale) + c0
# With rise and offset at 0 this is the conductance law A = x (1 + rho)/(1 + rho x).
# rise lets a unit's conductance grow with the share that is on, and offset
# moves the origin, because the block runs rise faster than x from code 8
# to code 40 and compress towards full code.

class Laws(NamedTuple):
    scale:  float
    rho:    float
    rise:   float
    offset: float
    phase:  tuple


def effective_share(x, rise, offset):
    """Share of the array's conductance once each unit's conductance rises with the share, 1 at full code."""
    shifted = (np.asarray(x, dtype=float) + offset) / (1.0 + offset)
    return shifted * (1.0 + rise * shifted) / (1.0 + rise)


def amplitude_law(x, scale, rho, rise=0.0, offset=0.0):
    share = effective_share(x, rise, offset)
    return scale * share * (1.0 + rho) / (1.0 + rho * share)


def phase_law(amplitude, coefficients):
    """Phase of the fundamental as a polynomial in the amplitude over the scale."""
    return np.polyval(coefficients, amplitude)


def fit_laws(x, phasors, phase_degree=2):
    """Amplitude law by least relative error, then the phase law against the fitted amplitude."""
    x = np.asarray(x, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    amplitude = np.abs(phasors)
    if x.shape != phasors.shape or x.size < 4:
        raise ValueError(f"{x.size} training points, at least 4 needed for the laws")
    if len(np.unique(np.round(x, 9))) != x.size:
        raise ValueError("two training codes turn on the same share of the array")
    if not (np.all(np.isfinite(amplitude)) and np.all(amplitude > 0)):
        raise ValueError("a training amplitude is not a positive number")
    if not np.all((x > 0) & (x <= 1)):
        raise ValueError("a training share lies outside 0 to 1")

    def relative_error(parameters):
        return amplitude_law(x, *parameters) / amplitude - 1.0

    solution = least_squares(relative_error, (amplitude.max() / x.max(), 1.0, 1.0, 0.0),
                             bounds=([0, -0.9, -0.9, -0.05], [np.inf, 100, 1000, 0.05]))
    if not solution.success:
        raise ValueError(f"amplitude law did not converge: {solution.message}")

    scale = solution.x[0]
    relative = amplitude_law(x, *solution.x) / scale
    coefficients = np.polyfit(relative, np.unwrap(np.angle(phasors)), min(phase_degree, x.size - 2))
    return Laws(*solution.x, tuple(coefficients))


def response(laws, x):
    """Complex output of the model at shares x."""
    amplitude = amplitude_law(x, laws.scale, laws.rho, laws.rise, laws.offset)
    return amplitude * np.exp(1j * phase_law(amplitude / laws.scale, laws.phase))


def percent_error(model, simulated):
    simulated = np.asarray(simulated, dtype=float)
    if not np.all(np.isfinite(simulated)) or not np.all(simulated > 0):
        raise ValueError("a simulated amplitude is not a positive number")
    return 100.0 * (np.asarray(model, dtype=float) - simulated) / simulated


def worst_code(codes, errors):
    """The code of largest absolute error, whatever the order, and that error."""
    errors = np.asarray(errors, dtype=float)
    if len(codes) != errors.size or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("codes and errors differ in length, are empty or not finite")
    index = int(np.argmax(np.abs(errors)))
    return int(codes[index]), float(errors[index])


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def mismatched_weights(scales, sigma=UNIT_SIGMA, seed=MISMATCH_SEED):
    """Bit conductances with a relative sigma of sigma over the square root of each bit's scaled units."""
    weights = unit_weights(scales)
    draws = np.random.default_rng(seed).standard_normal(weights.size)
    return weights * (1.0 + sigma / np.sqrt(weights) * draws)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def linearity(amplitudes):
    """INL at every code and DNL of every step, in LSB of the endpoint line."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.shape != CODES.shape or not np.all(np.isfinite(amplitudes)):
        raise ValueError(f"an amplitude table needs {CODES.size} finite values")
    inl = inl_endpoint(CODES, amplitudes, CODES)
    inl = np.array([inl[code] for code in CODES])
    return inl, np.diff(inl)


def distinct_steps():
    """Steps whose two codes decode to different switch words."""
    table = words(CODES)
    return np.any(table[1:] != table[:-1], axis=1)


# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------

def frequencies(samples=RECORD_SAMPLES, rate=CODE_RATE):
    return np.fft.fftfreq(samples, 1.0 / rate)


def occupied(samples=RECORD_SAMPLES, side=SUBCARRIER_SIDE):
    bins = np.fft.fftfreq(samples, 1.0 / samples)
    return (np.abs(bins) >= 1) & (np.abs(bins) <= side)


def papr_db(signal):
    power = np.abs(np.asarray(signal)) ** 2
    if power.size == 0 or not np.all(np.isfinite(power)) or not power.mean() > 0:
        raise ValueError("no signal to take the PAPR of")
    return 10.0 * np.log10(power.max() / power.mean())


def clip(signal, level):
    magnitude = np.abs(signal)
    return np.where(magnitude > level, signal * level / np.maximum(magnitude, 1e-300), signal)


def clip_to_papr(signal, papr):
    """Clip the magnitude at the one level that leaves exactly the given PAPR."""
    if papr_db(signal) <= papr:
        return signal
    peak = np.abs(signal).max()
    level = brentq(lambda level: papr_db(clip(signal, level)) - papr, 1e-6 * peak, peak,
                   xtol=1e-12 * peak)
    return clip(signal, level)


def envelope(samples=RECORD_SAMPLES, side=SUBCARRIER_SIDE, papr=TARGET_PAPR_DB,
             passes=CLIP_PASSES, seed=ENVELOPE_SEED):
    band = occupied(samples, side)
    levels = np.array([-3, -1, 1, 3]) / np.sqrt(10.0)
    rng = np.random.default_rng(seed)
    spectrum = np.zeros(samples, dtype=complex)
    spectrum[band] = rng.choice(levels, band.sum()) + 1j * rng.choice(levels, band.sum())
    signal = np.fft.ifft(spectrum)

    for _ in range(passes):
        signal = clip(signal, np.sqrt(np.mean(np.abs(signal) ** 2)) * 10 ** (papr / 20))
        spectrum = np.fft.fft(signal)
        spectrum[~band] = 0
        signal = np.fft.ifft(spectrum)
    return clip_to_papr(signal, papr)


# ----------------------------------------------------------------------------
# Codes from the envelope
# ----------------------------------------------------------------------------

def quantize(magnitude):
    """7-bit code with the record's peak at full code."""
    magnitude = np.asarray(magnitude, dtype=float)
    return np.clip(np.round(CODE_MAX * magnitude / magnitude.max()), 0, CODE_MAX).astype(int)


def ramp_limit(codes, step=RAMP_STEP, start=0):
    """The decoder's level: it moves at most one step towards each new code, per clk_code period."""
    level, levels = start, np.empty(len(codes), dtype=int)
    for index, code in enumerate(codes):
        if code > level + step:
            level += step
        elif code + step < level:
            level -= step
        else:
            level = int(code)
        levels[index] = level
    return levels


def transmit(signal, table):
    """Output of the DRAC for a complex envelope, with the phase path ideal."""
    levels = ramp_limit(quantize(np.abs(signal)))
    return table[levels] * np.exp(1j * np.angle(signal)), levels


# ----------------------------------------------------------------------------
# Spectrum figures
# ----------------------------------------------------------------------------

def channel_power(spectrum, freqs, centre, width=CHANNEL_WIDTH):
    inside = (freqs > centre - width / 2) & (freqs <= centre + width / 2)
    return np.sum(np.abs(spectrum[inside]) ** 2)


def acpr_db(signal, rate=CODE_RATE):
    """Larger adjacent channel against the main channel, in dB."""
    signal = np.asarray(signal, dtype=complex)
    spectrum = np.fft.fft(signal)
    freqs = np.fft.fftfreq(signal.size, 1.0 / rate)
    main = channel_power(spectrum, freqs, 0.0)
    if not main > 0:
        raise ValueError("no power in the main channel")
    adjacent = max(channel_power(spectrum, freqs, sign * ADJACENT_OFFSET) for sign in (-1, 1))
    return 10.0 * np.log10(max(adjacent, 1e-300) / main)


def evm_pct(output, reference, band):
    """RMS error of the occupied subcarriers against the reference, after the best complex gain."""
    measured = np.fft.fft(output)[band]
    wanted = np.fft.fft(reference)[band]
    gain = np.vdot(wanted, measured) / np.vdot(wanted, wanted)
    return 100.0 * np.sqrt(np.sum(np.abs(measured - gain * wanted) ** 2)
                           / np.sum(np.abs(gain * wanted) ** 2))
