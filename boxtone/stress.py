# ============================================================================
# stress.py   Drain-source nets of every device under test
# ============================================================================

import argparse
import hashlib
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

CLASSES = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}
GROUND  = "0"
PEAKS   = "vds_peaks.txt"
HEADER  = "device,cell,class,drain,source,pair"


class Instance(NamedTuple):
    name:  str
    nodes: tuple
    cell:  str


class Subckt(NamedTuple):
    name:      str
    ports:     tuple
    instances: tuple
    source:    str


class Device(NamedTuple):
    name:   str
    cell:   str
    kind:   str
    drain:  str
    source: str


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def logical_lines(path):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    joined = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = re.sub(r"\s[$;]\s.*$", "", raw.rstrip())
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{path}:{number}: continuation without a line")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return [(number, line) for number, line in joined]


def tokens(line):
    """Fields of a line, keeping braces and parentheses whole and `a = b` as one field."""
    line = re.sub(r"\s*=\s*", "=", line)
    fields, depth, current = [], 0, ""
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += char
    if current:
        fields.append(current)
    return fields


def positional(fields):
    names = []
    for field in fields:
        if "=" in field or field.lower() == "params:":
            break
        names.append(field.lower())
    return names


def read_netlist(path, subckts, top):
    """Adds the file's subcircuits to subckts, and its top-level instances to top."""
    current = None
    for number, line in logical_lines(path):
        fields = tokens(line)
        word = fields[0].lower()
        where = f"{path}:{number}"

        if word == ".subckt":
            if current is not None:
                raise ValueError(f"{where}: nested .subckt")
            names = positional(fields[1:])
            if not names:
                raise ValueError(f"{where}: .subckt without a name")
            current = {"name": names[0], "ports": tuple(names[1:]), "instances": []}
        elif word == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends without .subckt")
            define(subckts, Subckt(current["name"], current["ports"],
                                   tuple(current["instances"]), where))
            current = None
        elif word in (".if", ".elseif", ".else", ".endif", ".global"):
            # conditional netlists and global nets would need their own rules
            raise ValueError(f"{where}: {word} is not supported")
        elif word[0] in "xm":
            instance = read_instance(fields, where)
            (current["instances"] if current is not None else top).append(instance)

    if current is not None:
        raise ValueError(f"{path}: .subckt {current['name']} has no .ends")


def read_instance(fields, where):
    names = positional(fields)
    if fields[0][0].lower() == "m":
        # a MOS card names its model after four nodes
        if len(names) < 6:
            raise ValueError(f"{where}: cannot read MOS card {fields[0]}")
        return Instance(names[0], tuple(names[1:5]), names[5])
    if len(names) < 2:
        raise ValueError(f"{where}: cannot read instance {fields[0]}")
    return Instance(names[0], tuple(names[1:-1]), names[-1])


def define(subckts, subckt):
    known = subckts.get(subckt.name)
    if known is not None and known[1:3] != subckt[1:3]:
        raise ValueError(f"{subckt.source}: .subckt {subckt.name} differs from the one "
                         f"at {known.source}")
    subckts.setdefault(subckt.name, subckt)


def kit_cells(models):
    names = set()
    for path in sorted(Path(models).glob("*.lib")):
        for line in path.read_text(errors="replace").splitlines():
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                names.add(fields[1].lower())
    if not names:
        raise ValueError(f"{models}: no kit subcircuits found")
    return names


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def devices_under(instance_name, netlists, kit):
    """Every lv and hv device below the named top-level instance, with nets as ngspice names them."""
    subckts, top = {}, []
    for path in netlists:
        read_netlist(path, subckts, top)

    matches = [instance for instance in top if instance.name == instance_name.lower()]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} top-level instances named {instance_name}")
    found = []
    descend(matches[0], {}, "", subckts, kit, found, [])
    if not found:
        raise ValueError(f"no lv or hv device below {instance_name}")
    return found


def descend(instance, nets, prefix, subckts, kit, found, stack):
    path = prefix + instance.name
    nodes = [top_net(node, nets, prefix) for node in instance.nodes]

    if instance.cell in CLASSES:
        if len(nodes) != 4:
            raise ValueError(f"{path}: {instance.cell} has {len(nodes)} nodes, not 4")
        found.append(Device(path, stack[-1] if stack else "", CLASSES[instance.cell],
                            nodes[0], nodes[2]))
        return

    subckt = subckts.get(instance.cell)
    if subckt is None:
        if instance.cell in kit:
            return
        raise ValueError(f"{path}: no netlist defines {instance.cell}")
    if instance.cell in stack:
        raise ValueError(f"{path}: {instance.cell} contains itself")
    if len(nodes) != len(subckt.ports):
        raise ValueError(f"{path}: {len(nodes)} nodes for the {len(subckt.ports)} ports "
                         f"of {subckt.name}")

    inner = dict(zip(subckt.ports, nodes))
    for child in subckt.instances:
        descend(child, inner, path + ".", subckts, kit, found, stack + [subckt.name])


def top_net(node, nets, prefix):
    if node in nets:
        return nets[node]
    if not prefix:
        return GROUND if node in ("0", "gnd") else node
    return prefix + node


# ----------------------------------------------------------------------------
# Device list and ngspice include
# ----------------------------------------------------------------------------

def pairs_of(devices):
    """One entry for each unordered drain-source pair that is not ground on both ends."""
    pairs = []
    for device in devices:
        pair = tuple(sorted((device.drain, device.source)))
        if pair != (GROUND, GROUND) and pair not in pairs:
            pairs.append(pair)
    return pairs


def list_text(devices, pairs):
    index = {pair: number for number, pair in enumerate(pairs)}
    rows = [HEADER]
    for device in devices:
        pair = tuple(sorted((device.drain, device.source)))
        rows.append(",".join((device.name, device.cell, device.kind, device.drain, device.source,
                              str(index.get(pair, "")))))
    return "\n".join(rows) + "\n"


def fingerprint(list_body):
    return hashlib.sha256(list_body.encode()).hexdigest()[:16]


def probe(net):
    return "0" if net == GROUND else f'v("{net}")'


def include_text(pairs, stamp, name):
    nets = sorted({net for pair in pairs for net in pair if net != GROUND})
    lines = ["* " + "=" * 76,
             f"* {name}   Drain-source peaks of every device under test",
             "* " + "=" * 76,
             "",
             "* Written by boxtone/stress.py from the netlists that the benches simulate.",
             "",
             "* saved nets"]
    for start in range(0, len(nets), 4):
        chunk = " ".join(f"v({net})" for net in nets[start:start + 4])
        lines.append((".save " if start == 0 else "+ ") + chunk)

    lines += ["", ".control", f'echo "stress {stamp} {len(pairs)}" > {PEAKS}']
    for number, (first, second) in enumerate(pairs):
        lines.append(f"let vds_peak = vecmax(abs({probe(first)} - {probe(second)}))")
        lines.append(f'echo "{number} $&vds_peak" >> {PEAKS}')
    lines += [".endc", ""]
    return "\n".join(lines)


def write(devices, output):
    pairs = pairs_of(devices)
    body = list_text(devices, pairs)
    stamp = fingerprint(body)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.with_suffix(".csv").write_text(body)
    output.with_suffix(".inc").write_text(include_text(pairs, stamp, output.with_suffix(".inc").name))
    return pairs


# ----------------------------------------------------------------------------
# Device list as read by the post
# ----------------------------------------------------------------------------

def read_list(path):
    body = Path(path).read_text()
    rows = body.splitlines()
    if not rows or rows[0] != HEADER:
        raise ValueError(f"{path}: not a device list")
    devices = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split(",")
        if len(fields) != 6 or fields[2] not in ("lv", "hv"):
            raise ValueError(f"{path}:{number}: cannot read {row!r}")
        devices.append((Device(*fields[:5]), int(fields[5]) if fields[5] else None))
    if not devices:
        raise ValueError(f"{path}: no devices")
    return devices, fingerprint(body)


def read_peaks(path, stamp):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split()[:2] != ["stress", stamp] or len(lines[0].split()) != 3:
        raise ValueError(f"{path}: not written from this device list")
    count = int(lines[0].split()[2])

    peaks = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            pair, value = int(fields[0]), float(fields[1])
            if len(fields) != 2 or value != value or pair in peaks:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: cannot read {line!r}, so a net is "
                             "missing from the run") from None
        peaks[pair] = value

    missing = sorted(set(range(count)) - set(peaks))
    if missing:
        raise ValueError(f"{path}: no peak for pair {missing[0]} and {len(missing) - 1} more")
    return peaks


def device_peaks(list_path, peaks_path):
    """Each listed device with its peak drain-source voltage."""
    devices, stamp = read_list(list_path)
    peaks = read_peaks(peaks_path, stamp)
    result = []
    for device, pair in devices:
        if pair is None:
            result.append((device, 0.0))
        elif pair not in peaks:
            raise ValueError(f"{peaks_path}: no peak for {device.name}")
        else:
            result.append((device, peaks[pair]))
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boxtone.stress")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--output", required=True, type=Path, metavar="STEM")
    parser.add_argument("--kit", type=Path, metavar="MODELS",
                        help="kit model folder, by default under $PDK_ROOT")
    args = parser.parse_args(argv)

    models = args.kit
    if models is None:
        if not os.environ.get("PDK_ROOT"):
            raise ValueError("PDK_ROOT is not set and --kit is not given")
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"

    devices = devices_under(args.instance, args.netlists, kit_cells(models))
    pairs = write(devices, args.output)
    kinds = {kind: sum(device.kind == kind for device in devices) for kind in ("lv", "hv")}
    print(f"stress: {kinds['lv']} lv and {kinds['hv']} hv devices, {len(pairs)} drain-source "
          f"pairs, in {args.output.with_suffix('.csv')}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"stress: {error}")
