# ---------------------------------------------------------------------------
# test_char.py    Arcs, corners, netlists, edge figures and Liberty tables
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from delis import cells
from delis.char import corners, engine, liberty, simulate
from delis.char.arcs import arcs, evaluate
from delis.char.measure import Edge, Levels, edge
from delis.char.simulate import CharError

ROOT = Path(__file__).resolve().parent.parent


def cell_like(name, function, ports):
    return cells.Cell(name, function, "row", tuple(ports), "none:none",
                      domains={p["name"]: "VDD" for p in ports})


def port(name, direction="INPUT", use="SIGNAL"):
    return {"name": name, "direction": direction, "use": use}


# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------

def test_and_gate_has_one_arc_per_input_with_the_other_high():
    found = arcs(cells.lookup("iso_and_lv"))
    assert [(a.pin, a.side, a.positive) for a in found] == [("A", (("EN", 1),), True),
                                                            ("EN", (("A", 1),), True)]
    assert found[0].when() == "EN"


def test_inverter_arc_is_negative():
    inverter = cell_like("inv", "!A", [port("A"), port("Y", "OUTPUT")])
    (arc,) = arcs(inverter)
    assert not arc.positive and arc.sense == "negative_unate"


@pytest.mark.parametrize("function", ["A | B", "A &", "(A)"])
def test_unsupported_function_fails(function):
    with pytest.raises(ValueError, match="unsupported"):
        evaluate(function, {"A": 1, "B": 0})


def test_function_reading_no_input_fails():
    with pytest.raises(ValueError, match="not an input"):
        evaluate("A & C", {"A": 1})


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def test_library_names_follow_the_kit():
    table = corners.load()
    assert table["typ"].library == "delis_typ_1p20V_3p30V_25C"
    assert table["slow"].library == "delis_slow_1p08V_3p00V_125C"
    assert table["fast"].library == "delis_fast_1p32V_3p60V_m40C"


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="unknown corner nocorner"):
        corners.lookup(["typ", "nocorner"])


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = "high"\nvddh = 3.3\ntemp = 25\n')
    with pytest.raises(corners.CornerError, match="garbled corner typ"):
        corners.load(path)
    path.write_text('[[corner]\n')
    with pytest.raises(corners.CornerError, match="garbled corner file"):
        corners.load(path)


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def test_port_order_of_the_schematic():
    cell = cells.lookup("ls_up_dcvs_x1")
    assert simulate.subckt_ports(ROOT / "schematics" / "ls_up_dcvs_x1.spice", cell) == \
        ["A", "Y", "VDD", "VDDH", "VSS"]


@pytest.mark.parametrize("text, words", [
    ("* nothing\n", "no .subckt"),
    (".subckt ls_up_dcvs_x1 A Y VDD VDDH VSS\nX1 a b c d sg13_lv_nmos\n", "no .ends"),
    (".subckt ls_up_dcvs_x1 A Y VDD VSS\n.ends\n", "differ"),
])
def test_garbled_netlist_fails(tmp_path, text, words):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(CharError, match=words):
        simulate.subckt_ports(path, cells.lookup("ls_up_dcvs_x1"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="netlist missing"):
        simulate.subckt_ports(tmp_path / "none.spice", cells.lookup("ls_up_dcvs_x1"))


# ---------------------------------------------------------------------------
# Edge figures on made-up waveforms
# ---------------------------------------------------------------------------

def waves(out_end=1.0):
    # input ramps 0 to 1 V from 1 to 2 ns, output 0 to 2 V from 2 to 4 ns
    ns = 1e-9
    time = [k * 0.5 * ns for k in range(13)]
    vin = [min(max(t / ns - 1, 0.0), 1.0) for t in time]
    vout = [min(max((t / ns - 2) / 2, 0.0), 1.0) * 2.0 for t in time]
    vout[-1] = out_end * 2.0
    supply = [-1e-3 if 2 * ns <= t <= 4 * ns else 0.0 for t in time]   # 2 pC delivered
    source = [-2e-6 if 1 * ns <= t <= 2 * ns else 0.0 for t in time]
    return {"time": time, "v(a)": vin, "v(y)": vout, "i(vvdd)": supply, "i(vin)": source}


NAMES = {"in": "v(a)", "out": "v(y)", "source": "i(vin)", "VDD": "i(vvdd)"}
LEVELS = Levels(pin=1.0, out=2.0, supplies={"VDD": 2.0})


def test_edge_figures_by_hand():
    found = edge(waves(), NAMES, LEVELS, 1.0, 6.0, 1.0, True, True, 0.1, 1e-6)
    assert found.delay == pytest.approx(1.5)           # 1.5 ns in, 3.0 ns out
    assert found.slew == pytest.approx(1.2)            # 20% to 80% of a 2 ns ramp
    # 2 pC from 2 V, trapezoid ends add 0.5 ns at half current on each side: 2.5 pC
    supply = 2.0 * 2.5e-12
    assert found.energy == pytest.approx((supply - 1e-6 * 5e-9 - 0.1e-12 * 4.0) * 1e12)
    # 2 uA from 1 to 2 ns, then half of it to 2.5 ns
    assert found.charge == pytest.approx(2.5e-3)


@pytest.mark.parametrize("end, settles", [(0.981, True), (0.979, False)])
def test_output_must_settle_within_two_percent(end, settles):
    if settles:
        edge(waves(end), NAMES, LEVELS, 1.0, 6.0, 1.0, True, True, 0.1, 0.0)
    else:
        with pytest.raises(CharError, match="at the end of"):
            edge(waves(end), NAMES, LEVELS, 1.0, 6.0, 1.0, True, True, 0.1, 0.0)


def test_input_charge_of_the_wrong_sign_fails():
    wrong = waves()
    wrong["i(vin)"] = [-v for v in wrong["i(vin)"]]
    with pytest.raises(CharError, match="not positive"):
        edge(wrong, NAMES, LEVELS, 1.0, 6.0, 1.0, True, True, 0.1, 0.0)


# ---------------------------------------------------------------------------
# Step, window and capacitance choices
# ---------------------------------------------------------------------------

def figure(delay, slew=0.2):
    return Edge(delay=delay, slew=slew, energy=0.0, charge=0.0)


def test_fine_step_just_under_forty_ps():
    assert engine.needs_fine_step(figure(0.0399), 0.010)
    assert not engine.needs_fine_step(figure(0.0401), 0.010)
    assert engine.needs_fine_step(figure(0.1, slew=0.0399), 0.010)
    assert not engine.needs_fine_step(figure(0.0399), 0.001)


def test_window_has_a_floor_and_a_margin():
    assert engine.window_of(0.05, 0.02) == pytest.approx(engine.LEAST_WINDOW_NS)
    assert engine.window_of(2.0, 1.0) == pytest.approx(2.6)      # 1 + 1.5 * 1 + 0.1


def test_pin_capacitance_keeps_the_greater_of_two_arcs_in_either_order():
    result = engine.ArcResult(arcs(cells.lookup("ls_up_dcvs_x1"))[0], (0.1, 0.2, 0.3), (0.01,))
    result.rise = [[Edge(0, 0, 0, 0.012)]] * 3
    result.fall = [[Edge(0, 0, 0, 0.024)]] * 3
    assert engine.pin_capacitance(result, 1.2, None) == pytest.approx((0.01, 0.02))
    assert engine.pin_capacitance(result, 1.2, (0.03, 0.01)) == pytest.approx((0.03, 0.02))
    assert engine.pin_capacitance(result, 1.2, (0.005, 0.04)) == pytest.approx((0.01, 0.04))


# ---------------------------------------------------------------------------
# Liberty tables
# ---------------------------------------------------------------------------

def test_bilinear_at_and_between_points():
    rows = [[1.0, 2.0], [3.0, 5.0]]
    assert liberty.bilinear([0.0, 1.0], [0.0, 1.0], rows, 1.0, 0.0) == pytest.approx(3.0)
    assert liberty.bilinear([0.0, 1.0], [0.0, 1.0], rows, 0.5, 0.5) == pytest.approx(2.75)


def test_committed_liberty_holds_every_cell():
    for corner in ("typ", "slow"):
        path = ROOT / "lib" / f"{corners.load()[corner].library}.lib"
        assert sorted(liberty.cells_in(path)) == sorted(cells.CELLS)


LIB = """library (test) {
  cell (gate) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "1.0, 2.0", \\
            "3.0, 4.0" \\
          );
        }
        cell_fall (t) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "%s, 1.0", \\
            "1.0, 1.0" \\
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "%s, 0.5", \\
            "0.5, 0.5" \\
          );
        }
        cell_fall (t) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "%s, 0.5", \\
            "0.5, 0.5" \\
          );
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("first, second", [(1.5, 0.9), (0.9, 1.5)])
def test_specify_delay_is_the_slower_of_two_arcs_in_either_order(tmp_path, first, second):
    path = tmp_path / "test.lib"
    path.write_text(LIB % (first, 0.5, second))
    rise, fall = liberty.arc_delays(path, "gate", 0.1, 0.01)["A"]
    assert rise == pytest.approx(1.0)
    assert fall == pytest.approx(max(first, second))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIB % ("x1.0", 0.5, 0.5))
    with pytest.raises(ValueError, match="garbled table"):
        liberty.arc_delays(path, "gate", 0.1, 0.01)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        liberty.cells_in(tmp_path / "none.lib")
    (tmp_path / "bad.lib").write_text("cell (x) {\n")
    with pytest.raises(ValueError, match="no library group"):
        liberty.cells_in(tmp_path / "bad.lib")


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def leakage_values(y_high=3.3):
    # A low in state 0, high in state 1; 2 nA from VDDH, 1 nA from VDD, 0.1 nA into A
    values = {"i(vvdd_0)": -1e-9, "i(vvddh_0)": -2e-9, "i(va_0)": 0.0, "v(y_0)": 0.0,
              "i(vvdd_1)": -1e-9, "i(vvddh_1)": -2e-9, "i(va_1)": -0.1e-9, "v(y_1)": y_high}
    return values


def test_leakage_power_by_hand():
    cell = cells.lookup("ls_up_dcvs_x1")
    corner = corners.lookup(["typ"])[0]
    found = engine.leakage_power(leakage_values(), cell, corner, [{"A": 0}, {"A": 1}])
    assert found[(("A", 0),)] == pytest.approx(1.2e-9 + 6.6e-9)
    assert found[(("A", 1),)] == pytest.approx(1.2e-9 + 6.6e-9 + 0.12e-9)


@pytest.mark.parametrize("y_high, fails", [(3.3 * 0.901, False), (3.3 * 0.899, True)])
def test_leakage_state_just_inside_and_past_ten_percent(y_high, fails):
    cell = cells.lookup("ls_up_dcvs_x1")
    corner = corners.lookup(["typ"])[0]
    if fails:
        with pytest.raises(CharError, match="expected 3.300 V"):
            engine.leakage_power(leakage_values(y_high), cell, corner, [{"A": 0}, {"A": 1}])
    else:
        engine.leakage_power(leakage_values(y_high), cell, corner, [{"A": 0}, {"A": 1}])


def test_leakage_with_a_missing_current_fails():
    values = leakage_values()
    del values["i(vvddh_1)"]
    with pytest.raises(CharError, match="not printed"):
        engine.leakage_power(values, cells.lookup("ls_up_dcvs_x1"), corners.lookup(["typ"])[0],
                             [{"A": 0}, {"A": 1}])
