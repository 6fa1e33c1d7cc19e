# ============================================================================
# scaling.py   Piecewise segment scaling and INL report
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

from boxtone.measure import inl_endpoint

ENDPOINTS  = (0, 31, 63, 95, 127)
INL_CODES  = (16, 31, 48, 63, 80, 95, 112, 127)
SEGMENTS   = len(ENDPOINTS) - 1


# ----------------------------------------------------------------------------
# Amplitude table
# ----------------------------------------------------------------------------

def read_table(path):
    path = Path(path)
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    if not lines or lines[0].replace(" ", "") != "code,amplitude":
        raise ValueError(f"{path}: header is not code,amplitude")

    table = {}
    for number, line in enumerate(lines[1:], start=2):
        code, amplitude = parse_row(path, number, line)
        if code in table:
            raise ValueError(f"{path}:{number}: code {code} repeated")
        table[code] = amplitude

    missing = [code for code in ENDPOINTS if code not in table]
    if missing:
        raise ValueError(f"{path}: endpoint code {missing} missing")
    return table


def parse_row(path, number, line):
    fields = line.split(",")
    try:
        code, amplitude = int(fields[0]), float(fields[1])
        if len(fields) != 2 or not np.isfinite(amplitude) or not 0 <= code <= 127:
            raise ValueError
    except (ValueError, IndexError):
        raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
    return code, amplitude


# ----------------------------------------------------------------------------
# Scaling step
# ----------------------------------------------------------------------------

def segment_contributions(table):
    return np.diff([table[code] for code in ENDPOINTS])


def boundary_targets(table):
    """INL at the inner segment endpoints that balances each segment's bow, and the peak it leaves.

    A scale moves a segment's endpoint along the endpoint line and carries the
    codes inside the segment with it, so each inner code keeps its bow from
    the chord between its segment's endpoints. The targets minimise the
    largest INL at the endpoints and at the inner INL codes.
    """
    inner = [code for code in INL_CODES if code not in ENDPOINTS and code in table]
    inl = inl_endpoint(list(table), list(table.values()), list(ENDPOINTS) + inner)

    # variables: INL at codes 31, 63 and 95, then the peak
    count = len(ENDPOINTS) - 2
    rows, bounds = [], []

    def within_peak(coefficients, offset):
        rows.extend([np.append(coefficients, -1.0), np.append(-coefficients, -1.0)])
        bounds.extend([-offset, offset])

    for k in range(count):
        within_peak(np.eye(count)[k], 0.0)
    for code in inner:
        k = int(np.searchsorted(ENDPOINTS, code)) - 1
        start, stop = ENDPOINTS[k], ENDPOINTS[k + 1]
        weight = (code - start) / (stop - start)
        bow = inl[code] - inl[start] - weight * (inl[stop] - inl[start])
        coefficients = np.zeros(count)
        if k > 0:
            coefficients[k - 1] = 1.0 - weight
        if k < count:
            coefficients[k] = weight
        within_peak(coefficients, bow)

    result = linprog(c=[0] * count + [1], A_ub=np.array(rows), b_ub=np.array(bounds),
                     bounds=[(None, None)] * count + [(0, None)])
    if not result.success:
        raise ValueError(f"no balanced endpoints: {result.message}")
    return dict(zip(ENDPOINTS[1:-1], result.x[:count])), float(result.x[count])


def new_scales(table, scales):
    scales = np.asarray(scales, dtype=float)
    if scales.shape != (SEGMENTS,) or not np.all(scales > 0):
        raise ValueError(f"need {SEGMENTS} positive scales, got {scales}")

    measured = segment_contributions(table)
    if not np.all(measured > 0):
        raise ValueError(f"segment contributions {measured} are not all positive")

    targets, _ = boundary_targets(table)
    lsb = (table[127] - table[0]) / 127
    wanted = np.diff([0.0] + [lsb * (code + targets[code]) for code in ENDPOINTS[1:-1]] + [lsb * 127])

    # keep the total width
    scaled = scales * wanted / measured
    return scaled * SEGMENTS / scaled.sum()


def converged(old, new, tol):
    return bool(np.max(np.abs(np.asarray(new) - np.asarray(old))) <= tol)


# ----------------------------------------------------------------------------
# INL
# ----------------------------------------------------------------------------

def inl_report(table):
    at_codes = [code for code in INL_CODES if code in table]
    return inl_endpoint(list(table), list(table.values()), at_codes)


def inl_peak(table):
    return max(abs(value) for value in inl_report(table).values())


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boxtone.scaling")
    parser.add_argument("table", nargs="?")
    parser.add_argument("--scales", nargs=SEGMENTS, type=float)
    parser.add_argument("--report", nargs="+", metavar="TABLE")
    args = parser.parse_args(argv)

    if args.report and not args.table and not args.scales:
        for path in args.report:
            print(f"{path}  inl_peak_lsb = {inl_peak(read_table(path)):.3f}")
    elif args.table and args.scales and not args.report:
        for i, scale in enumerate(new_scales(read_table(args.table), args.scales)):
            print(f"scale_{i} = {scale:.6f}")
    else:
        parser.error("give TABLE --scales S0 S1 S2 S3, or --report TABLE [TABLE ...]")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"scaling: {error}")
