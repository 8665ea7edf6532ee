# ---------------------------------------------------------------------------
# limits.py    Bounds of the locked specification rows
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "delis.limits.toml"


class LimitError(ValueError):
    """A row that is missing from the limits file or has no bound."""


def bound(row: str, path: Path = LIMITS) -> tuple[float | None, float | None]:
    """(min, max) of a spec row; either may be None."""
    try:
        specs = tomllib.loads(Path(path).read_text()).get("spec", [])
    except FileNotFoundError:
        raise LimitError(f"limits file missing: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise LimitError(f"garbled limits file {path}: {error}") from None
    found = [spec for spec in specs if spec.get("name") == row]
    if len(found) != 1:
        raise LimitError(f"{path.name} holds {len(found)} rows named {row}")
    low, high = found[0].get("min"), found[0].get("max")
    if low is None and high is None:
        raise LimitError(f"row {row} has no bound")
    return low, high


def holds(value: float, row: str, path: Path = LIMITS) -> bool:
    """True when value meets the row's bounds; nan never does."""
    low, high = bound(row, path)
    if value != value:
        return False
    return (low is None or value >= low) and (high is None or value <= high)


def describe(row: str, path: Path = LIMITS) -> str:
    low, high = bound(row, path)
    parts = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return " and ".join(parts)
