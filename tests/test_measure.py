# ============================================================================
# test_measure.py   Known-answer tests of the waveform measurements
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from boxtone.decode import switch_word, units
from boxtone.measure import (average, code_periods, cycle_words, edge_spread, fundamental,
                             high_pulses, inl_endpoint, peak_abs, power_dbm, pulse_timing,
                             rising_phase, runt_count, same_phase, sidebands, tone, whole_cycles,
                             worst, wrong_steps)
from boxtone.waveform import read_wrdata

CASES  = Path(__file__).parent / "cases"
F0     = 2.0e9
OMEGA  = 2 * np.pi * F0


def uneven_grid(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(1e-12, 6e-12, int(stop / 1e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


# ----------------------------------------------------------------------------
# Windows, fundamental, average, power
# ----------------------------------------------------------------------------

def test_whole_cycles_end_at_stop():
    assert whole_cycles(22e-9, 24e-9, 500e-12) == pytest.approx((22e-9, 24e-9))
    assert whole_cycles(22.1e-9, 24e-9, 500e-12) == pytest.approx((22.5e-9, 24e-9))
    with pytest.raises(ValueError):
        whole_cycles(23.6e-9, 24e-9, 500e-12)


def test_fundamental_amplitude_and_phase():
    t = uneven_grid(10e-9)
    v = 0.3 + 0.8 * np.cos(OMEGA * t + 0.6) + 0.2 * np.cos(2 * OMEGA * t)

    # 8.2 cycles offered, 8 used
    phasor = fundamental(t, v, F0, 3.0e-9, 7.1e-9)
    assert abs(phasor) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.6, abs=2e-3)


def test_fundamental_of_one_volt_sine():
    t = uneven_grid(10e-9, seed=2)
    phasor = fundamental(t, np.sin(OMEGA * t), F0, 2e-9, 9e-9)
    assert abs(phasor) == pytest.approx(1.0, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-np.pi / 2, abs=2e-3)


# ----------------------------------------------------------------------------
# clk_code periods and sidebands
# ----------------------------------------------------------------------------

CODE_F = 250e6


def test_code_periods_end_at_stop():
    assert code_periods(22e-9, 30e-9, 2) == pytest.approx((22e-9, 30e-9))
    assert code_periods(21.5e-9, 30e-9, 2) == pytest.approx((22e-9, 30e-9))
    assert code_periods(18e-9, 30e-9, 2) == pytest.approx((18e-9, 30e-9))


@pytest.mark.parametrize("window", [(22.0e-9, 23.5e-9), (22.5e-9, 30e-9), (26e-9, 30e-9)])
def test_window_under_two_code_periods_fails(window):
    with pytest.raises(ValueError, match="under the 2 required"):
        code_periods(*window, 2)


def test_same_phase_of_code_period():
    assert same_phase((13.45e-9, 14.95e-9), (25.45e-9, 26.95e-9))
    assert not same_phase((13.5e-9, 15.0e-9), (25.0e-9, 26.5e-9))
    assert not same_phase((13.45e-9, 14.95e-9), (25.45e-9, 27.45e-9))


def two_tone(t, low, high):
    carrier = 2 * np.pi * F0 * t
    return (0.9 * np.cos(carrier + 0.4) + 0.2 * np.cos(3 * carrier)
            + low * np.cos(2 * np.pi * (F0 - CODE_F) * t - 1.0)
            + high * np.cos(2 * np.pi * (F0 + CODE_F) * t + 2.0))


def test_sidebands_of_known_two_tone():
    t = uneven_grid(12e-9, seed=3)
    low, high = sidebands(t, two_tone(t, 0.09, 0.0225), F0, CODE_F, 2e-9, 10e-9)

    # 0.1 and 0.025 of the carrier, so a factor of 2 or swapped sides is 6 dB or more off
    assert low == pytest.approx(-20.0, abs=0.01)
    assert high == pytest.approx(20 * np.log10(0.025), abs=0.01)


def test_sidebands_swapped_tones_swap():
    t = uneven_grid(12e-9, seed=4)
    low, high = sidebands(t, two_tone(t, 0.0225, 0.09), F0, CODE_F, 2e-9, 10e-9)
    assert low == pytest.approx(20 * np.log10(0.025), abs=0.01)
    assert high == pytest.approx(-20.0, abs=0.01)


def test_tone_needs_whole_cycles():
    t = uneven_grid(12e-9, seed=3)
    with pytest.raises(ValueError, match="not a whole number"):
        tone(t, two_tone(t, 0.1, 0.1), F0 - CODE_F, 2e-9, 9e-9)
    with pytest.raises(ValueError, match="not a whole number"):
        sidebands(t, two_tone(t, 0.1, 0.1), F0, CODE_F, 2e-9, 8.5e-9)


def test_average():
    t = uneven_grid(10e-9)
    assert average(t, 2.0 + np.sin(OMEGA * t), 2e-9, 6e-9) == pytest.approx(2.0, rel=1e-4)
    assert average(t, t, 1e-9, 3e-9) == pytest.approx(2e-9, rel=1e-12)
    with pytest.raises(ValueError):
        average(t, t, 9e-9, 11e-9)


def test_power_dbm():
    assert power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert power_dbm(2.0) == pytest.approx(16.0206, abs=1e-4)
    assert power_dbm(1.0, load=25.0) == pytest.approx(13.0103, abs=1e-4)
    with pytest.raises(ValueError):
        power_dbm(0.0)


# ----------------------------------------------------------------------------
# INL and wrong steps
# ----------------------------------------------------------------------------

BOW_CODES = list(range(128))


def bowed(code):
    return 1.0 + 2.0 * code - 0.02 * code * (127 - code)


def test_inl_of_bowed_table():
    inl = inl_endpoint(BOW_CODES, [bowed(k) for k in BOW_CODES], [16, 63, 127])
    assert inl[16] == pytest.approx(-17.76)
    assert inl[63] == pytest.approx(-40.32)
    assert inl[127] == pytest.approx(0.0, abs=1e-12)


def test_inl_of_shuffled_table():
    codes = list(np.random.default_rng(3).permutation(BOW_CODES))
    inl = inl_endpoint(codes, [bowed(k) for k in codes], [16, 63])
    assert inl == pytest.approx({16: -17.76, 63: -40.32})


def test_inl_needs_endpoints_and_codes():
    with pytest.raises(ValueError):
        inl_endpoint(BOW_CODES[:-1], [bowed(k) for k in BOW_CODES[:-1]], [16])
    with pytest.raises(ValueError):
        inl_endpoint([0, 16, 127], [bowed(k) for k in (0, 16, 127)], [63])


STEP_CODES = [0, 15, 16, 31, 32, 47, 16]
LSB        = 1e-3


def step_amplitudes(**changes):
    amplitudes = [units(code) * LSB for code in STEP_CODES]
    for index, change in changes.items():
        amplitudes[int(index[1:])] += change * LSB
    return amplitudes


def steps(amplitudes):
    words = [switch_word(code) for code in STEP_CODES]
    return [(step.first, step.second) for step in wrong_steps(STEP_CODES, amplitudes, words, LSB)]


def test_clean_sweep_has_no_wrong_step():
    assert steps(step_amplitudes()) == []


def test_step_the_wrong_way():
    assert steps(step_amplitudes(k2=-1.5)) == [(15, 16)]


def test_step_too_small():
    assert steps(step_amplitudes(k2=-0.8)) == [(15, 16)]
    assert steps(step_amplitudes(k2=-0.7)) == []
    assert steps(step_amplitudes(k1=-12)) == [(0, 15)]


def test_repeated_word_that_moves():
    assert steps(step_amplitudes(k4=0.3)) == [(31, 32)]
    assert steps(step_amplitudes(k4=-0.2)) == []


# ----------------------------------------------------------------------------
# Gate pulses
# ----------------------------------------------------------------------------

# record starts high; pulses of 210 ps and a 50 ps runt; ends high
CORNERS = [(0.0, 1.2), (80e-12, 1.2), (120e-12, 0.0), (300e-12, 0.0), (320e-12, 1.2),
           (500e-12, 1.2), (540e-12, 0.0), (700e-12, 0.0), (710e-12, 1.2), (750e-12, 1.2),
           (760e-12, 0.0), (900e-12, 0.0), (920e-12, 1.2), (1000e-12, 1.2)]


def gate_record():
    corner_times, corner_values = zip(*CORNERS)
    t = np.union1d(uneven_grid(1000e-12, seed=4), corner_times)
    return t, np.interp(t, corner_times, corner_values)


def test_high_pulses_widths():
    t, v = gate_record()
    widths = high_pulses(t, v, 0.6)
    assert widths == pytest.approx([210e-12, 50e-12], abs=1e-16)
    assert runt_count(widths, 93.75e-12) == 1
    assert runt_count([50e-12, 100e-12, 187.5e-12], 93.75e-12) == 1


def test_low_pulses_are_not_high_pulses():
    t, v = gate_record()
    assert high_pulses(t, 1.2 - v, 0.6) == pytest.approx([210e-12, 185e-12, 155e-12], abs=1e-16)


def test_pulse_timing_of_gate_record():
    # the 210 ps pulse rises at 310 ps, the runt at 705 ps; the window holds both
    t, v = gate_record()
    width, edge = pulse_timing(t, v, 0.6, 200e-12, 800e-12, 500e-12)
    assert width == pytest.approx((210e-12 + 50e-12) / 2, abs=1e-16)
    assert edge == pytest.approx(200e-12 + (110e-12 + 5e-12) / 2, abs=1e-15)


def test_pulse_timing_drops_pulse_cut_by_record_end():
    t, v = gate_record()
    width, edge = pulse_timing(t, v, 0.6, 600e-12, 1000e-12, 500e-12)
    assert width == pytest.approx(50e-12, abs=1e-16)
    assert edge == pytest.approx(705e-12, abs=1e-15)
    with pytest.raises(ValueError):
        pulse_timing(t, v, 0.6, 850e-12, 1000e-12, 500e-12)


def test_edge_spread_in_both_orders_and_across_the_period():
    assert edge_spread([10e-12, 25e-12, 18e-12], 500e-12) == pytest.approx(15e-12)
    assert edge_spread([25e-12, 18e-12, 10e-12], 500e-12) == pytest.approx(15e-12)
    assert edge_spread([495e-12, 3e-12, 1e-9 + 497e-12], 500e-12) == pytest.approx(8e-12)
    with pytest.raises(ValueError):
        edge_spread([], 500e-12)
    with pytest.raises(ValueError):
        edge_spread([1e-12, float("nan")], 500e-12)


# ----------------------------------------------------------------------------
# Switch words
# ----------------------------------------------------------------------------

def trapezoids(t, rises, peaks, width=187.5e-12, edge=20e-12):
    corners = np.ravel([[rise, rise + edge, rise + width, rise + width + edge] for rise in rises])
    levels = np.ravel([[0.0, peak, peak, 0.0] for peak in peaks])
    return np.interp(t, corners, levels)


def word_gates():
    # g0 pulses in cycles 0, 1 and 3, g1 reaches half the rail in cycle 2, g2 never pulses
    t = np.union1d(uneven_grid(2e-9), [2e-9])
    rises = 150e-12 + 500e-12 * np.arange(4)
    g0 = trapezoids(t, rises, [1.2, 1.2, 0.0, 1.2])
    g1 = trapezoids(t, rises, [0.0, 0.0, 0.6, 0.0])
    return t, [g0, g1, np.zeros_like(t)], np.full_like(t, 1.2)


def test_cycle_words_known_answer():
    t, gates, rail = word_gates()
    starts, words = cycle_words(t, gates, rail, 0.0, 500e-12)
    assert starts == pytest.approx([0.0, 500e-12, 1000e-12, 1500e-12])
    assert words == [(1, 0, 0), (1, 0, 0), (0, None, 0), (1, 0, 0)]


def test_cycle_words_take_the_cycle_rail():
    # at a 1.6 V rail the 1.2 V pulses sit at 75 %, between the two levels
    t, gates, rail = word_gates()
    _, words = cycle_words(t, gates, rail * 4 / 3, 0.0, 500e-12)
    assert words[0] == (None, 0, 0)
    assert words[2] == (0, None, 0)


def test_cycle_words_stop_at_the_last_whole_cycle():
    t, gates, rail = word_gates()
    starts, words = cycle_words(t, gates, rail, 100e-12, 500e-12)
    assert starts == pytest.approx([100e-12, 600e-12, 1100e-12])
    assert len(words) == 3


def test_rising_phase_in_both_orders_and_across_the_period():
    t, gates, _ = word_gates()
    # g0 crosses 0.6 V 10 ps into its 20 ps edge, and g1 never does
    assert rising_phase(t, gates, 0.6, 500e-12) == pytest.approx(160e-12, abs=0.5e-12)
    assert rising_phase(t, gates[::-1], 0.6, 500e-12) == pytest.approx(160e-12, abs=0.5e-12)

    # edges 20 ps either side of a period boundary meet at the boundary
    late = trapezoids(t, 470e-12 + 500e-12 * np.arange(3), [1.2] * 3)
    early = trapezoids(t, 510e-12 + 500e-12 * np.arange(3), [1.2] * 3)
    phase = rising_phase(t, [late, early], 0.6, 500e-12)
    assert min(phase, 500e-12 - phase) == pytest.approx(0.0, abs=0.5e-12)


def test_garbled_words_input_fails():
    t, gates, rail = word_gates()
    with pytest.raises(ValueError):
        rising_phase(t, [np.zeros_like(t)], 0.6, 500e-12)
    with pytest.raises(ValueError):
        cycle_words(t, gates, rail[:-1], 0.0, 500e-12)
    with pytest.raises(ValueError):
        cycle_words(t, gates + [np.where(t > 1e-9, np.nan, 0.0)], rail, 0.0, 500e-12)
    with pytest.raises(ValueError):
        cycle_words(t[::-1], gates, rail, 0.0, 500e-12)
    with pytest.raises(ValueError):
        cycle_words(t, gates, rail, -100e-12, 500e-12)
    with pytest.raises(ValueError):
        cycle_words(t, gates, rail, 1.6e-9, 500e-12)
    with pytest.raises(ValueError):
        cycle_words(t, gates, 0.0 * rail, 0.0, 500e-12)


def test_switch_word_fills_lower_segments():
    assert switch_word(37) == (1, 1, 1, 1, 1,  1, 0, 1, 0, 0) + (0,) * 10
    assert switch_word(102)[15:] == (0, 1, 1, 0, 0)
    assert switch_word(31) == switch_word(32) != switch_word(33)
    assert switch_word(95) == switch_word(96)
    assert [units(code) for code in (0, 31, 32, 33, 127)] == [0, 31, 31, 32, 124]
    with pytest.raises(ValueError):
        switch_word(128)


# ----------------------------------------------------------------------------
# Peaks
# ----------------------------------------------------------------------------

def test_peak_abs_takes_negative_peak():
    t = np.linspace(0, 1e-9, 5)
    assert peak_abs(t, [0.5, -3.0, 2.0, 1.0, 0.0]) == 3.0


def test_worst_in_both_orders():
    assert worst({"mid0": 1.2, "mid1": 1.5}) == ("mid1", 1.5)
    assert worst({"mid1": 1.5, "mid0": 1.2}) == ("mid1", 1.5)
    assert worst([("g3", 0.9), ("vdd-g3", 0.4)]) == ("g3", 0.9)
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst({"mid0": float("nan"), "mid1": 1.0})


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_read_wrdata_good_file():
    wave = read_wrdata(CASES / "wrdata_good.dat", ["out", "ipa"])
    assert list(wave) == ["time", "out", "ipa"]
    assert wave["time"][3] == 1.6e-15
    assert wave["ipa"][5] == 6.39979360e-07


@pytest.mark.parametrize("name", ["wrdata_empty.dat", "wrdata_header_only.dat",
                                  "wrdata_short_row.dat", "wrdata_text.dat",
                                  "wrdata_nan.dat", "wrdata_time_back.dat"])
def test_read_wrdata_garbled_fails(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_read_wrdata_missing_fails():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such.dat")
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_good.dat", ["out", "vcas"])


def test_garbled_measure_input_fails():
    t = np.linspace(0, 4e-9, 100)
    with pytest.raises(ValueError):
        fundamental(t, np.ones(99), F0, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        high_pulses(t[:2], [0.0], 0.5)
    with pytest.raises(ValueError):
        peak_abs(t, [])
