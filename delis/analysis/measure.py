# ---------------------------------------------------------------------------
# measure.py    Figures printed by ngspice runs
# ---------------------------------------------------------------------------

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w().]*)\s*=\s*({NUMBER})(?:\s*$|\s+\w+=)", re.MULTILINE)


def figures(text: str) -> dict[str, float]:
    """Values printed as 'name = number' by .meas, print and echo.

    A name printed twice must carry the same value, so that a rerun measure
    never hides behind the first one.
    """
    values: dict[str, float] = {}
    for name, number in FIGURE.findall(text):
        key = name.lower()
        value = float(number)
        if key in values and values[key] != value:
            raise ValueError(f"{key} printed twice, as {values[key]:g} and {value:g}")
        values[key] = value
    return values


def largest(values) -> float:
    """Greatest of values, or nan when any one is missing or nan.

    max() alone is no good here: a nan wins or loses by its place in the list.
    """
    values = list(values)
    if not values or any(v is None or v != v for v in values):
        return float("nan")
    return max(values)
