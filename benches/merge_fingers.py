#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted cell into one device with m.

Transistors that share drain, gate, source, bulk, model, W and L become one instance, with
drain and source in either order. Junction areas and perimeters are summed over the group and
shared out over m, so the totals are kept.
"""
import sys
from pathlib import Path

JUNCTIONS = ("ad", "pd", "as", "ps")


class MergeError(Exception):
    pass


# PARSING

def joined_lines(text, path):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or not lines[-1][1].strip() or lines[-1][1].lstrip().startswith("*"):
                raise MergeError(f"{path}:{number}: continuation with no line to join")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"{where}: {text!r} is not a number") from None


def parse_device(fields, where):
    if len(fields) < 6:
        raise MergeError(f"{where}: device line with {len(fields)} fields")
    drain, gate, source, bulk = fields[1:5]
    model = fields[5]
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        key = key.lower()
        if not equals or not key or not value or key in values:
            raise MergeError(f"{where}: cannot read {field!r}")
        values[key] = value
    missing = [key for key in ("w", "l") + JUNCTIONS if key not in values]
    if missing:
        raise MergeError(f"{where}: device without {', '.join(missing)}")
    unknown = set(values) - {"w", "l", "m"} - set(JUNCTIONS)
    if unknown:
        raise MergeError(f"{where}: unexpected parameter {', '.join(sorted(unknown))}")
    count = number(values.get("m", "1"), where)
    if count < 1 or count != int(count):
        raise MergeError(f"{where}: m={values['m']} is not a whole count")
    junction = {key: number(values[key], where) for key in JUNCTIONS}
    width = number(values["w"], where)
    number(values["l"], where)
    if source < drain:
        drain, source = source, drain
        junction["ad"], junction["as"] = junction["as"], junction["ad"]
        junction["pd"], junction["ps"] = junction["ps"], junction["pd"]

    # BSIM4 with permod 1 drops a junction perimeter shorter than W (a shared diffusion, where
    # Magic writes 0), so such fingers are merged only with their own kind.
    short = (junction["pd"] < width, junction["ps"] < width)
    key = (drain, gate, source, bulk, model, values["w"], values["l"], short)
    return key, int(count), junction


# MERGING

def merged_line(name, key, group):
    drain, gate, source, bulk, model, width, length, _ = key
    count = group["m"]
    shares = " ".join(f"{k}={group[k] / count:.12g}" for k in JUNCTIONS)
    return f"{name} {drain} {gate} {source} {bulk} {model} {shares} w={width} l={length} m={count}"


def merge(text, path="netlist"):
    output = []
    groups = {}
    names = {}
    inside = False
    seen_subcircuit = False
    for line_number, line in joined_lines(text, path):
        where = f"{path}:{line_number}"
        fields = line.split()
        head = fields[0].lower() if fields else ""

        if head == ".subckt":
            if inside:
                raise MergeError(f"{where}: .subckt inside a subcircuit")
            inside = True
            seen_subcircuit = True
            output.append(line)
            continue

        if head == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends with no .subckt")
            output.extend(merged_line(names[key], key, group) for key, group in groups.items())
            groups.clear()
            names.clear()
            inside = False
            output.append(line)
            continue

        if inside and head.startswith("x"):
            key, count, junction = parse_device(fields, where)
            if key not in groups:
                groups[key] = {"m": 0, **{k: 0.0 for k in JUNCTIONS}}
                names[key] = fields[0]
            group = groups[key]
            group["m"] += count
            for k in JUNCTIONS:
                group[k] += junction[k] * count
            continue

        output.append(line)

    if inside:
        raise MergeError(f"{path}: no .ends")
    if not seen_subcircuit:
        raise MergeError(f"{path}: no .subckt")
    return "* fingers merged by benches/merge_fingers.py\n" + "\n".join(output) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise MergeError(f"{source} is missing")
        text = merge(source.read_text(), str(source))
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
