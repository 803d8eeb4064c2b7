import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import CharError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class SignoffConfig:
    """What the characteriser shares with the sign-off configuration: corners, netlists, fixtures
    and simulator options, so that both simulate the same circuit."""
    root: Path
    corners: dict
    netlists: dict = field(default_factory=dict)
    fixtures: dict = field(default_factory=dict)
    steps_ns: dict = field(default_factory=dict)
    options: str = ""
    cells: tuple = ()


def read_toml(path):
    if not path.is_file():
        raise CharError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None


def expand(text, variables, where):
    def replace(match):
        name = match.group(1)
        if name not in variables:
            raise CharError(f"{where}: ${name} is not in [vars]")
        return variables[name]
    return re.sub(r"\$(\w+)", replace, text)


def load(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    top = read_toml(path)
    documents = [top]
    if "include" in top:
        documents.insert(0, read_toml(root / top["include"]))

    corners = {}
    cells = {}
    variables = dict(top.get("vars", {}))
    options = ""
    library = ()
    for document in documents:
        for corner in document.get("corner", []):
            name = corner.get("name")
            if not name:
                raise CharError(f"{path}: a [[corner]] without a name")
            if "process" in corner:
                try:
                    corners[name] = Corner(name, corner["process"], float(corner["vdd"]),
                                           float(corner["temp"]))
                except KeyError as missing:
                    raise CharError(f"{path}: corner {name} has no {missing}") from None
                except (TypeError, ValueError):
                    raise CharError(f"{path}: corner {name} has a vdd or temp that is not a number") from None
        for cell in document.get("cell", []):
            if not cell.get("name"):
                raise CharError(f"{path}: a [[cell]] without a name")
            cells.setdefault(cell["name"], {}).update(cell)
        if "spice" in document:
            options = document["spice"].get("options", options)
        if "library" in document:
            library = tuple(document["library"].get("cells", library))
    if not corners:
        raise CharError(f"{path}: no corner with a process")

    config = SignoffConfig(root=root, corners=corners, options=options, cells=library)
    for name, cell in cells.items():
        if "extracted" in cell:
            config.netlists[name] = root / expand(cell["extracted"], variables, f"{path}: {name}")
        if "fixture" in cell:
            config.fixtures[name] = cell["fixture"].strip()
        if "step_ns" in cell:
            config.steps_ns[name] = float(cell["step_ns"])
    return config


def netlist(config, cell):
    path = config.netlists.get(cell, config.root / "build" / "extracted" / f"{cell}.spice")
    if not path.is_file():
        raise CharError(f"{path} is missing: run make merged")
    return path


def for_corners(path, names):
    """The configuration and the kit's folder, for corners that it must hold."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("PDK_ROOT is not set")
    setup = load(path)
    unknown = [name for name in names if name not in setup.corners]
    if unknown:
        raise CharError(f"no corner {', '.join(unknown)} in {path}")
    return setup, pdk_root
