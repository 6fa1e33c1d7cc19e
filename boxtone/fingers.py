# ============================================================================
# fingers.py   Parallel fingers of an extracted netlist merged
# ============================================================================

import argparse
import re
import string
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREAS      = {"ad": "as", "pd": "ps"}
SI         = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SWITCH_GATE = re.compile(r"g(\d+)$")
NAMED_MID   = re.compile(r"xarray_xb(\d+)([b-z]?)_mid$")
# the schematic's parallel devices of one bit: xb19, xb19b, xb19c, ...
SUFFIXES    = [""] + list(string.ascii_lowercase[1:])


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def number(text):
    """SPICE number with an optional scale letter, as Magic writes them."""
    body = text.rstrip("fpnum")
    try:
        return float(body) * SI[text[len(body):]]
    except (ValueError, KeyError):
        raise ValueError(f"cannot read {text!r} as a number") from None


def parameters(fields, line_number):
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise ValueError(f"line {line_number}: cannot read parameter {field!r}")
        values[name.lower()] = value
    return values


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, name, drain, gate, source, bulk, model, values):
        self.name = name
        self.gate, self.bulk, self.model = gate, bulk, model
        self.ends = tuple(sorted((drain, source)))
        self.shape = {key: value for key, value in values.items()
                      if key not in AREAS and key not in AREAS.values()}
        self.count = 0
        self.area = defaultdict(float)
        self.add(drain, source, values)

    def key(self):
        return (self.model, self.gate, self.bulk, self.ends, tuple(sorted(self.shape.items())))

    def add(self, drain, source, values):
        multiplier = number(values.get("m", "1"))
        if multiplier != int(multiplier) or multiplier < 1:
            raise ValueError(f"{self.name}: multiplier {multiplier:g} is not a whole number")
        self.count += int(multiplier)

        # junction area and perimeter follow the net, whichever end a finger calls drain
        for drain_key, source_key in AREAS.items():
            self.area[(drain, drain_key)] += multiplier * number(values.get(drain_key, "0"))
            self.area[(source, drain_key)] += multiplier * number(values.get(source_key, "0"))

    def line(self):
        drain, source = self.ends
        fields = [self.name, drain, self.gate, source, self.bulk, self.model]
        fields += [f"{key}={value}" for key, value in self.shape.items() if key != "m"]
        for drain_key, source_key in AREAS.items():
            fields.append(f"{drain_key}={self.area[(drain, drain_key)] / self.count:.6g}")
            fields.append(f"{source_key}={self.area[(source, drain_key)] / self.count:.6g}")
        fields.append(f"m={self.count}")
        return " ".join(fields)


def merge(lines):
    """Lines of the netlist with the fingers of each device as one instance of m copies."""
    merged, devices, seen = [], {}, 0
    for line_number, line in enumerate(lines, start=1):
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model = fields[:6]
            device = Device(name, drain, gate, source, bulk, model,
                            parameters(fields[6:], line_number))
            if device.key() in devices:
                devices[device.key()].add(drain, source, parameters(fields[6:], line_number))
            else:
                devices[device.key()] = device
                merged.append(device)
            seen += 1
        elif line.startswith("+"):
            raise ValueError(f"line {line_number}: continuation lines are not read")
        else:
            merged.append(line)

    if seen == 0:
        raise ValueError("no MOS device found")
    return [item.line() if isinstance(item, Device) else item for item in merged]


# ----------------------------------------------------------------------------
# Stack nodes
# ----------------------------------------------------------------------------

def mid_names(lines):
    """Each switch's node between its lv and hv device, named as in the schematic.

    Extraction names a net after the schematic only where the match is unique,
    so the parallel devices of a wide bit come out unnamed. The stress benches
    probe every mid node by its schematic path (xdut.xcore.xarray.xb19c.mid).
    """
    devices = [line.split() for line in lines
               if line[:1] in "Xx" and line.split()[5:6] and line.split()[5] in MOS_MODELS]
    hv_ends = {end for fields in devices if fields[5] == "sg13_hv_nmos" for end in (fields[1], fields[3])}

    mids = defaultdict(set)
    for fields in devices:
        bit = SWITCH_GATE.match(fields[2])
        if fields[5] == "sg13_lv_nmos" and bit:
            for end in (fields[1], fields[3]):
                if end != fields[4] and end in hv_ends:
                    mids[int(bit.group(1))].add(end)

    names = {}
    for bit, nets in mids.items():
        taken = {}
        for net in nets:
            named = NAMED_MID.match(net)
            if named and int(named.group(1)) == bit:
                taken[net] = named.group(2)
        free = [suffix for suffix in SUFFIXES if suffix not in taken.values()]
        for net in sorted(nets - set(taken)):
            taken[net] = free.pop(0)
        names.update({net: f"xarray.xb{bit}{suffix}.mid" for net, suffix in taken.items()})
    if not names:
        raise ValueError("no switch stack found, so no mid node can be named")
    return names


def rename(lines, names):
    return [" ".join(names.get(field, field) for field in line.split()) if line[:1] not in "*." or
            line.startswith(".subckt") else line for line in lines]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boxtone.fingers")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)

    lines = args.extracted.read_text().splitlines()
    if not any(line.startswith(".ends") for line in lines):
        raise ValueError(f"{args.extracted}: no .ends, the netlist is cut short")
    result = merge(lines)
    result = rename(result, mid_names(result))
    args.merged.write_text("* generated by boxtone/fingers.py from "
                           f"{args.extracted.name}; fingers merged, mid nodes named\n"
                           + "\n".join(result) + "\n")
    devices = sum(1 for line in result if line.split()[5:6] and line.split()[5] in MOS_MODELS)
    print(f"fingers: {devices} devices in {args.merged}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"fingers: {error}")
