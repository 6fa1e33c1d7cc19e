# ============================================================================
# post.py   Figures from the bench waveforms
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from boxtone.decode import switch_word
from boxtone.measure import (F0, LOAD_OHM, PERIOD, TIME_SLACK, average, code_table,
                             edge_spread, endpoint_lsb, fundamental, high_pulses, inl_endpoint,
                             peak_abs, power_dbm, pulse_timing, runt_count, whole_cycles, window,
                             worst, wrong_steps)
from boxtone.waveform import read_wrdata

SWITCHES        = 20
INL_CODES       = (16, 31, 48, 63, 80, 95, 112, 127)
ON_TIME         = 0.375 * PERIOD
RUNT_WIDTH      = 0.5 * ON_TIME
VCAS_TOLERANCE  = 10.0
VRAIL_TOLERANCE = 10.0

MIDS   = [f"mid{i}" for i in range(SWITCHES)]
# parallel devices of a wide switch: mid19b, mid19c, ...
EXTRA_MID = re.compile(r"mid\d+[b-z]")
GATES  = [f"g{i}" for i in range(SWITCHES)]
RAIL   = ["vrail", "vrail_reference"]
POWER  = ["out", "vpa", "ipa"]
FULL   = POWER + ["vdd", "idd", "vb", "ib", "vcas", "vcas_target", "drain"] + RAIL + MIDS + GATES
SWEEP  = ["out", "vdd"] + RAIL + GATES


def figure(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Power figures
# ----------------------------------------------------------------------------

def amplitude(wave, start, stop):
    return abs(fundamental(wave["time"], wave["out"], F0, start, stop))


def dc_power(wave, voltage, current, start, stop):
    return average(wave["time"], wave[voltage] * wave[current], start, stop)


def drain_efficiency(wave, start, stop):
    supply = dc_power(wave, "vpa", "ipa", start, stop)
    if not supply > 0:
        raise ValueError(f"VDD_PA power {supply:g} W is not positive")
    return 100.0 * amplitude(wave, start, stop)**2 / (2.0 * LOAD_OHM) / supply


# ----------------------------------------------------------------------------
# Stress figures over the whole record
# ----------------------------------------------------------------------------

def middle_nodes(wave):
    return MIDS + sorted(name for name in wave if EXTRA_MID.fullmatch(name))


def lv_peaks(wave):
    t = wave["time"]
    peaks = {mid: peak_abs(t, wave[mid]) for mid in middle_nodes(wave)}
    for gate in GATES:
        peaks[gate] = peak_abs(t, wave[gate])
        peaks[f"vdd-{gate}"] = peak_abs(t, wave["vdd"] - wave[gate])
    return peaks


def hv_peaks(wave):
    return {f"drain-{mid}": peak_abs(wave["time"], wave["drain"] - wave[mid])
            for mid in middle_nodes(wave)}


# ----------------------------------------------------------------------------
# Driver rail and gate pulses
# ----------------------------------------------------------------------------

def rail_error(wave, start, stop):
    return average(wave["time"], wave["vrail"] - wave["vrail_reference"], start, stop)


def gate_threshold(wave, start, stop):
    # the switch-gate stage swings between vss and vrail
    return average(wave["time"], wave["vrail"], start, stop) / 2.0


def gate_timing(wave, start, stop):
    threshold = gate_threshold(wave, start, stop)
    timing = {gate: pulse_timing(wave["time"], wave[gate], threshold, start, stop, PERIOD)
              for gate in GATES}
    widths = {gate: width for gate, (width, _) in timing.items()}
    edges = [edge for _, edge in timing.values()]
    return widths, edge_spread(edges, PERIOD)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def full(wave, args):
    start, stop = whole_cycles(*args.window, PERIOD)
    t = wave["time"]

    supplies = [("vpa", "ipa"), ("vdd", "idd"), ("vb", "ib")]
    supply = sum(dc_power(wave, voltage, current, start, stop) for voltage, current in supplies)

    _, vcas = window(t, wave["vcas"], start, stop)
    error = average(t, wave["vcas"] - wave["vcas_target"], start, stop)
    rail = rail_error(wave, start, stop)

    lv_node, lv_peak = worst(lv_peaks(wave))
    hv_node, hv_peak = worst(hv_peaks(wave))

    figure("pout_dbm", power_dbm(amplitude(wave, start, stop)))
    figure("drain_eff_pct", drain_efficiency(wave, start, stop))
    figure("supply_mw", 1e3 * supply)
    figure("vds_lv_max_v", lv_peak)
    figure("vds_hv_max_v", hv_peak)
    figure("vcas_ripple_mv", 1e3 * (vcas.max() - vcas.min()))
    figure("vcas_mean_error_mv", 1e3 * error)
    figure("vrail_mean_v", average(t, wave["vrail"], start, stop))
    figure("vrail_mean_error_mv", 1e3 * rail)
    print(f"# vds_lv_max_v at {lv_node}")
    print(f"# vds_hv_max_v at {hv_node}")

    if abs(1e3 * error) > args.vcas_tolerance:
        raise ValueError(f"vcas is {1e3 * error:.1f} mV off its target, over "
                         f"{args.vcas_tolerance:g} mV, so the bias has not settled "
                         "and the stress figures read low")
    if abs(1e3 * rail) > args.vrail_tolerance:
        raise ValueError(f"vrail is {1e3 * rail:.1f} mV off the unloaded rail, over "
                         f"{args.vrail_tolerance:g} mV, so the rail has not settled")
    return start, stop


def full_code(wave, args):
    start, stop = full(wave, args)

    # every gate pulses at full code
    widths, edges = gate_timing(wave, start, stop)
    narrowest = min(widths, key=widths.get)
    widest = max(widths, key=widths.get)
    figure("gate_width_spread_ps", 1e12 * (widths[widest] - widths[narrowest]))
    figure("gate_edge_spread_ps", 1e12 * edges)
    print(f"# gate pulse {1e12 * widths[narrowest]:.1f} ps at {narrowest}, "
          f"{1e12 * widths[widest]:.1f} ps at {widest}")


def backoff(wave, args):
    start, stop = whole_cycles(*args.window, PERIOD)
    reference = whole_cycles(*args.reference, PERIOD)

    backed_off = amplitude(wave, start, stop)
    figure("drain_eff_pct", drain_efficiency(wave, start, stop))
    figure("pout_dbm", power_dbm(backed_off))
    figure("backoff_db", 20.0 * np.log10(amplitude(wave, *reference) / backed_off))


def code_amplitudes(wave, args):
    """Fundamental of each scheduled code over its last cycles, and the rail's worst mean error."""
    applied, codes = read_schedule(args.schedule)
    effective = applied + 1e-9 * args.latency
    ends = np.append(effective[1:], wave["time"][-1])

    # the first code is the state from reset, held from the start of the record
    effective[0] = wave["time"][0]

    amplitudes, rail = [], 0.0
    for code, begin, end in zip(codes, effective, ends):
        start, stop = whole_cycles(end - 1e-9 * args.span, end, PERIOD)
        if start < begin - TIME_SLACK:
            raise ValueError(f"code {code} is held under the span of {args.span:g} ns")
        amplitudes.append(amplitude(wave, start, stop))
        rail = max(rail, abs(rail_error(wave, start, stop)))
        figure(f"amp_{code}_mv", 1e3 * amplitudes[-1])
    return codes, amplitudes, rail


def steps(wave, args):
    codes, amplitudes, rail = code_amplitudes(wave, args)
    lsb = endpoint_lsb(code_table(codes, amplitudes))
    failures = wrong_steps(codes, amplitudes, [switch_word(code) for code in codes], lsb)

    figure("wrong_steps", len(failures))
    figure("runt_pulses", runt_pulses(wave))
    figure("vrail_code_error_mv", 1e3 * rail)
    for step in failures:
        print(f"# step {step.first} to {step.second} {step.reason}, "
              f"{step.change / lsb:+.3f} LSB")
    return codes, amplitudes


def sweep(wave, args):
    codes, amplitudes = steps(wave, args)

    # table for the segment scaling script
    table = args.folder / f"{args.bench}_table.csv"
    table.write_text("code,amplitude\n" + "".join(
        f"{code},{value:.9g}\n" for code, value in zip(codes, amplitudes)))

    inl = inl_endpoint(codes, amplitudes, INL_CODES)
    figure("inl_peak_lsb", max(abs(value) for value in inl.values()))


def runt_pulses(wave):
    t = wave["time"]
    threshold = gate_threshold(wave, t[0], t[-1])
    return sum(runt_count(high_pulses(t, wave[gate], threshold), RUNT_WIDTH) for gate in GATES)


def read_schedule(path):
    applied, codes = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            time, code = float(fields[0]), int(fields[1])
            if len(fields) != 2 or not np.isfinite(time) or not 0 <= code <= 127:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        applied.append(time)
        codes.append(code)

    if not codes:
        raise ValueError(f"{path}: empty schedule")
    if len(set(codes)) != len(codes):
        raise ValueError(f"{path}: a code is repeated")
    if np.any(np.diff(applied) <= 0):
        raise ValueError(f"{path}: apply times do not increase")
    return np.array(applied) * 1e-9, codes


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = {
    "full":    (full_code, FULL),
    "code32":  (full,      FULL),
    "backoff": (backoff,   POWER),
    "sweep":   (sweep,     SWEEP),
    "inl":     (sweep,     SWEEP),
    "delay":   (steps,     SWEEP),
}


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m boxtone.post")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in ("full", "code32"):
        bench = benches.add_parser(name)
        bench.add_argument("--window", nargs=2, type=float, required=True, metavar=("T0", "T1"))
        bench.add_argument("--vcas-tolerance", type=float, default=VCAS_TOLERANCE, metavar="MV")
        bench.add_argument("--vrail-tolerance", type=float, default=VRAIL_TOLERANCE, metavar="MV")

    bench = benches.add_parser("backoff")
    bench.add_argument("--window", nargs=2, type=float, required=True, metavar=("T0", "T1"))
    bench.add_argument("--reference", nargs=2, type=float, required=True, metavar=("T0", "T1"))

    for name in ("sweep", "inl", "delay"):
        bench = benches.add_parser(name)
        bench.add_argument("--schedule", required=True)
        bench.add_argument("--latency", type=float, required=True, metavar="NS")
        bench.add_argument("--span", type=float, default=1.5, metavar="NS")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")

    args.folder = Path(folder)
    measure, columns = BENCHES[args.bench]
    wave = read_wrdata(args.folder / f"{args.bench}.dat", columns)
    measure(wave, args)
    figure("wall_s_per_ns", wall_rate(args.folder, args.bench, wave["time"][-1]))


def wall_rate(folder, bench, stop):
    """Wall time from the deck being written to the record being written, per simulated ns."""
    started = (folder / "run.sp").stat().st_mtime
    finished = (folder / f"{bench}.dat").stat().st_mtime
    if finished <= started:
        raise ValueError(f"{folder}: the record is not newer than the deck")
    return (finished - started) / (stop * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"post: {error}")
