# ============================================================================
# stimulus.py   Code schedule to XSPICE d_source file
# ============================================================================

import re
import sys
from decimal import Decimal
from pathlib import Path

CODE_BITS = 7
CODE_MAX  = 2**CODE_BITS - 1
TIME      = re.compile(r"[0-9]+(?:\.[0-9]+)?")
CODE      = re.compile(r"[0-9]+")


class ScheduleError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def read_schedule(path):
    """Steps of a schedule file as (apply_ns, code), apply_ns kept as Decimal."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ScheduleError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ScheduleError(f"{path}: not a text file") from None

    steps = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise ScheduleError(f"{where}: expected 'apply_ns code', got {line.strip()!r}")

        if not TIME.fullmatch(fields[0]):
            raise ScheduleError(f"{where}: time {fields[0]!r} is not a plain number of ns")
        if not CODE.fullmatch(fields[1]):
            raise ScheduleError(f"{where}: code {fields[1]!r} is not a whole number")
        apply_ns = Decimal(fields[0])
        code = int(fields[1])
        if code > CODE_MAX:
            raise ScheduleError(f"{where}: code {code} is outside 0 to {CODE_MAX}")
        if steps and apply_ns <= steps[-1][0]:
            raise ScheduleError(f"{where}: time {fields[0]} ns does not follow {steps[-1][0]} ns")
        steps.append((apply_ns, code))

    if not steps:
        raise ScheduleError(f"{path}: no steps")
    # d_source drives unknown states before its first row
    if steps[0][0] != 0:
        raise ScheduleError(f"{path}: the first step must apply at 0 ns, not {steps[0][0]} ns")
    return steps


# ----------------------------------------------------------------------------
# d_source text
# ----------------------------------------------------------------------------

def source_text(steps):
    """d_source rows with columns code0 to code6, least significant first."""
    names = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    lines = [f"* time {names}"]
    for apply_ns, code in steps:
        states = " ".join("1s" if code >> bit & 1 else "0s" for bit in range(CODE_BITS))
        lines.append(f"{format(apply_ns.normalize(), 'f') + 'n':<12} {states}")
    return "\n".join(lines) + "\n"


def write_source(schedule, out):
    text = source_text(read_schedule(schedule))
    Path(out).write_text(text)
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m boxtone.stimulus SCHEDULE OUT", file=sys.stderr)
        return 2
    try:
        write_source(*argv)
    except (ScheduleError, OSError) as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
