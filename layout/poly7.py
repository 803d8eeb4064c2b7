import argparse
import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RULE = "poly.7"
DECK = Path("sky130A/libs.tech/klayout/drc/sky130A.lydrc")


class Poly7Error(Exception):
    pass


# DECK
# The kit's sky130A.lydrc leaves its front-end rules off and runs four threads. The copy turns
# the front-end section on and everything else off, and runs one thread.
def switched_deck(text):
    settings = {"FEOL": "true", "BEOL": "false", "OFFGRID": "false"}
    for name, value in settings.items():
        text, count = re.subn(rf"^{name}\s*=\s*(true|false)\b", f"{name} = {value}", text,
                              flags=re.M)
        if count != 1:
            raise Poly7Error(f"the deck sets {name} {count} times, not once")
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", text, flags=re.M)
    if count != 1:
        raise Poly7Error(f"the deck sets threads {count} times, not once")
    return text


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Poly7Error("PDK_ROOT is not set")
    path = Path(root) / DECK
    if not path.is_file():
        raise Poly7Error(f"no deck {path}")
    return path


# REPORT
def read_report(path):
    """Places of poly.7 items in a KLayout report database, as (x, y) of each item's first point."""
    if not Path(path).is_file():
        raise Poly7Error(f"no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise Poly7Error(f"report {path} is not XML: {error}") from None
    names = [category.findtext("name") for category in root.iter("category")]
    if RULE not in names:
        raise Poly7Error(f"report {path} has no {RULE} category, so the rule did not run")
    places = []
    for item in root.iter("item"):
        if item.findtext("category", "").strip("'") != RULE:
            continue
        value = item.findtext("values/value", "")
        match = re.search(r"\(([-\d.]+),([-\d.]+)", value)
        if not match:
            raise Poly7Error(f"report {path}: a {RULE} item has no place: {value!r}")
        places.append((float(match.group(1)), float(match.group(2))))
    return places


# RUN
def check(gds, deck=None):
    """Runs the deck's front-end rules on one GDS and returns the places of its poly.7 items."""
    gds = Path(gds)
    if not gds.is_file():
        raise Poly7Error(f"no layout {gds}")
    deck = Path(deck) if deck else kit_deck()
    with tempfile.TemporaryDirectory() as run:
        copy = Path(run) / "feol.lydrc"
        copy.write_text(switched_deck(deck.read_text()))
        report = Path(run) / "report.lyrdb"
        try:
            result = subprocess.run(
                ["klayout", "-b", "-r", str(copy), "-rd", f"input={gds.resolve()}",
                 "-rd", f"report={report}"],
                capture_output=True, text=True)
        except FileNotFoundError:
            raise Poly7Error("klayout is not on the path") from None
        if result.returncode != 0:
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
            raise Poly7Error(f"klayout stopped with {result.returncode} on {gds}:\n{tail}")
        return read_report(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit's poly.7 on each layout")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for gds in args.gds:
        try:
            places = check(gds)
        except Poly7Error as error:
            print(f"ERROR {gds}: {error}")
            failed = True
            continue
        shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:5])
        print(f"{'FAIL' if places else 'PASS'} {gds}: {len(places)} of {RULE} {shown}".rstrip())
        failed = failed or bool(places)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
