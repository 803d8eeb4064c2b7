import argparse
import sys
from pathlib import Path

from . import liberty_read
from .errors import CharError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
          "rise_constraint", "fall_constraint")


def tables(path):
    """Values of every delay, transition and energy table, by (cell, pin, table)."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing")
    tree = liberty_read.parse(path.read_text(), str(path))
    found = {}
    for cell in tree.children("cell"):
        for pin in cell.children("pin"):
            for arc in pin.children("timing") + pin.children("internal_power"):
                for group in arc.groups:
                    if group.kind not in TABLES:
                        continue
                    args, line = group.complex_entry("values", str(path)) or (None, group.line)
                    if args is None:
                        raise CharError(f"{path}: line {line}: {group.kind} has no values")
                    # A pin's setup and hold each hold a rise_constraint, so those go by their timing_type.
                    checked = arc.value("timing_type") if group.kind.endswith("_constraint") else None
                    key = (cell.args[0], pin.args[0], f"{checked} {group.kind}" if checked else group.kind)
                    if key in found:
                        raise CharError(f"{path}: line {line}: a second {group.kind} for "
                                        f"{key[0]} pin {key[1]}")
                    found[key] = [value for row in args for value in liberty_read.numbers(row, str(path), line)]
    if not found:
        raise CharError(f"{path} holds no delay, transition or energy table")
    return found


def differences(first, second):
    """Largest relative difference of each table, with the two values there."""
    missing = sorted(set(first) ^ set(second))
    if missing:
        raise CharError(f"tables in one file only: {', '.join('/'.join(key) for key in missing)}")
    found = {}
    for key in sorted(first):
        left, right = first[key], second[key]
        if len(left) != len(right):
            raise CharError(f"{'/'.join(key)}: {len(left)} values against {len(right)}")
        worst = None
        for a, b in zip(left, right):
            scale = max(abs(a), abs(b))
            share = abs(a - b) / scale if scale else 0.0
            if worst is None or share > worst[0]:
                worst = (share, a, b)
        found[key] = worst
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char compare")
    parser.add_argument("first")
    parser.add_argument("second")
    args = parser.parse_args(argv)
    try:
        found = differences(tables(args.first), tables(args.second))
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    for (cell, pin, kind), (share, a, b) in found.items():
        print(f"{cell} {pin} {kind}: largest difference {share:.2%} ({a:.5g} against {b:.5g})")
    return 0
