# ---------------------------------------------------------------------------
# __init__.py    Cell table of the library
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    kind: str                      # "block" (pad pitch) or "row"
    ports: tuple[dict, ...]
    draw: str                      # module:function
    drive: int | None = None
    domains: dict = field(default_factory=dict)


def _port(name, direction, use="SIGNAL"):
    return {"name": name, "direction": direction, "use": use}


SHIFTER_UP = (
    _port("A", "INPUT"), _port("Y", "OUTPUT"),
    _port("VDD", "INOUT", "POWER"), _port("VDDH", "INOUT", "POWER"), _port("VSS", "INOUT", "GROUND"),
)
ROW_AND = (
    _port("A", "INPUT"), _port("EN", "INPUT"), _port("Y", "OUTPUT"),
    _port("VDD", "INOUT", "POWER"), _port("VSS", "INOUT", "GROUND"),
)

CELLS = {
    "ls_up_dcvs_x1": Cell("ls_up_dcvs_x1", "A", "block", SHIFTER_UP, "dcvs:ls_up_dcvs", 1,
                          {"A": "VDD", "Y": "VDDH"}),
    "iso_and_lv": Cell("iso_and_lv", "A & EN", "row", ROW_AND, "isolation:iso_and_lv", None,
                       {"A": "VDD", "EN": "VDD", "Y": "VDD"}),
}


class UnknownCell(Exception):
    """A cell name that the library does not hold."""


def lookup(name: str) -> Cell:
    if name not in CELLS:
        raise UnknownCell(f"unknown cell {name} (have {', '.join(sorted(CELLS))})")
    return CELLS[name]


def component(name: str):
    """Layout of a cell of the table as a gdsfactory Component."""
    from importlib import import_module

    cell = lookup(name)
    module, function = cell.draw.split(":")
    draw = getattr(import_module(f"delis.cells.{module}"), function)
    return draw(cell.drive) if cell.drive is not None else draw()


def ls_up_dcvs(drive: int = 1):
    from delis.cells.dcvs import ls_up_dcvs as draw

    return draw(drive)


def iso_and_lv():
    from delis.cells.isolation import iso_and_lv as draw

    return draw()
