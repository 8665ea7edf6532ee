# ---------------------------------------------------------------------------
# kit.py    Access to the IHP SG13G2 kit: paths, layers, PCells
# ---------------------------------------------------------------------------

import os
import re
import sys
from functools import cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(Exception):
    """The kit or one of its files can't be used."""


# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_path(name: str = KIT_NAME) -> Path:
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT ({path})")
    return path


def kit_file(relative: str, name: str = KIT_NAME) -> Path:
    path = kit_path(name) / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def spiceinit(folder: Path) -> Path:
    """The kit's .spiceinit in a run folder, with one ngspice thread."""
    text = kit_file("libs.tech/ngspice/.spiceinit").read_text()
    path = Path(folder) / ".spiceinit"
    path.write_text(text + "\nset num_threads=1\n")
    return path


def spice_env() -> dict:
    """Environment of an ngspice run: the kit's paths for .spiceinit, one thread."""
    return dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT_NAME, OMP_NUM_THREADS="1")


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

PURPOSES = ("drawing", "pin", "text", "label", "net", "boundary", "block")


@cache
def _lyp_layers(name: str = KIT_NAME) -> dict[str, tuple[int, int]]:
    text = kit_file("libs.tech/klayout/tech/sg13g2.lyp", name).read_text()
    layers = {}
    for entry in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        label = re.search(r"<name>([\w.]+)</name>", entry)
        source = re.search(r"<source>(\d+)/(\d+)", entry)
        if label and source:
            layers[label.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Metal1.drawing" not in layers:
        raise KitError("layer map sg13g2.lyp holds no Metal1.drawing")
    return layers


@cache
def _ihp_layers() -> dict[str, tuple[int, int]] | None:
    try:
        from ihp import LAYER
    except Exception:
        return None
    layers = {}
    for field, member in LAYER.__members__.items():
        for purpose in PURPOSES:
            if field.endswith(purpose):
                layers[f"{field[: -len(purpose)]}.{purpose}"] = (member.layer, member.datatype)
    return layers or None


def layer(name: str) -> tuple[int, int]:
    """Layer and datatype of 'Metal1' or 'Metal1.pin'."""
    key = name if "." in name else f"{name}.drawing"
    for table in (_ihp_layers(), _lyp_layers()):
        if table and key in table:
            return table[key]
    raise KitError(f"unknown layer {name}")


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


# ---------------------------------------------------------------------------
# PCells
# ---------------------------------------------------------------------------

@cache
def pcell_library(name: str = KIT_NAME):
    python = kit_path(name) / "libs.tech/klayout/python"
    for folder in (python / "pycell4klayout-api/source/python", python):
        if not folder.is_dir():
            raise KitError(f"kit PCell folder missing: {folder}")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    import klayout.db as kdb
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = kdb.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("PCell library SG13_dev did not register")
    return library


def activate_pdk():
    """Make the IHP gdsfactory PDK the active one."""
    import gdsfactory as gf

    try:
        import ihp
        ihp.PDK.activate()
    except Exception:
        # gdsfactory reads $PDK, which names another kit for ngspice and the flow
        gf.gpdk.PDK.activate()
    return gf


def _fmt_um(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


_static: dict[tuple, object] = {}


def pcell(kind: str, **params):
    """Static gdsfactory Component of one SG13_dev PCell."""
    gf = activate_pdk()
    library = pcell_library()
    if kind not in library.layout().pcell_names():
        raise KitError(f"SG13_dev has no PCell {kind}")

    values = {key: _fmt_um(v) if isinstance(v, float) else v for key, v in params.items()}
    key = (kind, tuple(sorted(values.items())))
    if key in _static:
        return _static[key]

    layout = gf.kcl.layout
    proxy = layout.create_cell(kind, "SG13_dev", values)
    if proxy is None:
        raise KitError(f"PCell {kind} refused {values}")
    index = layout.convert_cell_to_static(proxy.cell_index())
    layout.delete_cell(proxy.cell_index())
    label = "_".join(f"{k}{v}" for k, v in sorted(values.items()))
    name = re.sub(r"[^A-Za-z0-9_]", "p", f"{kind}_{label}")
    layout.rename_cell(index, name)
    component = gf.Component(base=gf.kcl[index].base)
    component.lock()
    _static[key] = component
    return component
