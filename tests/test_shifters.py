# ---------------------------------------------------------------------------
# test_shifters.py    Latch nodes of the up-shifter schematics
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from delis import kit
from delis.analysis import waveform
from delis.char import corners
from delis.char.simulate import run

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "schematics"


def latch_run(folder: Path, cell: str) -> dict:
    corner = corners.load()["typ"]
    models = kit.kit_file("libs.tech/ngspice/models/cornerMOSlv.lib").parent
    deck = "\n".join([
        f"{cell} latch nodes over two cycles",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".include {SCHEMATICS / 'ist_hv.spice'}",
        f".include {SCHEMATICS / f'{cell}.spice'}",
        ".option method=gear reltol=1e-4",
        f"VVDD vdd 0 {corner.vdd:g}",
        f"VVDDH vddh 0 {corner.vddh:g}",
        f"VA a 0 PULSE(0 {corner.vdd:g} 5n 50p 50p 4.95n 10n)",
        f"XDUT a y vdd vddh 0 {cell}",
        "CLOAD y 0 10f",
        ".control",
        "set wr_singlescale",
        "tran 20p 20n",
        "wrdata nodes.txt v(a) v(y) v(xdut.e) v(xdut.f) i(vvddh)",
        ".endc",
        ".end",
        "",
    ])
    run(folder, deck)
    waves = waveform.read_wrdata(folder / "nodes.txt", ["a", "y", "e", "f", "supply"])
    waves["vddh"] = corner.vddh
    return waves


@pytest.fixture(scope="module")
def buffered(tmp_path_factory):
    return latch_run(tmp_path_factory.mktemp("latch"), "ls_up_ist_x1")


def settled(waves, name, start_ns, stop_ns):
    values = [v for t, v in zip(waves["time"], waves[name]) if start_ns * 1e-9 <= t <= stop_ns * 1e-9]
    return min(values), max(values)


def test_buffered_latch_reaches_both_levels_of_e_and_f(buffered):
    vddh = buffered["vddh"]
    for name in ("e", "f"):
        low, high = settled(buffered, name, 5, 20)
        assert high > 0.95 * vddh, name
        assert low < 0.5 * vddh, name


def test_buffered_shifter_follows_a_and_settles(buffered):
    vddh = buffered["vddh"]
    # A high from 5 ns to 10 ns, low from 10 ns to 15 ns
    assert waveform.value_at(buffered["time"], buffered["y"], 9.5e-9) > 0.9 * vddh
    assert waveform.value_at(buffered["time"], buffered["y"], 14.5e-9) < 0.1 * vddh
    # no static current once settled (a latch that fights itself draws about 0.47 mA)
    current = abs(waveform.value_at(buffered["time"], buffered["supply"], 14.5e-9))
    assert current < 1e-6
