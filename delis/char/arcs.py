# ---------------------------------------------------------------------------
# arcs.py    Logic of a cell's function and its timing arcs
# ---------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

from delis.cells import Cell

LITERAL = re.compile(r"^(!?)([A-Za-z_]\w*)$")


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    positive: bool               # output follows the pin
    side: tuple[tuple[str, int], ...]   # other inputs, held

    @property
    def sense(self) -> str:
        return "positive_unate" if self.positive else "negative_unate"

    def when(self) -> str:
        return " & ".join(name if level else f"!{name}" for name, level in self.side)


def literals(function: str) -> list[tuple[bool, str]]:
    """(inverted, name) of each term of an AND of literals such as 'A & !EN'."""
    terms = []
    for term in function.split("&"):
        match = LITERAL.match(term.strip())
        if not match:
            raise ValueError(f"unsupported function {function!r}")
        terms.append((match.group(1) == "!", match.group(2)))
    return terms


def evaluate(function: str, vector: dict[str, int]) -> int:
    result = 1
    for inverted, name in literals(function):
        if name not in vector:
            raise ValueError(f"function {function!r} reads {name}, which is not an input")
        result &= (1 - vector[name]) if inverted else vector[name]
    return result


def vectors(inputs: list[str]):
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, levels))


def arcs(cell: Cell) -> list[Arc]:
    """One arc per input, for each state of the other inputs that lets it through."""
    if len(cell.outputs) != 1:
        raise ValueError(f"{cell.name}: expected one output, got {cell.outputs}")
    output = cell.outputs[0]
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for side in vectors(others):
            low = evaluate(cell.function, {**side, pin: 0})
            high = evaluate(cell.function, {**side, pin: 1})
            if low != high:
                found.append(Arc(pin, output, high == 1, tuple(sorted(side.items()))))
    if not found:
        raise ValueError(f"{cell.name}: no input reaches {output}")
    return found
