# ============================================================================
# test_scaling.py   Segment scaling on known piecewise ramps
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from boxtone.scaling import converged, inl_report, new_scales, read_table

CASES  = Path(__file__).parent / "cases"
ROOT   = Path(__file__).parent.parent

# unit weights 10, 20, 10 and 5 mV per segment, 50 mV at code 0
RAMP       = CASES / "ramp_1_2_1_half.csv"
SWAPPED    = CASES / "ramp_1_2_1_half_swapped.csv"
TRUNCATED  = CASES / "ramp_1_2_1_half_truncated.csv"


def test_known_ramp_gives_inverse_slopes():
    scales = new_scales(read_table(RAMP), [1, 1, 1, 1])
    assert scales == pytest.approx([8 / 9, 4 / 9, 8 / 9, 16 / 9], rel=1e-9)


def test_known_ramp_keeps_present_scales():
    scales = new_scales(read_table(RAMP), [2, 1, 1, 1])
    assert scales == pytest.approx([16 / 11, 4 / 11, 8 / 11, 16 / 11], rel=1e-9)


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
    assert result.stdout.split("\n")[1] == "scale_1 = 0.444444"

    result = run_cli("--report", str(RAMP), str(SWAPPED))
    assert result.returncode == 0
    assert result.stdout.count("inl_peak_lsb = 21.667") == 2


def test_cli_truncated_table_fails():
    result = run_cli("--report", str(RAMP), str(TRUNCATED))
    assert result.returncode != 0
    assert "95" in result.stderr
