from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    input: str
    output: str
    function: str
    reference_load_pf: float      # the load its specify delay is read at


# COMBINATIONAL CELLS
# bsrep_1's reference load is its stated 30 fF. bsrep_4 and rep_inv_4 drive a 1 mm segment (219 fF)
# and the next bsrep_4 (497 fF), the link4 stage that the bsrep_4 length leaves.
COMBINATIONAL = (
    Cell("bsrep_1", "A", "X", "A", 0.030),
    Cell("bsrep_4", "A", "X", "A", 0.716),
    Cell("rep_inv_4", "A", "Y", "!A", 0.716),
)

# Cells with no logic, listed in Liberty without pins or arcs
PHYSICAL = ("tap_1", "fill_1", "fill_2")


def find(name):
    for cell in COMBINATIONAL:
        if cell.name == name:
            return cell
    raise KeyError(name)


def positive_unate(cell):
    return not cell.function.startswith("!")
