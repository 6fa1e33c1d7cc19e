# ============================================================================
# model_bench.py   Block runs, model fit and model figures
# ============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from boxtone.decode import switch_word
from boxtone.linearize import read_scales
from boxtone.measure import CODE_PERIOD, F0, average, tone
from boxtone.model import (CHECK_CODES, CODES, MISMATCH_SEED, RAMP_STEP, UNIT_SIGMA, acpr_db,
                           array_share, distinct_steps, envelope, evm_pct, fit_laws, linearity,
                           mismatched_weights, occupied, percent_error, quantize, read_table,
                           response, transmit, unit_weights, worst_code, write_table)
from boxtone.waveform import read_wrdata

TEMPLATE       = Path("benches/model.sp")
RECORD         = "model.dat"
TABLE          = "model_table.csv"
COLUMNS        = ["out", "vrail", "vrail_reference", "vcas", "vcas_target"]
RAIL_TOLERANCE = 10.0

# Five training codes for the four parameters of the amplitude law, none of
# them decoding to a check code's switch word. Code 24 is there because with
# 8 and 40 alone the law missed code 16 by 3.1 % at slow. Every code costs two
# clk_code periods of simulation.
TRAINING_CODES = (8, 24, 40, 72, 120)

# bit timing of the deck, in seconds
LAUNCH         = 0.8e-9
FIRST_EDGE     = 3.0e-9
BIT_EDGE       = 50e-12
HOLD_PERIODS   = 2

# a line of an ngspice log that voids its run
FAILURE        = re.compile(r"^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                            r"interrupted due to error|undefined parameter|unable to open",
                            re.IGNORECASE | re.MULTILINE)


def figure(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Schedule and deck
# ----------------------------------------------------------------------------

def schedule(codes):
    """Time each code's bits are set, and its window, one whole clk_code period at the end of its hold."""
    hold = HOLD_PERIODS * CODE_PERIOD
    launches = LAUNCH + hold * np.arange(len(codes))
    stops = FIRST_EDGE + hold * np.arange(1, len(codes) + 1)
    return launches, np.column_stack((stops - CODE_PERIOD, stops))


def bit_sources(codes, vdd):
    launches, _ = schedule(codes)
    words = np.array([switch_word(code) for code in codes])
    lines = []
    for bit in range(words.shape[1]):
        # the first code stands from the operating point, so its hold is 3 ns longer
        points = [(0.0, words[0, bit])]
        for launch, before, after in zip(launches[1:], words[:-1, bit], words[1:, bit]):
            if before != after:
                points += [(launch, before), (launch + BIT_EDGE, after)]
        pwl = " ".join(f"{1e9 * time:.4f}n {vdd * level:g}" for time, level in points)
        lines.append(f"vbit{bit}  drive{bit}  0  pwl({pwl})")
        lines.append(f"rbit{bit}  drive{bit}  b{bit}  2.07k")
    return "\n".join(lines) + "\n"


def write_deck(folder, codes, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    _, windows = schedule(codes)
    deck = TEMPLATE.read_text()
    for field, value in (("HEADER", header), ("NETLIST", netlist), ("ROOT", Path.cwd()),
                         ("STOP", f"{1e9 * windows[-1, 1]:.4f}n")):
        deck = deck.replace(f"@{field}@", str(value))
    if re.search(r"@[A-Z]+@", deck):
        raise ValueError(f"{TEMPLATE}: a field is left unfilled")
    (folder / "bits.inc").write_text(bit_sources(codes, vdd))
    (folder / "run.sp").write_text(deck)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(folder):
    done = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    failure = FAILURE.search(log + done.stdout + done.stderr)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed in {folder}: {reason}, see run.log")


def code_table(folder, codes):
    """Fundamental phasor of each code over its window."""
    record = folder / RECORD
    if not record.is_file() or record.stat().st_mtime <= (folder / "run.sp").stat().st_mtime:
        raise ValueError(f"{record} is missing or older than its deck")
    wave = read_wrdata(record, ["time"] + COLUMNS)
    _, windows = schedule(codes)
    return np.array([tone(wave["time"], wave["out"], F0, start, stop) for start, stop in windows]), wave


def rail_errors(wave, windows):
    """Worst mean error of vrail and of vcas against their references over the windows, in mV."""
    t = wave["time"]
    rail = max(abs(average(t, wave["vrail"] - wave["vrail_reference"], *window)) for window in windows)
    bias = max(abs(average(t, wave["vcas"] - wave["vcas_target"], *window)) for window in windows)
    return 1e3 * rail, 1e3 * bias


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def agreement(laws, table, weights):
    """Model against transistors at the check codes, in percent of the simulated amplitude."""
    codes = list(CHECK_CODES)
    simulated = np.abs([table[code] for code in codes])
    modelled = np.abs(response(laws, array_share(codes, weights)))
    errors = percent_error(modelled, simulated)
    for code, model, transistors, error in zip(codes, modelled, simulated, errors):
        print(f"# code {code:3d}  transistors {1e3 * transistors:8.2f} mV  "
              f"model {1e3 * model:8.2f} mV  {error:+6.2f} %")
    return worst_code(codes, errors)


def phase_error(laws, table, weights, codes):
    """Largest phase error of the model at the codes, in degrees."""
    modelled = response(laws, array_share(codes, weights))
    simulated = np.array([table[code] for code in codes])
    return float(np.max(np.abs(np.degrees(np.angle(modelled / simulated)))))


def fitted_laws(table, scales):
    """Amplitude and phase laws fitted to the table at the training codes."""
    return fit_laws(array_share(TRAINING_CODES, unit_weights(scales)),
                    [table[code] for code in TRAINING_CODES])


def linearity_figures(laws, scales):
    nominal, _ = linearity(np.abs(response(laws, array_share(CODES, unit_weights(scales)))))
    table = response(laws, array_share(CODES, mismatched_weights(scales)))
    inl, dnl = linearity(np.abs(table))
    return table, float(np.max(np.abs(inl))), float(np.max(np.abs(dnl[distinct_steps()]))), \
        float(np.max(np.abs(nominal)))


def envelope_figures(table):
    signal = envelope()
    output, levels = transmit(signal, table)
    limited = int(np.sum(levels != quantize(np.abs(signal))))
    return acpr_db(output), evm_pct(output, signal, occupied()), limited


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def environment():
    names = ("DIR", "HEADER", "NETLIST", "VDD", "CORNER")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise ValueError(f"{' '.join(missing)} not set")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def main():
    given = environment()
    folder = Path(given["dir"]) / "run"
    codes = sorted(TRAINING_CODES + CHECK_CODES)

    # block runs, in rising order so that every step is small
    write_deck(folder, codes, given["header"], given["netlist"], float(given["vdd"]))
    simulate(folder)
    phasors, wave = code_table(folder, codes)
    rail, bias = rail_errors(wave, schedule(codes)[1])
    write_table(folder / TABLE, codes, phasors)

    # fit
    scales = read_scales()
    weights = unit_weights(scales)
    table = read_table(folder / TABLE, codes)
    laws = fitted_laws(table, scales)

    # model against transistors
    print(f"# model fitted at {given['corner']} to the transistors' fundamental at codes "
          f"{' '.join(map(str, TRAINING_CODES))}, each over one whole clk_code period")
    worst, error = agreement(laws, table, weights)
    figure("amp_error_pct", abs(error))
    print(f"# amp_error_pct: model against transistors, worst check code {worst} at {error:+.2f} %")
    figure("scale_mv", 1e3 * laws.scale)
    figure("rho", laws.rho)
    figure("rise", laws.rise)
    figure("offset", laws.offset)
    print(f"# phase law within {phase_error(laws, table, weights, TRAINING_CODES):.2f} deg at the "
          f"training codes and {phase_error(laws, table, weights, CHECK_CODES):.2f} deg at the check codes")

    # model alone
    model_table, inl, dnl, inl_nominal = linearity_figures(laws, scales)
    acpr, evm, limited = envelope_figures(model_table)
    print(f"# the figures below are the model's: mismatch {100 * UNIT_SIGMA:g} % per unit with "
          f"seed {MISMATCH_SEED}, 7-bit codes, ramp limit {RAMP_STEP} codes a period, ideal phase path")
    figure("inl_full_lsb", inl)
    figure("dnl_max_lsb", dnl)
    figure("acpr_dbc", acpr)
    figure("evm_pct", evm)
    print(f"# model without mismatch: peak INL {inl_nominal:.3f} LSB. DNL leaves out the repeated "
          f"words of codes 31 and 32, 63 and 64, 95 and 96. The ramp limit held {limited} codes.")

    # simulation
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("vrail_code_error_mv", rail)
    figure("vcas_code_error_mv", bias)
    figure("wall_s_per_ns", wall_rate(folder, wave["time"][-1]))
    figure("cpu_s", usage.ru_utime + usage.ru_stime)
    if rail > RAIL_TOLERANCE or bias > RAIL_TOLERANCE:
        raise ValueError(f"vrail or vcas is {max(rail, bias):.1f} mV off its reference in a window, "
                         f"over {RAIL_TOLERANCE:g} mV, so the table is not of a settled circuit")


def wall_rate(folder, stop):
    """Wall time from the deck being written to the record being written, per simulated ns."""
    return ((folder / RECORD).stat().st_mtime - (folder / "run.sp").stat().st_mtime) / (stop * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {error}")
