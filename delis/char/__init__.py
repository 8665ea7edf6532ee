# ---------------------------------------------------------------------------
# __init__.py    delis char: Liberty per corner from ngspice runs
# ---------------------------------------------------------------------------

import os
import shutil
import tempfile
from pathlib import Path

from delis import cells
from delis.char import corners as corner_table
from delis.char import liberty
from delis.char.engine import Pool, characterise
from delis.char.simulate import CharError

NETLISTS = {
    "signoff": "build/extracted/{cell}.spice",
    "kpex": "build/kpex/{cell}.spice",
}


def netlist_paths(names: list[str], netlist: str) -> dict[str, Path]:
    pattern = NETLISTS.get(netlist, netlist)
    if "{cell}" not in pattern:
        raise CharError(f"netlist {netlist!r} is neither signoff, kpex nor a pattern with {{cell}}")
    paths = {name: Path(pattern.format(cell=name)) for name in names}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise CharError(f"extracted netlist missing: {', '.join(missing)} (run signoff extract first)")
    return paths


def run(names: list[str], corner_names: list[str], out: Path, jobs: int | None = None,
        netlist: str = "signoff", runs: Path = Path("build/char"), quiet: bool = False) -> list[Path]:
    """Characterise cells at corners; write one Liberty per corner into out, or nothing."""
    if not names:
        raise cells.UnknownCell("no cell given")
    table = [cells.lookup(name) for name in names]
    if not corner_names:
        raise CharError("no corner given (--corner typ --corner slow)")
    chosen = corner_table.lookup(corner_names)
    paths = netlist_paths(names, netlist)

    pool = Pool(jobs or len(os.sched_getaffinity(0)), quiet)
    results = characterise(table, chosen, paths, Path(runs), pool)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".delis-char-", dir=out))
    try:
        written = []
        for corner in chosen:
            target = scratch / f"{corner.library}.lib"
            liberty.write(target, corner, [r for r in results if r.corner == corner])
            written.append(target)
        final = []
        for path in written:
            path.replace(out / path.name)
            final.append(out / path.name)
        return final
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
