# ============================================================================
# post.py   Figures from the bench waveforms
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from boxtone.decode import BITS, switch_word
from boxtone.measure import (CODE_PERIOD, F0, LOAD_OHM, PERIOD, TIME_SLACK, average,
                             code_periods, code_table, edge_spread, endpoint_lsb, fundamental,
                             cycle_words, high_pulses, inl_endpoint, power_dbm, pulse_timing,
                             rising_phase, runt_count, same_phase, sidebands, whole_cycles, window,
                             worst, wrong_steps)
from boxtone.stress import PEAKS, device_peaks
from boxtone.waveform import read_wrdata

SWITCHES        = 20
INL_CODES       = (16, 31, 48, 63, 80, 95, 112, 127)
ON_TIME         = 0.375 * PERIOD
RUNT_WIDTH      = 0.5 * ON_TIME
VCAS_TOLERANCE  = 10.0
VRAIL_TOLERANCE = 10.0
FULL_PERIODS    = 1

GATES  = [f"g{i}" for i in range(SWITCHES)]
RAIL   = ["vrail", "vrail_reference"]
POWER  = ["out", "vpa", "ipa"]
FULL   = POWER + ["vdd", "idd", "vb", "ib", "vcas", "vcas_target"] + RAIL + GATES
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
# Stress figures over the whole run
# ----------------------------------------------------------------------------

def stress(args):
    """Worst lv and hv device from the peaks that the run wrote for the device list."""
    peaks = args.folder / PEAKS
    newer_than_deck(args.folder, peaks)
    devices = device_peaks(args.devices, peaks)

    worst_devices = {}
    for kind in ("lv", "hv"):
        named = {device: value for device, value in devices if device.kind == kind}
        if not named:
            raise ValueError(f"{args.devices}: no {kind} device")
        worst_devices[kind] = worst(named)
    return worst_devices


def stress_comment(figure_name, device, value):
    return (f"# {figure_name} {value:.4f} V at {device.name} ({device.cell}), "
            f"drain {device.drain}, source {device.source}")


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
    if args.bench == "full":
        start, stop = code_periods(*args.window, FULL_PERIODS)
    else:
        start, stop = whole_cycles(*args.window, PERIOD)
    t = wave["time"]

    supplies = [("vpa", "ipa"), ("vdd", "idd"), ("vb", "ib")]
    supply = sum(dc_power(wave, voltage, current, start, stop) for voltage, current in supplies)

    _, vcas = window(t, wave["vcas"], start, stop)
    error = average(t, wave["vcas"] - wave["vcas_target"], start, stop)
    rail = rail_error(wave, start, stop)
    worst_devices = stress(args)

    figure("pout_dbm", power_dbm(amplitude(wave, start, stop)))
    figure("drain_eff_pct", drain_efficiency(wave, start, stop))
    figure("supply_mw", 1e3 * supply)
    figure("vds_lv_max_v", worst_devices["lv"][1])
    figure("vds_hv_max_v", worst_devices["hv"][1])
    figure("vcas_ripple_mv", 1e3 * (vcas.max() - vcas.min()))
    figure("vcas_mean_error_mv", 1e3 * error)
    figure("vrail_mean_v", average(t, wave["vrail"], start, stop))
    figure("vrail_mean_error_mv", 1e3 * rail)
    print(stress_comment("vds_lv_max_v", *worst_devices["lv"]))
    print(stress_comment("vds_hv_max_v", *worst_devices["hv"]))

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

    # sidebands at the code clock over the same whole periods
    low, high = sidebands(wave["time"], wave["out"], F0, 1.0 / CODE_PERIOD, start, stop)
    figure("sideband_low_dbc", low)
    figure("sideband_high_dbc", high)
    figure("sideband_dbc", max(low, high))

    # every gate pulses at full code
    widths, edges = gate_timing(wave, start, stop)
    narrowest = min(widths, key=widths.get)
    widest = max(widths, key=widths.get)
    figure("gate_width_spread_ps", 1e12 * (widths[widest] - widths[narrowest]))
    figure("gate_edge_spread_ps", 1e12 * edges)
    print(f"# gate pulse {1e12 * widths[narrowest]:.1f} ps at {narrowest}, "
          f"{1e12 * widths[widest]:.1f} ps at {widest}")
    periods = round((stop - start) / CODE_PERIOD)
    print(f"# figures over {1e9 * start:.2f} to {1e9 * stop:.2f} ns, "
          f"{periods} clk_code period{'' if periods == 1 else 's'}")

    # steps of the ramp from reset, each level held one clk_code period
    if args.schedule:
        steps(wave, args)


def backoff(wave, args):
    start, stop = whole_cycles(*args.window, PERIOD)
    reference = whole_cycles(*args.reference, PERIOD)
    if not same_phase((start, stop), reference):
        raise ValueError("the window and the reference sit at different phases of the "
                         "clk_code period or differ in length")

    backed_off = amplitude(wave, start, stop)
    figure("drain_eff_pct", drain_efficiency(wave, start, stop))
    figure("pout_dbm", power_dbm(backed_off))
    figure("backoff_db", 20.0 * np.log10(amplitude(wave, *reference) / backed_off))


def code_windows(schedule, latency, span):
    """Each scheduled code, the time it reaches the switches and its window of whole RF
    cycles at the end of its hold (latency and span in ns)."""
    applied, codes = read_schedule(schedule)
    hold = common_hold(applied)
    effective = applied + 1e-9 * latency

    # every code ends its hold a whole number of clk_code periods after the one before,
    # the last one included, so each is measured at the same phase
    ends = np.append(effective[1:], effective[-1] + hold)
    windows = [whole_cycles(end - 1e-9 * span, end, PERIOD) for end in ends]
    return codes, effective, windows


def code_amplitudes(wave, args):
    """Fundamental of each scheduled code at one phase of its hold, the rail's worst mean
    error, and the times the codes reach the switches."""
    codes, effective, windows = code_windows(args.schedule, args.latency, args.span)

    # the first code is the state from reset, held from the start of the record
    effective[0] = wave["time"][0]

    amplitudes, rail = [], 0.0
    for code, begin, (start, stop) in zip(codes, effective, windows):
        if start < begin - TIME_SLACK:
            raise ValueError(f"code {code} is held under the span of {args.span:g} ns")
        if stop > wave["time"][-1] + TIME_SLACK:
            raise ValueError(f"code {code} is measured up to {1e9 * stop:g} ns, past the "
                             f"record's end at {1e9 * wave['time'][-1]:g} ns")
        amplitudes.append(amplitude(wave, start, stop))
        rail = max(rail, abs(rail_error(wave, start, stop)))
        figure(f"amp_{code}_mv", 1e3 * amplitudes[-1])
    return codes, amplitudes, rail, effective


def common_hold(applied):
    """The one spacing of the codes after the first, a whole number of clk_code periods."""
    spacings = np.diff(applied[1:])
    if spacings.size == 0:
        raise ValueError("the schedule holds under two codes after reset")
    hold = float(spacings[0])
    periods = hold / CODE_PERIOD
    if np.any(abs(spacings - hold) > 1e-3 * CODE_PERIOD) or \
            abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ValueError("the codes are not each held the same whole number of clk_code "
                         "periods, so they would be measured at different phases")
    return hold


def steps(wave, args):
    codes, amplitudes, rail, effective = code_amplitudes(wave, args)
    lsb = endpoint_lsb(code_table(codes, amplitudes))
    failures = wrong_steps(codes, amplitudes, [switch_word(code) for code in codes], lsb)

    figure("wrong_steps", len(failures))
    figure("runt_pulses", runt_pulses(wave))
    figure("vrail_code_error_mv", 1e3 * rail)
    for step in failures:
        print(f"# step {step.first} to {step.second} {step.reason}, "
              f"{step.change / lsb:+.3f} LSB")
    return codes, amplitudes, effective


def sweep(wave, args):
    codes, amplitudes, effective = steps(wave, args)

    # table for the segment scaling script
    table = args.folder / f"{args.bench}_table.csv"
    table.write_text("code,amplitude\n" + "".join(
        f"{code},{value:.9g}\n" for code, value in zip(codes, amplitudes)))

    inl = inl_endpoint(codes, amplitudes, INL_CODES)
    figure("inl_peak_lsb", max(abs(value) for value in inl.values()))

    wrong = wrong_words(wave, codes, effective)
    figure("wrong_words", len(wrong))
    for start, word, before, after in wrong:
        garbled = [gate for gate, state in zip(GATES, word) if state is None]
        print(f"# wrong word at {1e9 * start:.3f} ns between codes {before} and {after}, "
              f"{word_units(word)} units on" + (f", {' '.join(garbled)} cut" if garbled else ""))


def wrong_words(wave, codes, effective):
    """RF cycles whose switch word is neither the word before the nearest step nor the
    one after it, with the codes after the first reaching the switches at the effective
    times."""
    t = wave["time"]
    gates = [wave[gate] for gate in GATES]
    phase = rising_phase(t, gates, gate_threshold(wave, t[0], t[-1]), PERIOD)

    # each cycle starts halfway through the gates' off time, so it holds one whole pulse
    first = phase - 0.5 * (PERIOD - ON_TIME)
    first = t[0] + (first - t[0]) % PERIOD
    starts, words = cycle_words(t, gates, wave["vrail"], first, PERIOD)

    steps = np.asarray(effective[1:])
    wrong = []
    for start, word in zip(starts, words):
        nearest = 1 + int(np.argmin(abs(steps - start - PERIOD / 2)))
        before, after = codes[nearest - 1], codes[nearest]
        if word not in (switch_word(before), switch_word(after)):
            wrong.append((start, word, before, after))
    return wrong


def word_units(word):
    return sum(state << (n % BITS) for n, state in enumerate(word) if state)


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
}


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m boxtone.post")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in ("full", "code32"):
        bench = benches.add_parser(name)
        bench.add_argument("--window", nargs=2, type=float, required=True, metavar=("T0", "T1"))
        bench.add_argument("--devices", required=True, metavar="LIST")
        bench.add_argument("--vcas-tolerance", type=float, default=VCAS_TOLERANCE, metavar="MV")
        bench.add_argument("--vrail-tolerance", type=float, default=VRAIL_TOLERANCE, metavar="MV")

    # the full bench's ramp from reset, checked step by step
    bench = benches.choices["full"]
    bench.add_argument("--schedule", metavar="CODES")
    bench.add_argument("--latency", type=float, metavar="NS")
    bench.add_argument("--span", type=float, default=1.5, metavar="NS")

    bench = benches.add_parser("backoff")
    bench.add_argument("--window", nargs=2, type=float, required=True, metavar=("T0", "T1"))
    bench.add_argument("--reference", nargs=2, type=float, required=True, metavar=("T0", "T1"))

    for name in ("sweep", "inl"):
        bench = benches.add_parser(name)
        bench.add_argument("--schedule", required=True)
        bench.add_argument("--latency", type=float, required=True, metavar="NS")
        bench.add_argument("--span", type=float, default=1.5, metavar="NS")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    if getattr(args, "schedule", None) and args.latency is None:
        raise ValueError("--schedule needs --latency")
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
    record = folder / f"{bench}.dat"
    newer_than_deck(folder, record)
    return (record.stat().st_mtime - (folder / "run.sp").stat().st_mtime) / (stop * 1e9)


def newer_than_deck(folder, path):
    if path.stat().st_mtime <= (folder / "run.sp").stat().st_mtime:
        raise ValueError(f"{path} is not newer than the deck")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"post: {error}")
