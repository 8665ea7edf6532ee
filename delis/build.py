# ---------------------------------------------------------------------------
# build.py    GDS, CDL, LEF and Verilog views of each cell
# ---------------------------------------------------------------------------

import shutil
import sys
import tempfile
from pathlib import Path

from delis import cells, kit, template
from delis.views import cdl, lef, verilog

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ("gds", "cdl", "lef", "verilog")

# specify delays: the typical Liberty at the datasheet's 50 ps input and 10 fF
SPECIFY_CORNER = "typ"
SPECIFY_SLEW_NS = 0.05
SPECIFY_LOAD_PF = 0.010
SUFFIX = {"gds": ".gds", "cdl": ".cdl", "lef": ".lef", "verilog": ".v"}


def check(names: list[str], kit_name: str = kit.KIT_NAME) -> list[cells.Cell]:
    """Fail before anything is written."""
    if not names:
        raise cells.UnknownCell("no cell given")
    table = [cells.lookup(name) for name in names]
    kit.kit_path(kit_name)
    if kit_name != kit.KIT_NAME:
        raise kit.KitError(f"delis draws only for {kit.KIT_NAME}, not {kit_name}")
    template.default()
    return table


def build(names: list[str], out: Path, kit_name: str = kit.KIT_NAME) -> list[Path]:
    table = check(names, kit_name)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".delis-build-", dir=out.parent))
    try:
        for cell in table:
            _views(cell, scratch)
        written = []
        for view in VIEWS:
            (out / view).mkdir(parents=True, exist_ok=True)
            for cell in table:
                target = out / view / (cell.name + SUFFIX[view])
                (scratch / view / (cell.name + SUFFIX[view])).replace(target)
                written.append(target)
        return written
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def _views(cell: cells.Cell, folder: Path):
    for view in VIEWS:
        (folder / view).mkdir(exist_ok=True)
    frame = template.default()

    component = cells.component(cell.name)
    component.write_gds(folder / "gds" / f"{cell.name}.gds")

    schematic = ROOT / "schematics" / f"{cell.name}.spice"
    cdl.write(schematic, cell.name, list(cell.ports), folder / "cdl" / f"{cell.name}.cdl")

    from delis.layout import draw

    boundary = draw.region(component, "prBoundary.boundary", recursive=False).bbox()
    if cell.kind == "row":
        width = boundary.right * draw.DBU
        row = frame["row"]
        lef.write(component.kdb_cell, folder / "lef" / f"{cell.name}.lef", macro_class="CORE",
                  size=(width, row["height"]), ports=list(cell.ports), site=row["site"],
                  abutment=("VDD", "VSS"))
    elif cell.kind == "macro":
        lef.write(component.kdb_cell, folder / "lef" / f"{cell.name}.lef", macro_class="BLOCK",
                  size=(boundary.right * draw.DBU, boundary.top * draw.DBU), ports=list(cell.ports),
                  inner=cell.inner)
    else:
        lef.write(component.kdb_cell, folder / "lef" / f"{cell.name}.lef", macro_class="BLOCK",
                  size=(frame.width, frame.height), ports=list(cell.ports))

    verilog.write(cell.name, list(cell.ports), cell.function, folder / "verilog" / f"{cell.name}.v",
                  delays=specify_delays(cell.name))


def specify_delays(name: str) -> dict | None:
    """Delays of the typical Liberty, or None for a cell that is not characterised yet."""
    from delis.char import corners, liberty

    path = ROOT / "lib" / f"{corners.load()[SPECIFY_CORNER].library}.lib"
    if name not in liberty.cells_in(path):
        print(f"delis: {name} is not in {path.name} yet, so its Verilog has no specify block",
              file=sys.stderr)
        return None
    return liberty.arc_delays(path, name, SPECIFY_SLEW_NS, SPECIFY_LOAD_PF)
