from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    input: str
    output: str
    function: str
    reference_load_pf: float      # the load its specify delay is read at


@dataclass(frozen=True)
class Flop:
    name: str
    stages: int                   # flops in series from D to Q
    reference_load_pf: float
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"


# COMBINATIONAL CELLS
# bsrep_1's reference load is its stated 30 fF. bsrep_4 and rep_inv_4 drive a 1 mm segment (219 fF)
# and the next bsrep_4 (497 fF), the link4 stage that the bsrep_4 length leaves.
COMBINATIONAL = (
    Cell("bsrep_1", "A", "X", "A", 0.030),
    Cell("bsrep_4", "A", "X", "A", 0.716),
    Cell("rep_inv_4", "A", "Y", "!A", 0.716),
)

# FLOPS
# A flop's output drives local logic, so its specify delay is read at bsrep_1's stated 30 fF.
# They are characterised where the configuration's [library] lists them.
SEQUENTIAL = (
    Flop("syncff_1", 1, 0.030),
    Flop("sync2_1", 2, 0.030),
)

# The cell whose output transition into a flop's CLK and D sets the flop's specify figures
CLOCK_DRIVER = "bsrep_1"

# Cells with no logic, listed in Liberty without pins or arcs
PHYSICAL = ("tap_1", "fill_1", "fill_2")


def find(name):
    for cell in COMBINATIONAL + SEQUENTIAL:
        if cell.name == name:
            return cell
    raise KeyError(name)


def positive_unate(cell):
    return not cell.function.startswith("!")


def is_flop(cell):
    return isinstance(cell, Flop)
