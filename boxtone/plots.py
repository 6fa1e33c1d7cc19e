# ============================================================================
# plots.py   Datasheet plots from the sign-off run folders
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import numpy as np

from boxtone.linearize import CORNERS, read_scales
from boxtone.measure import inl_endpoint, power_dbm
from boxtone.model import CODE_RATE, CODES, envelope, linearity, read_table as read_model_table, transmit
from boxtone.model_bench import TABLE as MODEL_TABLE, TRAINING_CODES, fitted_laws, linearity_figures
from boxtone.post import amplitude, code_windows, drain_efficiency
from boxtone.scaling import read_table
from boxtone.waveform import read_wrdata

NOTE = "extracted core, other blocks schematic, {run}"

# the sweep's timing, as its post takes it (ns)
SWEEP_LATENCY = 6.75
SWEEP_SPAN    = 1.5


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


# ----------------------------------------------------------------------------
# Efficiency against back-off
# ----------------------------------------------------------------------------

def backoff_plot(runs, schedule, out, run_name):
    _, _, windows = code_windows(schedule, SWEEP_LATENCY, SWEEP_SPAN)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        wave = read_wrdata(runs / "sweep" / corner / "sweep.dat", ["time", "out", "vpa", "ipa"])
        points = []
        for start, stop in windows[1:]:
            points.append((power_dbm(amplitude(wave, start, stop)),
                           drain_efficiency(wave, start, stop)))
        pout, efficiency = np.array(points).T
        axis.plot(pout.max() - pout, efficiency, "o-", markersize=3, label=corner)

    axis.set_xlabel("back-off from code 127 (dB)")
    axis.set_ylabel("drain efficiency (%)")
    axis.set_xlim(0, 20)
    axis.legend(fontsize=8)
    axis.set_title("Sweep codes 15 to 127 (" + NOTE.format(run=run_name) + ")", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_plot(runs, out, run_name):
    """INL and DNL of the model at every code and corner, and its spectrum at tt."""
    scales = read_scales()
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 7.5))
    for corner in CORNERS:
        table = read_model_table(runs / "model" / corner / "run" / MODEL_TABLE, TRAINING_CODES)
        modelled = linearity_figures(fitted_laws(table, scales), scales)[0]
        inl, dnl = linearity(np.abs(modelled))
        upper.plot(CODES, inl, label=corner)
        middle.plot(CODES[1:], dnl, label=corner)
        if corner == "tt":
            signal = envelope()
            output, _ = transmit(signal, modelled)

    upper.set_ylabel("INL (LSB)")
    middle.set_ylabel("DNL (LSB)")
    middle.set_xlabel("code")
    upper.legend(fontsize=8, ncol=4)
    upper.set_title("Model with mismatch, fitted to the model bench (" + run_name + ")", fontsize=9)

    freqs = np.fft.fftshift(np.fft.fftfreq(signal.size, 1.0 / CODE_RATE))
    for wave, label in ((signal, "clipped envelope"), (output, "rf_out envelope, model at tt")):
        spectrum = np.fft.fftshift(np.abs(np.fft.fft(wave)) ** 2)
        smooth = np.convolve(spectrum, np.ones(64) / 64, mode="same")
        lower.plot(1e-6 * freqs, 10 * np.log10(smooth / smooth.max()), label=label)
    lower.set_xlim(-15, 15)
    lower.set_ylim(-90, 5)
    lower.set_xlabel("offset from the carrier (MHz)")
    lower.set_ylabel("power density (dB)")
    lower.legend(fontsize=8)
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
    backoff_plot(args.runs, Path("benches/sweep.codes"), args.out / "backoff.png", args.run_name)
    model_plot(args.runs, args.out / "model.png", args.run_name)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"plots: {error}")
