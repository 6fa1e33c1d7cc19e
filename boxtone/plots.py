# ============================================================================
# plots.py   Datasheet plots from the sign-off run folders
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from boxtone.linearize import CORNERS
from boxtone.measure import inl_endpoint
from boxtone.scaling import read_table
from boxtone.waveform import read_wrdata

NOTE = "schematic, {run}"


# ----------------------------------------------------------------------------
# Amplitude against code
# ----------------------------------------------------------------------------

def amplitude_plot(runs, out, run_name):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        table = read_table(runs / "sweep" / corner / "sweep_table.csv")
        codes = sorted(table)
        inl = inl_endpoint(codes, [table[code] for code in codes], codes)
        upper.plot(codes, [1e3 * table[code] for code in codes], "o-", markersize=3, label=corner)
        lower.plot(codes, [inl[code] for code in codes], "o-", markersize=3, label=corner)

    upper.set_ylabel("fundamental at rf_out (mV)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.axhspan(-5, 5, color="0.9", zorder=0)
    upper.legend(fontsize=8)
    upper.set_title("Sweep, tt-frozen segment scaling (" + NOTE.format(run=run_name) + ")", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ----------------------------------------------------------------------------
# Full-code waveforms
# ----------------------------------------------------------------------------

def waveform_plot(runs, out, run_name):
    wave = read_wrdata(runs / "full" / "tt" / "full.dat", ["time", "drain", "out", "g19", "mid19"])
    t = wave["time"]
    window = (t >= 22.0e-9) & (t <= 23.5e-9)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for name, label in (("drain", "drain"), ("mid19", "middle node, bit 19"),
                        ("g19", "gate, bit 19"), ("out", "rf_out")):
        axis.plot(1e9 * t[window], wave[name][window], label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8, ncol=2)
    axis.set_title("Full code at tt (" + NOTE.format(run=run_name) + ")", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boxtone.plots")
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run")
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    amplitude_plot(args.runs, args.out / "sweep.png", args.run_name)
    waveform_plot(args.runs, args.out / "full_code.png", args.run_name)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"plots: {error}")
