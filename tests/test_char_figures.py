# ---------------------------------------------------------------------------
# test_char_figures.py    Energy and pin capacitance against second runs
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from delis import cells, kit
from delis.analysis.measure import figures
from delis.char import corners, engine, simulate
from delis.char.arcs import arcs
from delis.char.simulate import Timing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
NETLIST = ROOT / "schematics" / "ls_up_dcvs_x1.spice"
SLEW, LOAD = 0.04, 0.010
VDD, VDDH = 1.2, 3.3


def models() -> Path:
    return kit.kit_file("libs.tech/ngspice/models/cornerMOSlv.lib").parent


def ngspice(folder: Path, deck: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    env = kit.spice_env()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def fill(name: str, **values) -> str:
    text = (CASES / name).read_text()
    values.setdefault("MODELS", str(models()))
    values.setdefault("NETLIST", str(NETLIST))
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    assert "@" not in text
    return text


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    """delis char's figures of both edges at 40 ps and 10 fF, typ, on the schematic."""
    folder = tmp_path_factory.mktemp("char_point")
    cell = cells.lookup("ls_up_dcvs_x1")
    corner = corners.lookup(["typ"])[0]
    order = tuple(simulate.subckt_ports(NETLIST, cell))
    leakage = engine.leakage(cell, corner, NETLIST, list(order), folder / "leakage")
    arc = arcs(cell)[0]
    found = {}
    for rising in (True, False):
        timing = Timing(SLEW, LOAD, 4.0, 0.08, rising)
        job = engine.Job(cell, arc, corner, NETLIST, order, timing, folder / engine.EDGES[rising])
        found[rising] = engine.measure_run(job, engine.simulate_arc(job), leakage)
    return found, leakage


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_energy_of_each_edge_against_meas(point, rising, tmp_path):
    found, leakage = point
    before, after = (0, VDD) if rising else (VDD, 0)
    c_level, d_level = (VDDH, 0) if rising else (0, VDDH)
    log = ngspice(tmp_path, fill("energy_edge.sp", BEFORE=before, AFTER=after, C=c_level, D=d_level))
    values = figures(log)
    assert abs(values["y_end"] - (VDDH if rising else 0)) < 0.05 * VDDH

    # internal energy by hand: supply energy, less leakage over the window,
    # less C V^2 on the edge where VDDH charges the load
    supply = -(VDD * values["q_vdd"] + VDDH * values["q_vddh"])
    leak = (leakage[(("A", 0),)] + leakage[(("A", 1),)]) / 2 * 4.0e-9
    load = LOAD * 1e-12 * VDDH ** 2 if rising else 0.0
    by_hand = (supply - leak - load) * 1e12
    assert found[rising].energy == pytest.approx(by_hand, rel=0.03)


def test_edges_are_not_swapped(point):
    # the load's C V^2 (0.109 pJ here) leaves the rising edge only
    found, _ = point
    assert abs(found[True].energy - found[False].energy) > 0.05


# ---------------------------------------------------------------------------
# Pin capacitance
# ---------------------------------------------------------------------------

def test_pin_capacitance_against_small_signal_sweep(point, tmp_path):
    found, _ = point
    log = ngspice(tmp_path, fill("input_capacitance.sp"))
    points = [float(v) for v in re.findall(r"^point \d+ cin = (\S+)$", log, re.M)]
    assert len(points) == 25
    quasi_static = (sum(points) - (points[0] + points[-1]) / 2) / (len(points) - 1) * 1e12
    charge_over_swing = found[True].charge / VDD
    # 13.2 fF by transient charge against 12.5 fF quasi-static on the schematic
    assert charge_over_swing == pytest.approx(quasi_static, rel=0.15)
    assert found[False].charge / VDD == pytest.approx(quasi_static, rel=0.15)
