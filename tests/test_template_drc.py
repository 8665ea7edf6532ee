# ---------------------------------------------------------------------------
# test_template_drc.py    Cases of rules/template.drc
# ---------------------------------------------------------------------------

# KLayout takes about four seconds to start, so one module fixture runs every
# case through tests/cases/template_cases.rb, two KLayout processes in all, and
# each test reads its own run. One test runs the deck from the command line.

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from cases import well_cases  # noqa: E402

DECK = ROOT / "rules" / "template.drc"
DRIVER = ROOT / "tests" / "cases" / "template_cases.rb"
KLAYOUT = os.environ.get("KLAYOUT") or shutil.which("klayout") or "klayout"

RULES = ["NW.b1", "NBL.c", "NBL.d", "WELL.tie_none", "WELL.tie_multiple", "LABEL.none"]

# case name -> violation classes that must be reported (all others must not)
EXPECT: dict[str, set[str]] = {
    # NW.b1: no nBuLay drawn, so only NW.b1 can decide
    "nw_b1_fail": {"NW.b1"},            # VDD/VDDH NWell gap 1.79 um
    "nw_b1_pass": set(),                # 1.81 um
    "nw_b1_trial_1p44": {"NW.b1"},      # the 1.44 um gap that passed sign-off
    # NBL.c: nBuLay = NWell on both wells; gap ~3.2 is above NW.b1 and NBL.d
    "nbl_c_fail": {"NBL.c"},            # 3.19 um
    "nbl_c_pass": set(),                # 3.21 um
    # NBL.d: nBuLay on the VDDH well only; gap ~2.2 is above NW.b1, and
    # NBL.c needs two nBuLay regions
    "nbl_d_fail": {"NBL.d"},            # 2.19 um
    "nbl_d_pass": set(),                # 2.21 um
    # same supply, closer than any of the limits: not this deck's business
    "same_supply": set(),               # two VDD wells 1.0 um apart
    "same_supply_nbl": set(),           # two VDDH wells with nBuLay 1.0 um apart
    # rule 4: ties
    "untied_well": {"WELL.tie_none"},           # bare NWell, no tie, no label
    "tied_unlabelled_well": {"WELL.tie_none"},  # tie to unlabelled Metal1
    "signal_only_tie": {"WELL.tie_none"},       # tie reaches only a Metal2 signal label
    "no_labels": {"WELL.tie_none", "LABEL.none"},
    "empty_cell": {"LABEL.none"},
    "two_supplies": {"WELL.tie_multiple"},      # one tie reaches VDD and VDDH
    # hierarchy: wells and taps in a child cell, labels in the top cell
    "hier_fail": {"NW.b1"},
    "hier_pass": set(),
    # ntap1 PCell geometry (NWell and nBuLay 0.24 um around Activ, no nSD)
    "ntap1_like_pass": set(),
    "ntap1_like_trial_1p44": {"NW.b1", "NBL.c", "NBL.d"},
    # tie through a salicided butted tap; none under SalBlock
    "butted_tap": set(),
    "butted_tap_salblock": {"WELL.tie_none"},
}


@dataclass
class Run:
    rc: int
    out: str
    report: Path
    counts: dict  # rule -> count from stdout

    @property
    def reported(self) -> set[str]:
        return {r for r, n in self.counts.items() if n > 0}


def _counts(out: str) -> dict:
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\S+): (\d+) violations?$", out, re.M)}


def _run(gds: Path | str, report: Path, topcell: str = "") -> Run:
    """The deck from the command line, as make check-template runs it."""
    cmd = [KLAYOUT, "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}"]
    if topcell:
        cmd += ["-rd", f"topcell={topcell}"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    return Run(p.returncode, out, report, _counts(out))


def _run_all(jobs: dict, folder: Path) -> dict[str, Run]:
    """Every case through the driver, the jobs split over two KLayout processes."""
    names = list(jobs)
    halves = [names[0::2], names[1::2]]

    def batch(number, chunk):
        table = folder / f"jobs_{number}.tsv"
        table.write_text("".join(f"{name}\t{jobs[name][0]}\t{jobs[name][1]}\t{jobs[name][2]}\n"
                                 for name in chunk))
        cmd = [KLAYOUT, "-b", "-r", str(DRIVER), "-rd", f"deck={DECK}", "-rd", f"jobs={table}"]
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
        assert p.returncode == 0, p.stdout + p.stderr

    with ThreadPoolExecutor(max_workers=2) as ex:
        list(ex.map(batch, range(2), halves))

    runs = {}
    for name, (_, report, _) in jobs.items():
        out = Path(f"{report}.out").read_text()
        code = int(Path(f"{report}.rc").read_text())
        runs[name] = Run(code, out, report, _counts(out))
    return runs


def _rdb_counts(path: Path) -> dict:
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    db.load(str(path))
    return {c.name(): c.num_items() for c in db.each_category()}


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict[str, Run]:
    d = tmp_path_factory.mktemp("template_drc")
    jobs = {}
    for name in EXPECT:
        gds = well_cases.write_case(name, d)
        jobs[name] = (gds, d / f"{name}.lyrdb", "")
    # inputs that must make the check fail to run
    garbled = d / "garbled.gds"
    garbled.write_bytes(b"this is not a GDS file\n" * 20)
    truncated = d / "truncated.gds"
    truncated.write_bytes(well_cases.write_case("nw_b1_pass", d / "t").read_bytes()[:150])
    two_tops = well_cases.write_case("two_top_cells", d)
    ok = well_cases.write_case("nw_b1_pass", d / "ok")
    jobs["missing_input"] = (d / "does_not_exist.gds", d / "missing.lyrdb", "")
    jobs["garbled_input"] = (garbled, d / "garbled.lyrdb", "")
    jobs["truncated_input"] = (truncated, d / "truncated.lyrdb", "")
    jobs["two_top_cells_no_topcell"] = (two_tops, d / "two_tops.lyrdb", "")
    jobs["two_top_cells_with_topcell"] = (two_tops, d / "two_tops_ok.lyrdb", "TOP")
    jobs["absent_topcell"] = (ok, d / "absent_top.lyrdb", "NO_SUCH_CELL")
    jobs["given_topcell"] = (ok, d / "given_top.lyrdb", "TOP")
    runs = _run_all(jobs, d)
    # the command line, for a violation and for an input that can't be read
    runs["command_line_fail"] = _run(jobs["nw_b1_fail"][0], d / "command_line_fail.lyrdb")
    runs["command_line_missing"] = _run(d / "does_not_exist.gds", d / "command_line_missing.lyrdb")
    return runs


@pytest.mark.parametrize("name", list(EXPECT))
def test_case(runs, name):
    r = runs[name]
    expected = EXPECT[name]
    assert set(r.counts) == set(RULES), f"not one line per rule:\n{r.out}"
    assert r.reported == expected, r.out
    assert r.rc == (1 if expected else 0), r.out
    assert ("RESULT: FAIL" if expected else "RESULT: PASS") in r.out
    # the report database holds the same counts as the printed lines
    assert r.report.is_file(), r.out
    rdb_counts = _rdb_counts(r.report)
    assert {k: rdb_counts.get(k, 0) for k in RULES} == r.counts


@pytest.mark.parametrize(
    "name",
    ["missing_input", "garbled_input", "truncated_input", "two_top_cells_no_topcell", "absent_topcell"],
)
def test_cannot_run_fails(runs, name):
    r = runs[name]
    assert r.rc != 0, r.out
    assert r.rc == 2, r.out
    assert "RESULT: ERROR" in r.out
    assert "RESULT: PASS" not in r.out
    assert not r.counts, r.out  # no rule lines: nothing was checked


@pytest.mark.parametrize("name", ["two_top_cells_with_topcell", "given_topcell"])
def test_topcell_given(runs, name):
    r = runs[name]
    assert r.rc == 0, r.out
    assert "RESULT: PASS" in r.out


def test_nw_b1_reports_distance_and_supplies(runs):
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    db.load(str(runs["nw_b1_fail"].report))
    # (category_by_path would split the name at the dot)
    cat = next(c for c in db.each_category() if c.name() == "NW.b1")
    texts = [str(v) for it in db.each_item_per_category(cat.rdb_id()) for v in it.each_value()]
    assert any("1.790 um" in t and "VDD" in t and "VDDH" in t for t in texts), texts


def test_rule_values_named_at_top():
    """The three limits appear once, as named constants, with the kit values."""
    src = DECK.read_text()
    for name, value in (("NW_b1", "1.80"), ("NBL_c", "3.20"), ("NBL_d", "2.20")):
        assert len(re.findall(rf"^{name}\s*=\s*{re.escape(value)}\b", src, re.M)) == 1


@pytest.mark.parametrize("name, case", [("command_line_fail", "nw_b1_fail"),
                                        ("command_line_missing", "missing_input")])
def test_command_line_run_matches_the_driver(runs, name, case):
    direct, driven = runs[name], runs[case]
    assert direct.rc == driven.rc
    assert direct.counts == driven.counts
    assert direct.out.replace(str(direct.report), "REPORT").splitlines()[-1] == \
        driven.out.replace(str(driven.report), "REPORT").splitlines()[-1]
