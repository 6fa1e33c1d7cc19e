# ============================================================================
# test_post.py   Bench figures from synthetic wrdata records
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boxtone.decode import switch_word, units
from boxtone.stress import PEAKS, Device, read_list, write

ROOT   = Path(__file__).parent.parent
F0     = 2.0e9
OMEGA  = 2 * np.pi * F0
GATES  = [f"g{i}" for i in range(20)]
CODE   = 4e-9


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def write_wrdata(path, columns):
    # header and rows exactly as ngspice wrdata writes them
    with open(path, "w") as file:
        file.write("".join(f" {name:<15s}" for name in columns) + "\n")
        np.savetxt(file, np.column_stack(list(columns.values())), fmt="% .8e ", delimiter="")


def uneven_grid(stop, corners=(), seed=5):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2e-12, int(stop / 0.5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.union1d(t[t < stop], np.append(corners, stop))


def at(t, moment):
    return int(np.argmin(abs(t - moment)))


def run_post(folder, *args, wall_seconds=12.0):
    deck = Path(folder) / "run.sp"
    if wall_seconds is not None:
        deck.write_text("* deck\n")
        for record in Path(folder).glob("*.dat"):
            started = record.stat().st_mtime - wall_seconds
            os.utime(deck, (started, started))
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "boxtone.post", *args], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    comments = [line for line in result.stdout.splitlines() if line.startswith("#")]
    return result, figures, comments


# ----------------------------------------------------------------------------
# Full code
# ----------------------------------------------------------------------------

RAIL_V = 0.8
LOW    = 2 * np.pi * (F0 - 1 / CODE)
HIGH   = 2 * np.pi * (F0 + 1 / CODE)


def pulse_train(t, first_rise, width, period=1 / F0, edge=10e-12, high=RAIL_V):
    """Trapezoid pulses whose 50 % points rise at first_rise + k period and last width."""
    rises = first_rise + period * np.arange(-2, int(t[-1] / period) + 2)
    corners = np.ravel([[rise - edge / 2, rise + edge / 2, rise + width - edge / 2,
                         rise + width + edge / 2] for rise in rises])
    levels = np.tile([0.0, high, high, 0.0], rises.size)
    return np.interp(t, corners, levels)


def full_record(vcas_offset=0.003, rail_offset=0.004):
    t = uneven_grid(10e-9)
    phase = OMEGA * t
    flat = np.ones_like(t)
    columns = {
        "time":        t,
        "out":         1.0 * np.cos(phase) + 0.1 * np.cos(3 * phase)
                       + 0.02 * np.cos(LOW * t + 0.3) + 0.005 * np.cos(HIGH * t - 1.1),
        "vpa":         1.2 * flat,
        "ipa":         0.020 + 0.010 * np.sin(phase),
        "vdd":         1.2 * flat,
        "idd":         0.010 * flat,
        "vb":          3.3 * flat,
        "ib":          50e-6 * flat,
        "vcas":        2.145 + vcas_offset + 0.005 * np.sin(phase),
        "vcas_target": 2.145 * flat,
        "vrail":           RAIL_V + rail_offset + 0.02 * np.sin(phase),
        "vrail_reference": RAIL_V * flat,
    }
    columns["vcas"][t < 1e-9] = 1.9
    for i in range(20):
        columns[GATES[i]] = pulse_train(t, 20e-12, 187.5e-12)

    # g3 12 ps narrow, g7 rising 7 ps late, g11 rising 5 ps early
    columns["g3"] = pulse_train(t, 20e-12, 175.5e-12)
    columns["g7"] = pulse_train(t, 27e-12, 187.5e-12)
    columns["g11"] = pulse_train(t, 15e-12, 187.5e-12)
    return columns


STRESS_DEVICES = [
    Device("xdut.xcore.x1",          "drac_core", "lv", "xdut.xcore.xarray.xb7.mid", "0"),
    Device("xdut.xcore.x2",          "drac_core", "lv", "xdut.xcore.g5", "xdut.vrail"),
    Device("xdut.xcore.x3",          "drac_core", "hv", "xdut.drain", "xdut.xcore.xarray.xb7.mid"),
    Device("xdut.xrail.xmfloor_ref", "drv_rail",  "hv", "xdut.xrail.floor", "vbias"),
]
STRESS_PEAKS = [1.45, 1.55, 2.35, 3.27]


def stress_run(folder, devices=STRESS_DEVICES, peaks=STRESS_PEAKS, drop=None):
    """Device list as make writes it, and the peaks file as the run's include writes it."""
    pairs = write(devices, folder / "stress")
    _, stamp = read_list(folder / "stress.csv")
    values = {tuple(sorted((device.drain, device.source))): peak
              for device, peak in zip(devices, peaks)}
    lines = [f"stress {stamp} {len(pairs)}"] + [
        f"{number} {values[pair]}" for number, pair in enumerate(pairs) if number != drop]
    (folder / PEAKS).write_text("\n".join(lines) + "\n")
    return str(folder / "stress.csv")


def run_full(folder, bench="full", window=("1.9e-9", "10e-9"), **options):
    devices = stress_run(folder)
    return run_post(folder, bench, "--window", *window, "--devices", devices, **options)


def test_full_figures(tmp_path):
    write_wrdata(tmp_path / "full.dat", full_record())

    # 2.025 clk_code periods offered, 2 used
    result, figures, comments = run_full(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=1e-3)
    assert figures["drain_eff_pct"] == pytest.approx(100 * 10 / 24, rel=1e-3)
    assert figures["supply_mw"] == pytest.approx(24 + 12 + 0.165, rel=1e-4)
    assert figures["vds_lv_max_v"] == pytest.approx(1.55)
    assert figures["vds_hv_max_v"] == pytest.approx(3.27)
    assert figures["vcas_ripple_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["vcas_mean_error_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["vrail_mean_v"] == pytest.approx(RAIL_V + 0.004, abs=1e-5)
    assert figures["vrail_mean_error_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["sideband_low_dbc"] == pytest.approx(20 * np.log10(0.02), abs=0.01)
    assert figures["sideband_high_dbc"] == pytest.approx(20 * np.log10(0.005), abs=0.01)
    assert figures["sideband_dbc"] == figures["sideband_low_dbc"]
    assert figures["gate_width_spread_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["gate_edge_spread_ps"] == pytest.approx(12.0, abs=0.05)
    assert comments[:2] == [
        "# vds_lv_max_v 1.5500 V at xdut.xcore.x2 (drac_core), drain xdut.xcore.g5, "
        "source xdut.vrail",
        "# vds_hv_max_v 3.2700 V at xdut.xrail.xmfloor_ref (drv_rail), drain xdut.xrail.floor, "
        "source vbias"]
    assert re.fullmatch(r"# gate pulse 175\.\d ps at g3, 187\.\d ps at g\d+", comments[2])
    assert comments[3] == "# figures over 2.00 to 10.00 ns, 2 clk_code periods"


def test_full_window_under_one_code_period_fails(tmp_path):
    write_wrdata(tmp_path / "full.dat", full_record())
    result, figures, _ = run_full(tmp_path, window=("7e-9", "10e-9"))

    assert result.returncode != 0
    assert "0 whole clk_code periods, under the 1 required" in result.stderr
    assert figures == {}


def test_full_gate_edges_across_period_boundary(tmp_path):
    # every edge near the end of a period, g2 just past it: the spread stays 8 ps
    record = full_record()
    t = record["time"]
    for gate in GATES:
        record[gate] = pulse_train(t, 497e-12, 187.5e-12)
    record["g2"] = pulse_train(t, 505e-12, 187.5e-12)
    write_wrdata(tmp_path / "full.dat", record)

    result, figures, _ = run_full(tmp_path)

    assert result.returncode == 0, result.stderr
    assert figures["gate_edge_spread_ps"] == pytest.approx(8.0, abs=0.05)
    assert figures["gate_width_spread_ps"] == pytest.approx(0.0, abs=0.05)


def test_full_gate_without_pulse_fails(tmp_path):
    record = full_record()
    record["g13"] = np.zeros_like(record["time"])
    write_wrdata(tmp_path / "full.dat", record)

    result, _, _ = run_full(tmp_path)

    assert result.returncode == 1
    assert "no whole pulse" in result.stderr


def test_full_unsettled_rail_fails_after_figures(tmp_path):
    write_wrdata(tmp_path / "full.dat", full_record(rail_offset=-0.012))
    result, figures, _ = run_full(tmp_path)

    assert result.returncode == 1
    assert figures["vrail_mean_error_mv"] == pytest.approx(-12.0, abs=0.01)
    assert "rail has not settled" in result.stderr


def test_code32_takes_a_short_window(tmp_path):
    write_wrdata(tmp_path / "code32.dat", full_record())
    result, figures, comments = run_full(tmp_path, "code32", ("8e-9", "10e-9"))

    assert result.returncode == 0, result.stderr
    assert figures["vds_lv_max_v"] == pytest.approx(1.55)
    assert figures["vds_hv_max_v"] == pytest.approx(3.27)
    assert "sideband_dbc" not in figures
    assert comments[1].startswith("# vds_hv_max_v 3.2700 V at xdut.xrail.xmfloor_ref")


def test_full_peak_missing_from_run_fails(tmp_path):
    write_wrdata(tmp_path / "full.dat", full_record())
    devices = stress_run(tmp_path, drop=2)
    result, figures, _ = run_post(tmp_path, "full", "--window", "1.9e-9", "10e-9",
                                  "--devices", devices)

    assert result.returncode != 0
    assert "no peak for pair 2" in result.stderr
    assert "vds_lv_max_v" not in figures


def test_full_stale_peaks_fail(tmp_path):
    write_wrdata(tmp_path / "full.dat", full_record())
    devices = stress_run(tmp_path)
    old = (tmp_path / "full.dat").stat().st_mtime - 60
    os.utime(tmp_path / PEAKS, (old, old))
    result, _, _ = run_post(tmp_path, "full", "--window", "1.9e-9", "10e-9", "--devices", devices)

    assert result.returncode != 0
    assert "not newer than the deck" in result.stderr


def test_full_unsettled_bias_fails_after_figures(tmp_path):
    write_wrdata(tmp_path / "full.dat", full_record(vcas_offset=-0.015))
    result, figures, _ = run_full(tmp_path)

    assert result.returncode == 1
    assert figures["vcas_mean_error_mv"] == pytest.approx(-15.0, abs=0.01)
    assert "not settled" in result.stderr


def backoff_record(tmp_path):
    t = uneven_grid(8e-9)
    amplitude = np.where(t < 3.5e-9, 0.5, 1.0)
    write_wrdata(tmp_path / "backoff.dat", {"time": t, "out": amplitude * np.cos(OMEGA * t),
                                            "vpa": np.full_like(t, 1.0), "ipa": np.full_like(t, 0.01)})


def test_backoff_figures(tmp_path):
    backoff_record(tmp_path)
    result, figures, _ = run_post(tmp_path, "backoff", "--window", "1e-9", "3e-9",
                                  "--reference", "5e-9", "7e-9")

    assert result.returncode == 0, result.stderr
    assert figures["pout_dbm"] == pytest.approx(10.0 - 6.0206, abs=1e-3)
    assert figures["drain_eff_pct"] == pytest.approx(25.0, rel=1e-3)
    assert figures["backoff_db"] == pytest.approx(6.0206, abs=1e-3)


def test_backoff_reference_at_another_phase_fails(tmp_path):
    backoff_record(tmp_path)
    result, figures, _ = run_post(tmp_path, "backoff", "--window", "1e-9", "3e-9",
                                  "--reference", "4e-9", "6e-9")

    assert result.returncode != 0
    assert "different phases" in result.stderr
    assert figures == {}


# ----------------------------------------------------------------------------
# Code sweep
# ----------------------------------------------------------------------------

SWEEP_CODES  = [0, 15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112, 127]
HOLD         = 4e-9
LATENCY      = 0.3e-9
UNIT_V       = 2e-3
SETTLE       = 50e-12


def sweep_amplitude(code):
    # bowed law, 48 planted below 47 and 32 above 31
    amplitude = 0.01 + UNIT_V * units(code) * (1 - units(code) / 400)
    planted = {48: -UNIT_V * 2.0, 32: UNIT_V * 0.5}
    return amplitude + planted.get(code, 0.0)


def sweep_record(tmp_path, bench="sweep", codes=SWEEP_CODES, rail_step=0.006, holds=None,
                 cut=0.0):
    applied = 0.5e-9 + np.append(0.0, np.cumsum(holds or [HOLD] * (len(codes) - 1)))
    schedule = "# apply_ns code\n" + "".join(f"{1e9 * time:.3f} {code}  # hold\n"
                                             for time, code in zip(applied, codes))
    (tmp_path / "schedule.txt").write_text(schedule)

    # g4 carries two runts, g9 a narrow pulse that is no runt, g1 a runt cut by the start
    pulses = {"g4": [(3.0e-9, 60e-12), (9.0e-9, 60e-12), (12.0e-9, 187.5e-12)],
              "g9": [(5.0e-9, 100e-12), (15.0e-9, 187.5e-12), (17.0e-9, 187.5e-12)],
              "g1": [(-1e-9, 1.03e-9)]}
    corners = [edge for trains in pulses.values() for start, width in trains
               for edge in (start, start + 10e-12, start + width, start + width + 10e-12)]
    effective = applied + LATENCY
    stop = effective[-1] + HOLD - cut
    t = uneven_grid(stop, [corner for corner in corners if 0 <= corner < stop] + list(effective))

    # each code settles from the last one and holds up to the next effective time
    index = np.maximum(np.searchsorted(effective, t, side="left") - 1, 0)
    levels = np.array([sweep_amplitude(code) for code in codes])
    previous = levels[np.maximum(index - 1, 0)]
    decay = np.exp(-np.maximum(t - effective[index], 0) / SETTLE)
    amplitude = levels[index] + (previous - levels[index]) * decay

    # the rail sits rail_step below its reference while the fourth code is held
    rail = np.full_like(t, RAIL_V)
    rail[index == 3] -= rail_step
    columns = {"time": t, "out": amplitude * np.cos(OMEGA * t), "vdd": np.full_like(t, 1.2),
               "vrail": rail, "vrail_reference": np.full_like(t, RAIL_V)}
    for gate in GATES:
        columns[gate] = np.zeros_like(t)
        for start, width in pulses.get(gate, []):
            columns[gate] += np.interp(t, [start, start + 10e-12, start + width,
                                           start + width + 10e-12], [0, RAIL_V, RAIL_V, 0])
    write_wrdata(tmp_path / f"{bench}.dat", columns)


def expected_inl(code):
    lsb = (sweep_amplitude(127) - sweep_amplitude(0)) / 127
    return (sweep_amplitude(code) - sweep_amplitude(0)) / lsb - code


def test_sweep_figures(tmp_path):
    sweep_record(tmp_path)
    result, figures, comments = run_post(tmp_path, "sweep", "--schedule",
                                         str(tmp_path / "schedule.txt"), "--latency", "0.3")

    assert result.returncode == 0, result.stderr
    for code in SWEEP_CODES:
        assert figures[f"amp_{code}_mv"] == pytest.approx(1e3 * sweep_amplitude(code), rel=2e-5)
    peak = max(abs(expected_inl(code)) for code in (16, 31, 48, 63, 80, 95, 112, 127))
    assert figures["inl_peak_lsb"] == pytest.approx(peak, abs=0.02)
    assert figures["wrong_steps"] == 2
    assert figures["runt_pulses"] == 2
    assert figures["vrail_code_error_mv"] == pytest.approx(6.0, abs=0.01)
    assert [comment.split(",")[0] for comment in comments if "step" in comment] == \
        ["# step 31 to 32 repeated word moves", "# step 47 to 48 moves the wrong way"]
    table = (tmp_path / "sweep_table.csv").read_text().splitlines()
    assert table[0] == "code,amplitude"
    assert [int(row.split(",")[0]) for row in table[1:]] == SWEEP_CODES


def test_sweep_rail_error_takes_either_sign(tmp_path):
    sweep_record(tmp_path, rail_step=-0.011)
    result, figures, _ = run_post(tmp_path, "sweep", "--schedule",
                                  str(tmp_path / "schedule.txt"), "--latency", "0.3")
    assert result.returncode == 0, result.stderr
    assert figures["vrail_code_error_mv"] == pytest.approx(11.0, abs=0.01)


def word_record(tmp_path, codes=SWEEP_CODES, late=(), cut=None):
    """A sweep record whose gates pulse by the switch word of the code held at each rf_clk
    rise. In the steps listed in late, the bits that turn on start one cycle after the
    others stop. cut is a gate and a time whose pulse reaches half the rail."""
    sweep_record(tmp_path, "sweep", codes)
    names = (tmp_path / "sweep.dat").read_text().split("\n", 1)[0].split()
    columns = dict(zip(names, np.loadtxt(tmp_path / "sweep.dat", skiprows=1).T))
    t = columns["time"]
    columns["vrail"] = np.full_like(t, RAIL_V)

    # cycle k holds the pulse rising at 20 ps + k 500 ps and starts 156 ps before it
    effective = 0.5e-9 + HOLD * np.arange(len(codes)) + LATENCY
    rises = 20e-12 + 500e-12 * np.arange(int(t[-1] / 500e-12) + 1)
    held = np.maximum(np.searchsorted(effective, rises, side="right") - 1, 0)
    words = np.array([switch_word(codes[index]) for index in held])
    for k in range(1, len(rises)):
        if held[k] != held[k - 1] and (codes[held[k - 1]], codes[held[k]]) in late:
            words[k] &= words[k - 1]
    cycle = np.clip(np.floor((t - 20e-12 + 156e-12) / 500e-12).astype(int), 0, len(rises) - 1)
    train = pulse_train(t, 20e-12, 187.5e-12)
    for n, gate in enumerate(GATES):
        columns[gate] = train * words[cycle, n]
    if cut:
        gate, moment = cut
        columns[gate] = np.where(abs(t - moment) < 250e-12, 0.5 * train, columns[gate])
    write_wrdata(tmp_path / "sweep.dat", columns)


def run_sweep(tmp_path):
    return run_post(tmp_path, "sweep", "--schedule", str(tmp_path / "schedule.txt"),
                    "--latency", "0.3")


def test_sweep_word_that_follows_every_step(tmp_path):
    word_record(tmp_path)
    result, figures, comments = run_sweep(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wrong_words"] == 0
    assert not [comment for comment in comments if "wrong word" in comment]


def test_sweep_late_bit_gives_a_wrong_word(tmp_path):
    # 15 to 16 clears four bits and sets one, 31 to 32 and 0 to 15 only keep or set bits
    word_record(tmp_path, late=[(15, 16), (31, 32), (0, 15)])
    result, figures, comments = run_sweep(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wrong_words"] == 1
    assert [comment for comment in comments if "wrong word" in comment] == \
        ["# wrong word at 8.864 ns between codes 15 and 16, 0 units on"]


def test_sweep_late_bit_in_a_falling_sweep(tmp_path):
    word_record(tmp_path, codes=SWEEP_CODES[::-1], late=[(16, 15), (48, 47), (80, 79)])
    result, figures, comments = run_sweep(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wrong_words"] == 3
    assert [comment.split(",")[1] for comment in comments if "wrong word" in comment] == \
        [" 62 units on", " 31 units on", " 0 units on"]


def test_sweep_cut_pulse_gives_a_wrong_word(tmp_path):
    word_record(tmp_path, cut=("g4", 30.52e-9))
    result, figures, comments = run_sweep(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wrong_words"] == 1
    assert [comment for comment in comments if "wrong word" in comment][0].endswith(", g4 cut")


def test_sweep_without_gate_pulses_fails(tmp_path):
    sweep_record(tmp_path)
    names = (tmp_path / "sweep.dat").read_text().split("\n", 1)[0].split()
    columns = dict(zip(names, np.loadtxt(tmp_path / "sweep.dat", skiprows=1).T))
    for gate in GATES:
        columns[gate] = np.zeros_like(columns["time"])
    write_wrdata(tmp_path / "sweep.dat", columns)
    result, figures, _ = run_sweep(tmp_path)
    assert result.returncode != 0
    assert "no gate rises" in result.stderr
    assert "wrong_words" not in figures


INL_BENCH_CODES = [0, 16, 31, 48, 63, 80, 95, 112, 127]


def test_inl_bench_figures(tmp_path):
    sweep_record(tmp_path, "inl", INL_BENCH_CODES)
    result, figures, comments = run_post(tmp_path, "inl", "--schedule",
                                         str(tmp_path / "schedule.txt"), "--latency", "0.3")

    assert result.returncode == 0, result.stderr
    peak = max(abs(expected_inl(code)) for code in INL_BENCH_CODES)
    assert figures["inl_peak_lsb"] == pytest.approx(peak, abs=0.02)
    assert (tmp_path / "inl_table.csv").exists()
    assert figures["wrong_steps"] == 0
    assert not [comment for comment in comments if "step" in comment]


RAMP_CODES = [0, 31, 32, 64, 127]


def ramp_record(tmp_path, codes=RAMP_CODES):
    """A sweep record of the ramp with the full bench's other columns, every gate pulsing
    from the last level on."""
    sweep_record(tmp_path, "full", codes)
    names = (tmp_path / "full.dat").read_text().split("\n", 1)[0].split()
    data = np.loadtxt(tmp_path / "full.dat", skiprows=1)
    columns = dict(zip(names, data.T))
    t = columns["time"]
    flat = np.ones_like(t)
    columns.update({"vpa": 1.2 * flat, "ipa": 0.02 * flat, "idd": 0.01 * flat, "vb": 3.3 * flat,
                    "ib": 50e-6 * flat, "vcas": 2.145 * flat, "vcas_target": 2.145 * flat})
    last = 0.5e-9 + HOLD * (len(codes) - 1) + LATENCY
    for gate in GATES:
        columns[gate] = columns[gate] + pulse_train(t, 20e-12, 187.5e-12) * (t > last)
    write_wrdata(tmp_path / "full.dat", columns)
    devices = stress_run(tmp_path)
    window = (f"{last:.4e}", f"{last + HOLD:.4e}")
    return ["--window", *window, "--devices", devices]


def test_full_ramp_counts_steps_and_runts(tmp_path):
    options = ramp_record(tmp_path)
    result, figures, comments = run_post(tmp_path, "full", *options, "--schedule",
                                         str(tmp_path / "schedule.txt"), "--latency", "0.3")

    assert result.returncode == 0, result.stderr
    assert "inl_peak_lsb" not in figures
    assert figures["runt_pulses"] == 2
    assert figures["wrong_steps"] == 1
    assert figures["vrail_code_error_mv"] == pytest.approx(6.0, abs=0.01)
    assert [comment.split(",")[0] for comment in comments if "step" in comment] == \
        ["# step 31 to 32 repeated word moves"]


def test_full_without_schedule_counts_no_steps(tmp_path):
    options = ramp_record(tmp_path)
    result, figures, _ = run_post(tmp_path, "full", *options)

    assert result.returncode == 0, result.stderr
    assert "wrong_steps" not in figures
    assert "runt_pulses" not in figures


def test_full_ramp_needs_endpoints(tmp_path):
    options = ramp_record(tmp_path, [0, 32, 64, 96])
    result, _, _ = run_post(tmp_path, "full", *options, "--schedule",
                            str(tmp_path / "schedule.txt"), "--latency", "0.3")
    assert result.returncode != 0
    assert "127" in result.stderr


def test_full_schedule_without_latency_fails(tmp_path):
    options = ramp_record(tmp_path)
    result, _, _ = run_post(tmp_path, "full", *options, "--schedule",
                            str(tmp_path / "schedule.txt"))
    assert result.returncode != 0
    assert "--latency" in result.stderr


def test_sweep_missing_inl_code_fails(tmp_path):
    sweep_record(tmp_path, codes=[code for code in SWEEP_CODES if code != 80])
    result, _, _ = run_post(tmp_path, "sweep", "--schedule", str(tmp_path / "schedule.txt"),
                            "--latency", "0.3")
    assert result.returncode != 0
    assert "80" in result.stderr


def test_unequal_holds_fail(tmp_path):
    holds = [HOLD] * 7 + [2 * HOLD] + [HOLD] * 7
    sweep_record(tmp_path, holds=holds)
    result, _, _ = run_post(tmp_path, "sweep", "--schedule", str(tmp_path / "schedule.txt"),
                            "--latency", "0.3")
    assert result.returncode != 0
    assert "different phases" in result.stderr


def test_hold_of_part_of_a_code_period_fails(tmp_path):
    sweep_record(tmp_path, "inl", INL_BENCH_CODES, holds=[HOLD / 2] * 8)
    result, _, _ = run_post(tmp_path, "inl", "--schedule", str(tmp_path / "schedule.txt"),
                            "--latency", "0.3")
    assert result.returncode != 0
    assert "different phases" in result.stderr


def test_last_code_cut_short_fails(tmp_path):
    # the record ends 2 ns into the last hold, as the inl bench once did
    sweep_record(tmp_path, "inl", INL_BENCH_CODES, cut=2e-9)
    result, figures, _ = run_post(tmp_path, "inl", "--schedule", str(tmp_path / "schedule.txt"),
                                  "--latency", "0.3")
    assert result.returncode != 0
    assert "code 127 is measured up to" in result.stderr
    assert "inl_peak_lsb" not in figures


# ----------------------------------------------------------------------------
# Missing input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result, figures, _ = run_full(tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_missing_column_fails(tmp_path):
    columns = full_record()
    del columns["vcas_target"]
    write_wrdata(tmp_path / "full.dat", columns)
    result, figures, _ = run_full(tmp_path)
    assert result.returncode != 0
    assert "vcas_target" in result.stderr
    assert figures == {}


def test_unset_folder_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "boxtone.post", "full", "--window", "2e-9",
                             "10e-9", "--devices", stress_run(tmp_path)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_wall_rate_from_file_times(tmp_path):
    write_wrdata(tmp_path / "full.dat", full_record())
    result, figures, _ = run_full(tmp_path, wall_seconds=30.0)
    assert result.returncode == 0, result.stderr
    assert figures["wall_s_per_ns"] == pytest.approx(30.0 / 10.0, rel=1e-3)


def test_missing_deck_fails(tmp_path):
    write_wrdata(tmp_path / "full.dat", full_record())
    result, _, _ = run_full(tmp_path, wall_seconds=None)
    assert result.returncode != 0
    assert "run.sp" in result.stderr
