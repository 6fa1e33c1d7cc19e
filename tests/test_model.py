# ============================================================================
# test_model.py   Known-answer tests of the DRAC model
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from boxtone.model import (CODES, RECORD_SAMPLES, acpr_db, amplitude_law, array_share, clip_to_papr,
                           envelope, evm_pct, fit_laws, linearity, occupied, papr_db, quantize,
                           ramp_limit, read_table, unit_weights, worst_code, write_table)

CASES = Path(__file__).parent / "cases"
RATE  = 250e6


def tone_at(frequency, amplitude, samples=RECORD_SAMPLES):
    k = round(frequency * samples / RATE)
    return amplitude * np.exp(2j * np.pi * k * np.arange(samples) / samples)


# ----------------------------------------------------------------------------
# Laws and linearity
# ----------------------------------------------------------------------------

def test_linear_law_gives_zero_inl():
    x = CODES / 127
    assert amplitude_law(x, 1.4, 0.0, 0.0) == pytest.approx(1.4 * x)
    inl, dnl = linearity(0.002 + amplitude_law(x, 1.4, 0.0, 0.0))
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


def test_compression_gives_its_inl():
    # A = x (1 + rho)/(1 + rho x) against its chord is 127 rho x (1 - x)/(1 + rho x) LSB
    x = CODES / 127
    inl, dnl = linearity(amplitude_law(x, 1.0, 1.0, 0.0))
    assert inl == pytest.approx(127 * x * (1 - x) / (1 + x), abs=1e-9)
    assert int(np.argmax(inl)) == 53
    assert inl.max() == pytest.approx(21.788, abs=1e-3)
    assert dnl[0] == pytest.approx(127 * 2 / 128 - 1, abs=1e-9)


def test_share_follows_segment_scales():
    weights = unit_weights([1.0, 1.0, 1.0, 3.0])
    assert array_share([31, 32, 63, 95, 127], weights) == pytest.approx([31 / 186, 31 / 186,
                                                                          62 / 186, 93 / 186, 1.0])
    assert array_share([112], weights) == pytest.approx([(93 + 3 * 16) / 186])


def test_fit_recovers_laws():
    weights = unit_weights([0.7, 0.7, 0.8, 1.8])
    x = array_share([8, 40, 72, 120, 24], weights)
    amplitude = amplitude_law(x, 1.45, 2.0, 0.5, 0.01)
    phasors = amplitude * np.exp(1j * (-1.0 + 0.3 * amplitude / 1.45 - 0.2 * (amplitude / 1.45)**2))
    laws = fit_laws(x, phasors)
    assert (laws.scale, laws.rho, laws.rise, laws.offset) == \
        pytest.approx((1.45, 2.0, 0.5, 0.01), rel=1e-4)
    assert laws.phase == pytest.approx((-0.2, 0.3, -1.0), abs=1e-6)


# ----------------------------------------------------------------------------
# Worst check code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_code_in_either_order(order):
    codes, errors = [16, 31, 48, 63][::order], [0.5, -2.5, 1.9, 2.4][::order]
    assert worst_code(codes, errors) == (31, -2.5)


def test_worst_code_refuses_nan():
    with pytest.raises(ValueError):
        worst_code([16, 31], [1.0, np.nan])


# ----------------------------------------------------------------------------
# Envelope, codes and spectrum figures
# ----------------------------------------------------------------------------

def test_papr_of_a_known_peak():
    # one sample of magnitude 4 among 999 of 1: 16 over a mean of 1.015
    signal = np.ones(1000, dtype=complex)
    signal[10] = 4.0
    assert papr_db(signal) == pytest.approx(10 * np.log10(16 / 1.015), abs=1e-9)
    clipped = clip_to_papr(signal, 8.0)
    assert papr_db(clipped) == pytest.approx(8.0, abs=1e-6)
    assert np.array_equal(clipped[:10], signal[:10])


def test_envelope_is_clipped_to_its_papr():
    signal = envelope()
    assert signal.size == RECORD_SAMPLES
    assert papr_db(signal) == pytest.approx(8.0, abs=1e-6)
    assert acpr_db(signal) < -60


def test_two_tone_acpr():
    # main line at 1 MHz, a line 40 dB down at +5 MHz and 34 dB down at -5 MHz
    main = tone_at(1e6, 1.0)
    assert acpr_db(main + tone_at(5e6, 0.01)) == pytest.approx(-40.0, abs=0.5)
    assert acpr_db(main + tone_at(5e6, 0.01) + tone_at(-5e6, 0.02)) == pytest.approx(-33.98, abs=0.5)
    assert acpr_db(main + tone_at(-5e6, 0.01) + tone_at(5e6, 0.02)) == pytest.approx(-33.98, abs=0.5)


def test_evm_of_a_known_error():
    signal = envelope()
    band = occupied()
    assert evm_pct(0.5j * signal, signal, band) == pytest.approx(0.0, abs=1e-9)
    # an in-band error orthogonal to the signal, at 5 % of its power in the band
    wanted = np.fft.fft(signal)[band]
    other = np.random.default_rng(3).standard_normal(wanted.size) * (1 + 1j)
    other -= np.vdot(wanted, other) / np.vdot(wanted, wanted) * wanted
    spectrum = np.zeros(signal.size, dtype=complex)
    spectrum[band] = 0.05 * other * np.linalg.norm(wanted) / np.linalg.norm(other)
    assert evm_pct(2 * (signal + np.fft.ifft(spectrum)), signal, band) == pytest.approx(5.0, rel=1e-6)


def test_ramp_limit_and_quantization():
    assert list(ramp_limit([127, 127, 127, 127, 127])) == [32, 64, 96, 127, 127]
    assert list(ramp_limit([0, 0, 0], start=127)) == [95, 63, 31]
    assert list(ramp_limit([20, 52, 10])) == [20, 52, 20]
    assert list(quantize([0.0, 0.5, 1.0, 2.0])) == [0, 32, 64, 127]


# ----------------------------------------------------------------------------
# Code table
# ----------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, [16, 8], [0.2 * np.exp(-1j), 0.1j])
    table = read_table(path, [8, 16])
    assert table[16] == pytest.approx(0.2 * np.exp(-1j))
    assert table[8] == pytest.approx(0.1j)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("case", ["model_table_text.csv", "model_table_nan.csv",
                                  "model_table_short_row.csv", "model_table_header.csv",
                                  "model_table_repeated.csv"])
def test_garbled_table_fails(case):
    with pytest.raises(ValueError):
        read_table(CASES / case)


def test_table_without_a_needed_code_fails():
    with pytest.raises(ValueError, match="127"):
        read_table(CASES / "model_table_good.csv", [16, 127])
    assert len(read_table(CASES / "model_table_good.csv", [8, 16])) == 3
