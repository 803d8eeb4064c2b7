import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import CharError

PUNCTUATION = "(){}:;,"
WORD = re.compile(r"[A-Za-z0-9_.+\-]+")
TIME_UNITS_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS_PF = {"ff": 1e-3, "pf": 1.0}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
DELAY_VARIABLES = (SLEW_VARIABLE, LOAD_VARIABLE)
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
PULSE_VARIABLES = ("related_pin_transition",)
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "min_pulse_width")


@dataclass
class Token:
    kind: str           # "word", "string" or the punctuation character
    text: str
    line: int


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)      # name: (value, line)
    complex: list = field(default_factory=list)         # (name, args, line)
    groups: list = field(default_factory=list)

    def value(self, name, default=None):
        return self.attributes[name][0] if name in self.attributes else default

    def complex_args(self, name, where):
        entry = self.complex_entry(name, where)
        return entry[0] if entry else None

    def complex_entry(self, name, where):
        found = [(args, line) for kind, args, line in self.complex if kind == name]
        if len(found) > 1:
            raise CharError(f"{where}: line {found[1][1]}: {name} is given twice in {self.kind} "
                            f"from line {self.line}")
        return found[0] if found else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass
class Table:
    kind: str
    index_1: tuple      # input transition (a constraint's: constrained pin's), ns
    index_2: tuple      # load, pF (a constraint's: related pin's transition, ns); None for one index
    values: list        # ns, rows by index_1, columns by index_2; one row for one index
    line: int


@dataclass
class Arc:
    output: str
    related_pin: str
    sense: str
    timing_type: str
    tables: dict        # by kind, for DELAY_TABLES
    line: int


@dataclass
class Constraint:
    pin: str
    related_pin: str
    timing_type: str
    tables: dict        # by kind, for CONSTRAINT_TABLES
    line: int


@dataclass
class Library:
    name: str
    path: str
    tree: Group
    time_ns: float
    capacitance_pf: float
    templates: dict
    cells: dict
    timing: dict = field(default_factory=dict)     # arcs by cell
    checks: dict = field(default_factory=dict)     # constraints by cell

    def cell(self, name):
        if name not in self.cells:
            raise CharError(f"{self.path}: no cell {name} in library {self.name}")
        return self.cells[name]

    def arcs(self, name):
        self.cell(name)
        return self.timing[name]

    def constraints(self, name):
        self.cell(name)
        return self.checks[name]

    def capacitance(self, name, pin):
        """pF of an input pin."""
        where = f"{self.path}: cell {name} pin {pin}"
        found = [group for group in self.cell(name).children("pin") if group.args == [pin]]
        if len(found) != 1:
            raise CharError(f"{where}: {len(found)} pin groups, expected one")
        text = found[0].value("capacitance")
        if text is None:
            raise CharError(f"{where}: no capacitance")
        try:
            return float(text) * self.capacitance_pf
        except ValueError:
            raise CharError(f"{where}: capacitance {text!r} is not a number") from None


# TOKENS

def tokens(text, where):
    found = []
    line = 1
    position = 0
    length = len(text)
    while position < length:
        character = text[position]
        if character == "\n":
            line += 1
            position += 1
        elif character in " \t\r\f":
            position += 1
        elif character == "\\":
            match = re.match(r"\\[ \t\r]*\n", text[position:])
            if not match:
                raise CharError(f"{where}: line {line}: a backslash that does not end the line")
            line += 1
            position += match.end()
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise CharError(f"{where}: line {line}: a comment that is never closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif character == '"':
            start_line = line
            position += 1
            pieces = []
            while True:
                if position >= length:
                    raise CharError(f"{where}: line {start_line}: a string that is never closed")
                character = text[position]
                if character == '"':
                    position += 1
                    break
                if character == "\n":
                    raise CharError(f"{where}: line {start_line}: a string runs past the end of its line")
                match = re.match(r"\\[ \t\r]*\n", text[position:])
                if match:
                    line += 1
                    position += match.end()
                    continue
                pieces.append(character)
                position += 1
            found.append(Token("string", "".join(pieces), start_line))
        elif character in PUNCTUATION:
            found.append(Token(character, character, line))
            position += 1
        else:
            match = WORD.match(text, position)
            if not match:
                raise CharError(f"{where}: line {line}: unknown token {character!r}")
            found.append(Token("word", match.group(), line))
            position = match.end()
    return found


# GROUPS AND ATTRIBUTES

class Parser:
    def __init__(self, items, where):
        self.items = items
        self.position = 0
        self.where = where

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def fail(self, expected, token=None):
        token = token or self.peek()
        if token is None:
            last = self.items[-1].line if self.items else 1
            raise CharError(f"{self.where}: line {last}: expected {expected}, found the end of the file")
        raise CharError(f"{self.where}: line {token.line}: expected {expected}, found {token.text!r}")

    def take(self, *kinds):
        token = self.peek()
        if token is None or token.kind not in kinds:
            self.fail(" or ".join(repr(kind) if kind in PUNCTUATION else f"a {kind}" for kind in kinds))
        self.position += 1
        return token

    def arguments(self):
        found = []
        if self.peek() is not None and self.peek().kind == ")":
            self.position += 1
            return found
        while True:
            found.append(self.take("word", "string").text)
            if self.take(",", ")").kind == ")":
                return found

    def statements(self, group):
        while True:
            token = self.peek()
            if token is None:
                self.fail(f"'}}' to close {group.kind} from line {group.line}")
            if token.kind == "}":
                self.position += 1
                return
            self.statement(group)

    def statement(self, group):
        name = self.take("word")
        if self.take(":", "(").kind == ":":
            value = self.take("word", "string")
            self.take(";")
            if name.text in group.attributes:
                raise CharError(f"{self.where}: line {name.line}: {name.text} is set twice in "
                                f"{group.kind} from line {group.line}")
            group.attributes[name.text] = (value.text, name.line)
            return
        args = self.arguments()
        if self.take(";", "{").kind == ";":
            group.complex.append((name.text, args, name.line))
            return
        child = Group(name.text, args, name.line)
        self.statements(child)
        group.groups.append(child)

    def library(self):
        name = self.take("word")
        if name.text != "library":
            self.fail("library (NAME) {", name)
        self.take("(")
        args = self.arguments()
        self.take("{")
        tree = Group("library", args, name.line)
        self.statements(tree)
        if self.peek() is not None:
            self.fail("the end of the file after the library group")
        return tree


def parse(text, where="liberty"):
    return Parser(tokens(text, where), where).library()


# UNITS AND TABLES

def numbers(text, where, line):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise CharError(f"{where}: line {line}: {text!r} is not a list of numbers") from None


def index(group, name, scale, where):
    entry = group.complex_entry(name, where)
    if entry is None:
        return None
    args, line = entry
    if len(args) != 1:
        raise CharError(f"{where}: line {line}: {name} takes one quoted list")
    points = tuple(value * scale for value in numbers(args[0], where, line))
    if len(points) < 2:
        raise CharError(f"{where}: line {line}: {name} needs at least two points")
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise CharError(f"{where}: line {line}: {name} does not rise strictly")
    return points


def time_scale(tree, where):
    text = tree.value("time_unit")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-zA-Z]+)\s*", text or "")
    if not match or match.group(2).lower() not in TIME_UNITS_NS:
        raise CharError(f"{where}: time_unit {text!r} is not a number of ps, ns or us")
    return float(match.group(1)) * TIME_UNITS_NS[match.group(2).lower()]


def capacitance_scale(tree, where):
    args = tree.complex_args("capacitive_load_unit", where)
    if not args or len(args) != 2 or args[1].lower() not in CAPACITANCE_UNITS_PF:
        raise CharError(f"{where}: capacitive_load_unit {args} is not a number of ff or pf")
    try:
        return float(args[0]) * CAPACITANCE_UNITS_PF[args[1].lower()]
    except ValueError:
        raise CharError(f"{where}: capacitive_load_unit {args} is not a number of ff or pf") from None


def table(library, group, where, expected=(DELAY_VARIABLES,)):
    where = f"{where} {group.kind}"
    if len(group.args) != 1:
        raise CharError(f"{where}: line {group.line}: the table names no template")
    name = group.args[0]
    template = library.templates.get(name)
    if template is None:
        raise CharError(f"{where}: line {group.line}: no lu_table_template ({name})")
    variables = tuple(template.value(f"variable_{at}") for at in (1, 2) if template.value(f"variable_{at}"))
    if variables not in expected:
        raise CharError(f"{where}: template {name} has variables {variables}, "
                        f"expected {' or '.join(str(choice) for choice in expected)}")

    # Own indices override the template's. Transitions are times; the second index of a delay is a load.
    scales = [library.time_ns, library.capacitance_pf if variables[-1] == LOAD_VARIABLE else library.time_ns]
    found = [index(group, f"index_{at}", scale, where)
             or index(template, f"index_{at}", scale, f"{library.path} template {name}")
             for at, scale in zip((1, 2), scales[:len(variables)])]
    if None in found:
        raise CharError(f"{where}: line {group.line}: neither the table nor template {name} gives "
                        f"every index of {len(variables)}")
    slews, loads = (found + [None])[:2]

    args = group.complex_args("values", where)
    if args is None:
        raise CharError(f"{where}: line {group.line}: no values")
    rows = [[value * library.time_ns for value in numbers(row, where, group.line)] for row in args]
    columns = len(loads) if loads else len(slews)
    count = len(slews) if loads else 1
    if len(rows) != count or any(len(row) != columns for row in rows):
        shape = ", ".join(str(len(row)) for row in rows)
        raise CharError(f"{where}: line {group.line}: values have {len(rows)} rows of {shape} numbers, "
                        f"expected {count} rows of {columns}")
    return Table(group.kind, slews, loads, rows, group.line)


def constraint_of(library, cell, pin, timing, timing_type, related):
    where = f"{library.path}: cell {cell} pin {pin.args[0]} {timing_type}"
    expected = (PULSE_VARIABLES,) if timing_type == "min_pulse_width" else (CONSTRAINT_VARIABLES,)
    tables = {}
    for kind in CONSTRAINT_TABLES:
        groups = timing.children(kind)
        if len(groups) != 1:
            raise CharError(f"{where}: line {timing.line}: {len(groups)} {kind} tables, expected one")
        tables[kind] = table(library, groups[0], where, expected)
    return Constraint(pin.args[0], related, timing_type, tables, timing.line)


def arcs_of(library, cell, pin, timing):
    if len(pin.args) != 1:
        raise CharError(f"{library.path}: line {pin.line}: a pin of cell {cell} needs one name")
    output = pin.args[0]
    where = f"{library.path}: cell {cell} pin {output}"
    related = timing.value("related_pin")
    if not related:
        raise CharError(f"{where}: line {timing.line}: timing group without related_pin")
    timing_type = timing.value("timing_type", "combinational")
    if timing_type in CONSTRAINT_TYPES:
        return []
    tables = {}
    for kind in DELAY_TABLES:
        groups = timing.children(kind)
        if len(groups) != 1:
            raise CharError(f"{where}: line {timing.line}: {len(groups)} {kind} tables, expected one")
        tables[kind] = table(library, groups[0], where)
    sense = timing.value("timing_sense", "")
    return [Arc(output, name, sense, timing_type, tables, timing.line) for name in related.split()]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: the Liberty file is missing")
    where = str(path)
    tree = parse(path.read_text(errors="replace"), where)
    if len(tree.args) != 1:
        raise CharError(f"{where}: line {tree.line}: the library group needs one name")
    templates = {}
    for template in tree.children("lu_table_template"):
        if len(template.args) != 1:
            raise CharError(f"{where}: line {template.line}: lu_table_template needs one name")
        templates[template.args[0]] = template
    cells = {}
    for cell in tree.children("cell"):
        if len(cell.args) != 1:
            raise CharError(f"{where}: line {cell.line}: cell needs one name")
        if cell.args[0] in cells:
            raise CharError(f"{where}: line {cell.line}: cell {cell.args[0]} appears twice")
        cells[cell.args[0]] = cell
    library = Library(tree.args[0], where, tree, time_scale(tree, where), capacitance_scale(tree, where),
                      templates, cells)

    # Every table is read here, so that a bad one fails whichever cell is asked for
    for name, cell in cells.items():
        library.timing[name] = [arc for pin in cell.children("pin") for timing in pin.children("timing")
                                for arc in arcs_of(library, name, pin, timing)]
        library.checks[name] = [constraint_of(library, name, pin, timing, timing.value("timing_type"), related)
                                for pin in cell.children("pin") for timing in pin.children("timing")
                                if timing.value("timing_type") in CONSTRAINT_TYPES
                                for related in (timing.value("related_pin") or "").split()]
    return library
