# ---------------------------------------------------------------------------
# template.py    Shared cell frame, pad width from the kit's I/O LEF
# ---------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from delis import kit

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "spec" / "template.toml"


class TemplateError(Exception):
    """The template or the pad LEF can't be read."""


@dataclass(frozen=True)
class PadMacro:
    name: str
    width: float
    height: float
    pins: dict[str, list[tuple[str, tuple[float, float, float, float]]]]

    def core_edge_span(self, pin: str, layer: str) -> tuple[float, float]:
        """x range of a pin's shape on layer that touches the pad's core edge."""
        spans = [
            (x0, x1)
            for name, (x0, y0, x1, y1) in self.pins.get(pin, [])
            if name == layer and abs(y1 - self.height) < 1e-6
        ]
        if not spans:
            raise TemplateError(f"pad {self.name} has no {layer} shape of pin {pin} at its core edge")
        return min(spans, key=lambda span: span[1] - span[0])


# ---------------------------------------------------------------------------
# LEF reading
# ---------------------------------------------------------------------------

_SIZE = re.compile(r"^\s*SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;\s*$")
_RECT = re.compile(r"^\s*RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;\s*$")


def read_macro(lef: Path, macro: str) -> PadMacro:
    if not lef.is_file():
        raise TemplateError(f"pad LEF not found: {lef}")
    lines = lef.read_text(errors="replace").splitlines()

    start = next((i for i, line in enumerate(lines) if line.split()[:2] == ["MACRO", macro]), None)
    if start is None:
        raise TemplateError(f"macro {macro} not in {lef}")
    end = next((i for i in range(start, len(lines)) if lines[i].split()[:2] == ["END", macro]), None)
    if end is None:
        raise TemplateError(f"macro {macro} in {lef} has no END")
    body = lines[start + 1 : end]

    size_lines = [line for line in body if line.split()[:1] == ["SIZE"]]
    if len(size_lines) != 1:
        raise TemplateError(f"macro {macro} in {lef} has {len(size_lines)} SIZE lines")
    match = _SIZE.match(size_lines[0])
    if not match:
        raise TemplateError(f"garbled SIZE line in {macro}: {size_lines[0].strip()}")
    width, height = float(match.group(1)), float(match.group(2))
    if width <= 0 or height <= 0:
        raise TemplateError(f"macro {macro} has an empty SIZE")

    pins: dict[str, list] = {}
    pin = layer = None
    for line in body:
        words = line.split()
        if words[:1] == ["PIN"] and len(words) > 1:
            pin, layer = words[1], None
        elif words[:1] == ["END"] and pin and words[1:2] == [pin]:
            pin = None
        elif pin and words[:1] == ["LAYER"]:
            layer = words[1]
        elif pin and layer and words[:1] == ["RECT"]:
            rect = _RECT.match(line)
            if not rect:
                raise TemplateError(f"garbled RECT in pin {pin} of {macro}: {line.strip()}")
            pins.setdefault(pin, []).append((layer, tuple(float(v) for v in rect.groups())))
    return PadMacro(macro, width, height, pins)


# ---------------------------------------------------------------------------
# Template
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Template:
    values: dict
    pad: PadMacro

    @property
    def width(self) -> float:
        return self.pad.width

    @property
    def height(self) -> float:
        return self.values["block"]["height"]

    def __getitem__(self, section: str) -> dict:
        return self.values[section]

    def pad_span(self, direction: str) -> tuple[float, float]:
        pin = self.values["pad"]["out_pin" if direction == "out" else "in_pin"]
        return self.pad.core_edge_span(pin, self.values["pad"]["pin_layer"])


def load(path: Path = TEMPLATE, lef: Path | None = None) -> Template:
    try:
        values = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TemplateError(f"template not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"garbled template {path}: {error}") from None

    for section, keys in {
        "pad": ("lef", "macro", "out_pin", "in_pin", "pin_layer"),
        "block": ("height", "rows", "pin_layer", "pin_width", "pin_length", "track"),
        "row": ("height", "site", "width"),
        "supply": ("rail_layer", "rail_width", "strap_layers", "strap_width", "via_pitch",
                   "vddh_layer", "vddh_width", "vddh_y"),
        "wells": ("nwell_gap_um", "nbulay_gap_um", "nbulay_nwell_um", "latchup_um", "tie"),
        "bank": ("rate_mbps",),
    }.items():
        missing = [key for key in keys if key not in values.get(section, {})]
        if missing:
            raise TemplateError(f"template {path} lacks [{section}] {', '.join(missing)}")

    block, row = values["block"], values["row"]
    if abs(block["height"] - block["rows"] * row["height"]) > 1e-6:
        raise TemplateError(f"block height {block['height']} is not {block['rows']} rows of {row['height']}")

    lef_path = lef or kit.kit_path() / values["pad"]["lef"]
    pad = read_macro(Path(lef_path), values["pad"]["macro"])
    return Template(values, pad)


@cache
def default() -> Template:
    return load()
