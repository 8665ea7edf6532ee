# ---------------------------------------------------------------------------
# test_cli.py    delis build: views, and refusals that write nothing
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def delis(*args, env=None):
    environment = dict(os.environ if env is None else env)
    return subprocess.run([sys.executable, "-m", "delis.cli", *args], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=600)


def refused(result, out: Path, words: str):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert words in lines[0]
    assert not out.exists() or not any(out.iterdir())
    assert not list(out.parent.glob(".delis-build-*"))


def test_unknown_cell(tmp_path):
    out = tmp_path / "views"
    refused(delis("build", "ls_up_nothing_x1", "--out", str(out)), out, "unknown cell ls_up_nothing_x1")


def test_unknown_among_known(tmp_path):
    out = tmp_path / "views"
    refused(delis("build", "iso_and_lv", "nocell", "--out", str(out)), out, "unknown cell nocell")


def test_missing_kit(tmp_path):
    out = tmp_path / "views"
    refused(delis("build", "iso_and_lv", "--out", str(out), "--kit", "nokit"), out, "kit nokit not found")


def test_missing_pdk_root(tmp_path):
    out = tmp_path / "views"
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    refused(delis("build", "iso_and_lv", "--out", str(out), env=env), out, "PDK_ROOT is not set")


def test_pdk_root_elsewhere(tmp_path):
    out = tmp_path / "views"
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nowhere"))
    refused(delis("build", "iso_and_lv", "--out", str(out), env=env), out, "not found under PDK_ROOT")


# ---------------------------------------------------------------------------
# delis char refusals
# ---------------------------------------------------------------------------

def char_refused(result, out: Path, words: str):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert words in lines[0]
    assert not out.exists() or not list(out.glob("*.lib"))
    assert not out.exists() or not list(out.glob(".delis-char-*"))


def netlist_folder(tmp_path, text):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "iso_and_lv.spice").write_text(text)
    return str(folder / "{cell}.spice")


def test_char_unknown_corner(tmp_path):
    out = tmp_path / "lib"
    result = delis("char", "iso_and_lv", "--corner", "typ", "--corner", "nocorner", "--out", str(out))
    char_refused(result, out, "unknown corner nocorner")


def test_char_unknown_cell(tmp_path):
    out = tmp_path / "lib"
    char_refused(delis("char", "nocell", "--corner", "typ", "--out", str(out)), out, "unknown cell nocell")


def test_char_missing_netlist(tmp_path):
    out = tmp_path / "lib"
    result = delis("char", "iso_and_lv", "--corner", "typ", "--out", str(out),
                   "--netlist", str(tmp_path / "none" / "{cell}.spice"))
    char_refused(result, out, "extracted netlist missing")


def test_char_garbled_netlist(tmp_path):
    out = tmp_path / "lib"
    pattern = netlist_folder(tmp_path, ".subckt iso_and_lv A EN Y VDD\n.ends\n")
    result = delis("char", "iso_and_lv", "--corner", "typ", "--out", str(out), "--netlist", pattern)
    char_refused(result, out, "garbled netlist")


def test_char_failing_ngspice_run(tmp_path):
    out = tmp_path / "lib"
    # a device with no model: ngspice stops at the first deck
    pattern = netlist_folder(tmp_path, ".subckt iso_and_lv A EN Y VDD VSS\n"
                                       "XM1 Y A VSS VSS sg13_no_such_model w=1u l=0.13u\n.ends\n")
    result = delis("char", "iso_and_lv", "--corner", "typ", "--out", str(out), "--netlist", pattern,
                   "--runs", str(tmp_path / "runs"), "-j", "1")
    char_refused(result, out, "ngspice failed")


def test_unbuilt_command_refuses():
    result = delis("bank")
    assert result.returncode != 0
    assert "not built yet" in result.stderr


def test_build_writes_every_view(tmp_path):
    out = tmp_path / "views"
    result = delis("build", "iso_and_lv", "--out", str(out))
    assert result.returncode == 0, result.stderr
    for view, suffix in (("gds", "gds"), ("cdl", "cdl"), ("lef", "lef"), ("verilog", "v")):
        assert (out / view / f"iso_and_lv.{suffix}").stat().st_size > 0
    assert not list(tmp_path.glob(".delis-build-*"))


def test_python_api():
    from delis import cells

    shifter = cells.ls_up_dcvs(drive=1)
    gate = cells.iso_and_lv()
    trigger = cells.ist_hv()
    assert shifter.name == "ls_up_dcvs_x1"
    assert gate.name == "iso_and_lv"
    assert trigger.name == "ist_hv"
    assert shifter.dbbox().width() == pytest.approx(80.0)
    assert sorted(port.name for port in trigger.ports) == ["A", "VDDH", "VSS", "Y"]
    buffered = cells.ls_up_ist(drive=1)
    assert buffered.name == "ls_up_ist_x1"
    assert buffered.dbbox().width() == pytest.approx(80.0)
    with pytest.raises(ValueError, match="x4 drive of ls_up_ist comes with release 2"):
        cells.ls_up_ist(drive=4)
    with pytest.raises(ValueError, match="no drive 3"):
        cells.ls_up_dcvs(drive=3)
