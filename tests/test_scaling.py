# ============================================================================
# test_scaling.py   Segment scaling on known piecewise ramps
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boxtone.scaling import ENDPOINTS, boundary_targets, converged, inl_peak, inl_report, new_scales, read_table

CASES  = Path(__file__).parent / "cases"
ROOT   = Path(__file__).parent.parent

# unit weights 10, 20, 10 and 5 mV per segment, 50 mV at code 0
RAMP       = CASES / "ramp_1_2_1_half.csv"
SWAPPED    = CASES / "ramp_1_2_1_half_swapped.csv"
TRUNCATED  = CASES / "ramp_1_2_1_half_truncated.csv"


def rescaled(table, scales):
    """The table with each segment's rise multiplied by its scale, code 0 kept."""
    codes = sorted(table)
    result, level = {codes[0]: table[codes[0]]}, table[codes[0]]
    for previous, code in zip(codes, codes[1:]):
        segment = min(int(np.searchsorted(ENDPOINTS, code)) - 1, len(scales) - 1)
        level += scales[segment] * (table[code] - table[previous])
        result[code] = level
    return result


def settled(base, passes=60):
    """Scales after repeated passes on a model whose segments rise in proportion to their scale."""
    scales = np.ones(len(ENDPOINTS) - 1)
    for _ in range(passes):
        scales = new_scales(rescaled(base, scales), scales)
    return scales


def test_known_ramp_reaches_predicted_peak():
    base = read_table(RAMP)
    after = rescaled(base, settled(base))
    _, predicted = boundary_targets(after)
    assert inl_peak(after) == pytest.approx(predicted, abs=1e-6)
    assert predicted < 0.5


def test_known_ramp_keeps_present_scales():
    table = read_table(RAMP)
    plain = new_scales(table, [1, 1, 1, 1])
    expected = plain * [2, 1, 1, 1]
    assert new_scales(table, [2, 1, 1, 1]) == pytest.approx(4 * expected / expected.sum(), rel=1e-9)


def test_bow_in_top_segment_is_balanced():
    # a linear law with code 112 lifted by 3.5 LSB: on the line, 95 leaves
    # 3.5 LSB; balanced, it leaves 3.5 / (2 - 17/32) LSB for a bow that keeps
    # its size, and about that once the bow scales with its segment
    base = {code: 10.0 * code for code in (0, 16, 31, 48, 63, 80, 95, 112, 127)}
    base[112] += 35.0
    targets, peak = boundary_targets(base)
    assert peak == pytest.approx(3.5 / (2 - 17 / 32), rel=1e-9)
    assert targets[95] == pytest.approx(-peak, rel=1e-9)

    after = rescaled(base, settled(base))
    assert inl_peak(after) == pytest.approx(boundary_targets(after)[1], abs=1e-6)
    assert inl_peak(after) < 2.6


def test_swapped_segments_give_same_scales():
    assert new_scales(read_table(SWAPPED), [1, 1, 1, 1]) == \
        pytest.approx(new_scales(read_table(RAMP), [1, 1, 1, 1]), rel=1e-12)


def test_truncated_table_fails():
    with pytest.raises(ValueError, match="95"):
        read_table(TRUNCATED)


@pytest.mark.parametrize("rows", ["0,0.05\n0,0.06\n31,0.36\n63,0.98\n95,1.29\n127,1.445\n",
                                  "0,0.05\n31;0.36\n63,0.98\n95,1.29\n127,1.445\n",
                                  "0,0.05\n31,nan\n63,0.98\n95,1.29\n127,1.445\n"])
def test_duplicate_or_garbled_table_fails(tmp_path, rows):
    path = tmp_path / "table.csv"
    path.write_text("code,amplitude\n" + rows)
    with pytest.raises(ValueError):
        read_table(path)


def test_inl_report_of_ramp():
    lsb = 1.395 / 127
    inl = inl_report(read_table(RAMP))
    assert sorted(inl) == [16, 31, 48, 63, 80, 95, 112, 127]
    assert inl[63] == pytest.approx(0.93 / lsb - 63, rel=1e-9)
    assert inl[112] == pytest.approx(1.32 / lsb - 112, rel=1e-9)


def test_converged():
    assert converged([1, 1, 1, 1], [1.004, 0.997, 1, 1], 0.005)
    assert not converged([1, 1, 1, 1], [1, 1, 1, 1.006], 0.005)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "boxtone.scaling", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_prints_scales_and_report():
    result = run_cli(str(RAMP), "--scales", "1", "1", "1", "1")
    assert result.returncode == 0
    assert result.stdout.split("\n")[1] == f"scale_1 = {new_scales(read_table(RAMP), [1, 1, 1, 1])[1]:.6f}"

    result = run_cli("--report", str(RAMP), str(SWAPPED))
    assert result.returncode == 0
    assert result.stdout.count("inl_peak_lsb = 21.667") == 2


def test_cli_truncated_table_fails():
    result = run_cli("--report", str(RAMP), str(TRUNCATED))
    assert result.returncode != 0
    assert "95" in result.stderr
