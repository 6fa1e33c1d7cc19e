# ============================================================================
# linearize.py   Piecewise AM-AM linearization loop on transistors
# ============================================================================

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from boxtone.scaling import converged, inl_peak, new_scales, read_table

TOP      = Path("spice/boxtone.spice")
CORE     = Path("spice/drac_core.spice")
CONFIG   = "signoff/boxtone.toml"
SCALES   = re.compile(r"^\+ s0=(\S+) s1=(\S+) s2=(\S+) s3=(\S+)$", re.M)
CORNERS  = ("tt", "slow", "slow_cold", "fast")


# ----------------------------------------------------------------------------
# Frozen scales in the top level
# ----------------------------------------------------------------------------

def read_scales(path=TOP):
    match = SCALES.search(path.read_text())
    if not match:
        raise ValueError(f"{path}: no line '+ s0=.. s1=.. s2=.. s3=..'")
    return np.array([float(value) for value in match.groups()])


def write_scales(scales, paths=(TOP, CORE)):
    line = "+ " + " ".join(f"s{i}={value:.4f}" for i, value in enumerate(scales))
    for path in paths:
        path.write_text(SCALES.sub(line, path.read_text(), count=1))


# ----------------------------------------------------------------------------
# Sweep runs
# ----------------------------------------------------------------------------

def runs_folder(config):
    """signoff names a run folder after the configuration, its file name by default."""
    name = tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
    return Path(f"build/signoff/{name}.sim.sweep/spec/sweep")


def sweep(config, corner=None):
    """signoff sim exits 1 on a missed row, so success is the table each post writes."""
    # the drawn core follows the scales, so it is drawn and extracted again
    subprocess.run(["make", "-s", "layout", "extracted"], stdout=subprocess.DEVNULL, check=True)

    runs = runs_folder(config)
    corners = [corner] if corner else CORNERS
    for name in corners:
        (runs / name / "sweep_table.csv").unlink(missing_ok=True)
    where = ["--corner", corner] if corner else []
    subprocess.run(["signoff", "sim", config, "sweep", *where, "--samples", "0"],
                   stdout=subprocess.DEVNULL)
    for name in corners:
        if not (runs / name / "sweep_table.csv").exists():
            raise ValueError(f"sweep at {name} wrote no table; see {runs / name}")
    return runs


def linearize(config, passes, tolerance):
    scales = read_scales()
    for number in range(1, passes + 1):
        runs = sweep(config, "tt")
        table = read_table(runs / "tt" / "sweep_table.csv")
        scaled = new_scales(table, scales)
        print(f"pass {number}: scales {np.round(scales, 4)} inl_peak_lsb {inl_peak(table):.2f} "
              f"-> {np.round(scaled, 4)}", flush=True)
        if converged(scales, scaled, tolerance):
            return scales
        scales = scaled
        write_scales(scales)
    raise ValueError(f"scales still moving after {passes} passes")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boxtone.linearize")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--passes", type=int, default=5)
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--report-only", action="store_true")
    args = parser.parse_args(argv)

    if not args.report_only:
        scales = linearize(args.config, args.passes, args.tolerance)
        print(f"frozen at tt: {np.round(scales, 4)}")

    # every corner in one run, each corner's table beside its deck
    runs = sweep(args.config)
    for corner in CORNERS:
        table = read_table(runs / corner / "sweep_table.csv")
        print(f"{corner}: tt-frozen inl_peak_lsb {inl_peak(table):.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"linearize: {error}")
