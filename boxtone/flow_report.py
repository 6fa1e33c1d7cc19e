# ============================================================================
# flow_report.py   Slack, route and power figures of the decoder flow
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

SECTIONS = ("check_setup", "max", "min", "end")

# endpoint (cell or port)  required  actual  slack (MET or VIOLATED)
ENDPOINT_ROW = re.compile(r"^\S+\s+\([^)]+\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)"
                          r"\s+\((MET|VIOLATED)\)$")
GROUP_TITLE  = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
UNANNOTATED  = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")

# Clock tree synthesis balances the tree with inverters whose outputs are
# left open, so those drivers have no net for the SPEF to annotate.
OPEN_DUMMY   = re.compile(r"^clkload\d+/Y$")
VIOLATIONS   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
POWER_TOTAL  = re.compile(r"^Total(\s+\S+){4}\s+\S+%$")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: report missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: report empty")
    return text


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def split_sections(text, path):
    """Lines of each '==== NAME' section, in the order that sta.tcl prints them."""
    sections = {}
    current = "head"
    sections[current] = []
    for line in text.splitlines():
        if line.startswith("==== "):
            current = line[5:].strip()
            if current not in SECTIONS or current in sections:
                raise ValueError(f"{path}: unexpected section '{line}'")
            sections[current] = []
        else:
            sections[current].append(line.rstrip())
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise ValueError(f"{path}: sections {', '.join(missing)} missing, so the run stopped early")
    return sections


def endpoint_slacks(lines, kind, path):
    slacks = []
    in_group = False
    for line in lines:
        if not line.strip():
            continue
        title = GROUP_TITLE.match(line)
        if title:
            if title.group(1) != kind:
                raise ValueError(f"{path}: '{line}' under the {kind} checks")
            in_group = True
            continue
        if line.startswith(("Endpoint", "---", " ")):
            continue
        row = ENDPOINT_ROW.match(line)
        if not row or not in_group:
            raise ValueError(f"{path}: unparsed line '{line}'")
        slacks.append(float(row.group(3)))
    if not slacks:
        raise ValueError(f"{path}: no {kind} endpoint reported")
    return slacks


def check_annotation(lines, path):
    """Every driver with a net must carry the SPEF's parasitics."""
    counts = {}
    listed = {}
    current = None
    for line in lines:
        summary = UNANNOTATED.match(line.strip())
        if summary:
            current = "partial" if summary.group(2) else "none"
            counts[current] = int(summary.group(1))
            listed[current] = []
        elif line.startswith(" ") and current:
            listed[current].append(line.strip())
        elif line.strip():
            raise ValueError(f"{path}: unparsed line '{line.strip()}'")
    if set(counts) != {"none", "partial"}:
        raise ValueError(f"{path}: no parasitic annotation summary")
    for kind in counts:
        if counts[kind] != len(listed[kind]):
            raise ValueError(f"{path}: {counts[kind]} drivers counted, {len(listed[kind])} listed")
    missing = [pin for pin in listed["none"] if not OPEN_DUMMY.match(pin)] + listed["partial"]
    if missing:
        raise ValueError(f"{path}: {len(missing)} drivers without parasitics, first {missing[0]}")


def read_slacks(path):
    """Worst setup and hold slack (ns) of one corner's routed timing report.

    Setup includes the recovery checks of rst_n and hold their removal checks,
    because OpenSTA reports those under the same path-delay types."""
    text = read_text(path)
    for line in text.splitlines():
        if line.startswith("Error") or "Warning" in line:
            raise ValueError(f"{path}: {line.strip()}")
    sections = split_sections(text, path)

    check_annotation(sections["head"], path)

    leftover = [line for line in sections["check_setup"] if line.strip()]
    if leftover:
        raise ValueError(f"{path}: check_setup reports '{leftover[0].strip()}'")

    return {"setup": min(endpoint_slacks(sections["max"], "max_delay/setup", path)),
            "hold":  min(endpoint_slacks(sections["min"], "min_delay/hold", path))}


# ----------------------------------------------------------------------------
# Route and power
# ----------------------------------------------------------------------------

def read_route_violations(path):
    """DRC count that the detailed router gave at its last iteration."""
    text = read_text(path)
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ValueError(f"{path}: no violation count from the detailed router")
    return int(counts[-1])


def read_power_mw(path, corner):
    """Total power (mW) of one Liberty corner in the flow's final report."""
    lines = read_text(path).splitlines()
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.strip() == "finish report_power")
    except StopIteration:
        raise ValueError(f"{path}: no final report_power section") from None

    inside = False
    for line in lines[start + 1:]:
        if line.startswith("Corner: "):
            inside = line.split(":", 1)[1].strip() == corner
        elif line.startswith("=========="):
            break
        elif inside and line.startswith("Total"):
            if not POWER_TOTAL.match(line.strip()):
                raise ValueError(f"{path}: unparsed power line '{line.strip()}'")
            try:
                watts = float(line.split()[4])
            except ValueError:
                watts = math.nan
            if not math.isfinite(watts) or watts <= 0:
                raise ValueError(f"{path}: unparsed power line '{line.strip()}'")
            return watts * 1e3
    raise ValueError(f"{path}: no total power at the {corner} corner")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Decoder flow figures")
    parser.add_argument("--slow", required=True, help="routed timing report, slow Liberty")
    parser.add_argument("--fast", required=True, help="routed timing report, fast Liberty")
    parser.add_argument("--route-log", required=True, help="detailed-route log of the flow")
    parser.add_argument("--final-report", required=True, help="6_finish.rpt of the flow")
    parser.add_argument("--power-corner", default="fast")
    args = parser.parse_args(argv)

    try:
        slacks = {"slow": read_slacks(args.slow), "fast": read_slacks(args.fast)}
        violations = read_route_violations(args.route_log)
        power = read_power_mw(args.final_report, args.power_corner)
    except ValueError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
