# ---------------------------------------------------------------------------
# __init__.py    Cell table of the library
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    kind: str                      # "block" (pad pitch), "macro" (own size) or "row"
    ports: tuple[dict, ...]
    draw: str                      # module:function
    drive: int | None = None
    domains: dict = field(default_factory=dict)
    slews_ns: tuple[float, ...] = ()
    loads_pf: tuple[float, ...] = ()
    latch: dict = field(default_factory=dict)   # inner node: level as a function of the inputs
    enable: str | None = None                   # isolation enable pin
    inner: tuple[str, ...] = ()                 # inner nets labelled for probing

    @property
    def inputs(self) -> list[str]:
        return [p["name"] for p in self.ports if p["use"] == "SIGNAL" and p["direction"] == "INPUT"]

    @property
    def outputs(self) -> list[str]:
        return [p["name"] for p in self.ports if p["use"] == "SIGNAL" and p["direction"] == "OUTPUT"]

    @property
    def supplies(self) -> list[str]:
        return [p["name"] for p in self.ports if p["use"] == "POWER"]

    @property
    def grounds(self) -> list[str]:
        return [p["name"] for p in self.ports if p["use"] == "GROUND"]


def _port(name, direction, use="SIGNAL"):
    return {"name": name, "direction": direction, "use": use}


SHIFTER_UP = (
    _port("A", "INPUT"), _port("Y", "OUTPUT"),
    _port("VDD", "INOUT", "POWER"), _port("VDDH", "INOUT", "POWER"), _port("VSS", "INOUT", "GROUND"),
)
INVERTER_HV = (
    _port("A", "INPUT"), _port("Y", "OUTPUT"),
    _port("VDDH", "INOUT", "POWER"), _port("VSS", "INOUT", "GROUND"),
)
ROW_AND = (
    _port("A", "INPUT"), _port("EN", "INPUT"), _port("Y", "OUTPUT"),
    _port("VDD", "INOUT", "POWER"), _port("VSS", "INOUT", "GROUND"),
)

# Index points of the Liberty tables. Delay bends against input slew where
# the input edge becomes slower than the cell's own response, so slews are
# spaced densely at the low end; delay is near linear in load.
CELLS = {
    "ls_up_dcvs_x1": Cell("ls_up_dcvs_x1", "A", "block", SHIFTER_UP, "dcvs:ls_up_dcvs", 1,
                          {"A": "VDD", "Y": "VDDH"},
                          slews_ns=(0.01, 0.04, 0.12, 0.35, 1.0),
                          loads_pf=(0.001, 0.005, 0.015, 0.04, 0.1),
                          latch={"C": "!A", "E": "!A", "D": "A"}),
    "ls_up_ist_x1": Cell("ls_up_ist_x1", "A", "block", SHIFTER_UP, "dcvs:ls_up_ist", 1,
                         {"A": "VDD", "Y": "VDDH"},
                         slews_ns=(0.01, 0.04, 0.12, 0.35, 1.0),
                         loads_pf=(0.001, 0.005, 0.015, 0.04, 0.1),
                         latch={"C": "!A", "E": "!A", "D": "A", "F": "A", "VG": "A", "VH": "!A"}),
    "ist_hv": Cell("ist_hv", "!A", "macro", INVERTER_HV, "ist:ist_hv", None,
                   {"A": "VDDH", "Y": "VDDH"},
                   slews_ns=(0.01, 0.04, 0.12, 0.35, 1.0),
                   loads_pf=(0.001, 0.003, 0.008, 0.02, 0.05), inner=("S",)),
    "iso_and_lv": Cell("iso_and_lv", "A & EN", "row", ROW_AND, "isolation:iso_and_lv", None,
                       {"A": "VDD", "EN": "VDD", "Y": "VDD"},
                       slews_ns=(0.01, 0.04, 0.12, 0.35, 1.0),
                       loads_pf=(0.001, 0.004, 0.012, 0.03, 0.08), enable="EN"),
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


def ls_up_ist(drive: int = 1):
    from delis.cells.dcvs import ls_up_ist as draw

    return draw(drive)


def ist_hv():
    from delis.cells.ist import ist_hv as draw

    return draw()


def iso_and_lv():
    from delis.cells.isolation import iso_and_lv as draw

    return draw()
