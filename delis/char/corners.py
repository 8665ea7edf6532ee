# ---------------------------------------------------------------------------
# corners.py    Process, supply and temperature corners
# ---------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ROOT / "spec" / "corners.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    """A corner that is unknown or badly written."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddh: float
    temp: float

    def supply(self, name: str) -> float:
        levels = {"VDD": self.vdd, "VDDH": self.vddh, "VSS": 0.0}
        if name not in levels:
            raise CornerError(f"corner {self.name} has no level for supply {name}")
        return levels[name]

    @property
    def library(self) -> str:
        """Liberty name in the kit's style: delis_typ_1p20V_3p30V_25C."""
        def volts(value):
            return f"{value:.2f}".replace(".", "p") + "V"
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"delis_{self.name}_{volts(self.vdd)}_{volts(self.vddh)}_{temp}C"


def load(path: Path = CORNERS) -> dict[str, Corner]:
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except FileNotFoundError:
        raise CornerError(f"corner file not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"garbled corner file {path}: {error}") from None

    corners = {}
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["vddh"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"garbled corner {entry.get('name', '?')} in {path}: {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"corner {corner.name} has unknown process {corner.process}")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"no corner in {path}")
    return corners


def lookup(names: list[str], path: Path = CORNERS) -> list[Corner]:
    corners = load(path)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CornerError(f"unknown corner {', '.join(unknown)} (have {', '.join(corners)})")
    return [corners[name] for name in names]
