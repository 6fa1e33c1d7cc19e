# ============================================================================
# test_stimulus.py   Tests of the d_source stimulus writer
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from boxtone import stimulus

ROOT = Path(__file__).resolve().parent.parent


def write(folder, text):
    path = folder / "steps.codes"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Known schedule
# ----------------------------------------------------------------------------

def test_known_schedule(tmp_path):
    schedule = write(tmp_path, "# ramp and back\n0 0\n\n2.5 127   # full\n12.000 63\n1000.125 1\n")
    out = tmp_path / "codes.dsrc"
    stimulus.write_source(schedule, out)
    assert out.read_text() == (
        "* time code0 code1 code2 code3 code4 code5 code6\n"
        "0n           0s 0s 0s 0s 0s 0s 0s\n"
        "2.5n         1s 1s 1s 1s 1s 1s 1s\n"
        "12n          1s 1s 1s 1s 1s 1s 0s\n"
        "1000.125n    1s 0s 0s 0s 0s 0s 0s\n"
    )


def test_bit_order(tmp_path):
    steps = stimulus.read_schedule(write(tmp_path, "0 0\n1 64\n2 2\n"))
    rows = stimulus.source_text(steps).splitlines()[1:]
    assert rows[1].split()[1:] == ["0s"] * 6 + ["1s"]
    assert rows[2].split()[1:] == ["0s", "1s"] + ["0s"] * 5


def test_cli(tmp_path):
    out = tmp_path / "codes.dsrc"
    done = subprocess.run([sys.executable, "-m", "boxtone.stimulus", write(tmp_path, "0 5\n"), out],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text().splitlines()[1].split() == ["0n", "1s", "0s", "1s", "0s", "0s", "0s", "0s"]


# ----------------------------------------------------------------------------
# Rejected input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "0 0\n5 12 7\n",
    "0 0\n5\n",
    "0 0\nfive 12\n",
    "0 0\n5 twelve\n",
    "0 0\n5 12.5\n",
    "0 0\n-5 12\n",
    "0 0\n1e3 12\n",
    "0 0\nnan 12\n",
])
def test_garbled_line(tmp_path, text):
    with pytest.raises(stimulus.ScheduleError):
        stimulus.read_schedule(write(tmp_path, text))


@pytest.mark.parametrize("text", ["0 128\n", "0 0\n3 -1\n", "0 0\n3 1000\n"])
def test_code_out_of_range(tmp_path, text):
    with pytest.raises(stimulus.ScheduleError):
        stimulus.read_schedule(write(tmp_path, text))


@pytest.mark.parametrize("text", ["0 0\n5 1\n5 2\n", "0 0\n5 1\n4.999 2\n"])
def test_time_not_increasing(tmp_path, text):
    with pytest.raises(stimulus.ScheduleError):
        stimulus.read_schedule(write(tmp_path, text))


@pytest.mark.parametrize("text", ["", "# nothing\n\n", "1.5 3\n"])
def test_no_step_at_zero(tmp_path, text):
    with pytest.raises(stimulus.ScheduleError):
        stimulus.read_schedule(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(stimulus.ScheduleError):
        stimulus.read_schedule(tmp_path / "absent.codes")


def test_cli_fails(tmp_path):
    out = tmp_path / "codes.dsrc"
    done = subprocess.run([sys.executable, "-m", "boxtone.stimulus", write(tmp_path, "0 0\n4 200\n"), out],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "200" in done.stderr
    assert not out.exists()

    done = subprocess.run([sys.executable, "-m", "boxtone.stimulus", tmp_path / "absent.codes", out],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert not out.exists()
