# ---------------------------------------------------------------------------
# test_datasheet.py    Datasheet figures, toggle search and kit netlist
# ---------------------------------------------------------------------------

import importlib.util
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from delis import kit
from delis.analysis import datasheet as sheet
from delis.analysis.measure import figures

ROOT = Path(__file__).resolve().parent.parent


def runner():
    spec = importlib.util.spec_from_file_location("datasheet_run", ROOT / "benches" / "datasheet" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sample(points, step=1e-12):
    """Piecewise-linear waveform through (time, value) points, sampled every step."""
    times, values = [], []
    count = round(points[-1][0] / step)
    for index in range(count + 1):
        t = index * step
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        times.append(t)
    return times, values


# ---------------------------------------------------------------------------
# Edges by hand
# ---------------------------------------------------------------------------

# A rises over 1.0 to 1.1 ns and falls over 6.0 to 6.1 ns, in a 10 ns cycle from 1 ns.
# Y rises over 1.3 to 1.5 ns (50% at 1.40 ns, 20% to 80% in 120 ps) and falls over
# 6.5 to 6.9 ns (50% at 6.70 ns, 80% to 20% in 240 ps).
INPUT = [(0, 0), (1.0e-9, 0), (1.1e-9, 1.2), (6.0e-9, 1.2), (6.1e-9, 0), (11.2e-9, 0)]
OUTPUT = [(0, 0), (1.3e-9, 0), (1.5e-9, 3.3), (6.5e-9, 3.3), (6.9e-9, 0), (11.2e-9, 0)]


def test_edges_by_hand():
    times, vin = sample(INPUT)
    _, vout = sample(OUTPUT)
    rise, fall = sheet.cycle_edges(times, vin, vout, 1.2, 3.3, 1.0e-9, 10e-9, 1)
    assert rise.rising and not fall.rising
    assert rise.delay == pytest.approx(350e-12, abs=0.01e-12)
    assert rise.slew == pytest.approx(120e-12, abs=0.01e-12)
    assert fall.delay == pytest.approx(650e-12, abs=0.01e-12)
    assert fall.slew == pytest.approx(240e-12, abs=0.01e-12)


def test_output_that_never_moves_fails():
    times, vin = sample(INPUT)
    with pytest.raises(sheet.BenchError, match="no rising output edge"):
        sheet.cycle_edges(times, vin, [0.0] * len(times), 1.2, 3.3, 1.0e-9, 10e-9, 1)


def test_output_edge_short_of_80_percent_fails():
    times, vin = sample(INPUT)
    short = [(t, v * 0.79) for t, v in OUTPUT]
    _, vout = sample(short)
    with pytest.raises(sheet.BenchError, match="20% to 80%"):
        sheet.cycle_edges(times, vin, vout, 1.2, 3.3, 1.0e-9, 10e-9, 1)


def test_cycle_past_the_waveform_fails():
    times, vin = sample(INPUT)
    _, vout = sample(OUTPUT)
    with pytest.raises(sheet.BenchError, match="outside the waveform"):
        sheet.cycle_edges(times, vin, vout, 1.2, 3.3, 1.0e-9, 10e-9, 2)


# ---------------------------------------------------------------------------
# Worst, least and mismatch
# ---------------------------------------------------------------------------

def test_greatest_and_least_in_either_order():
    assert sheet.greatest([412.0, 418.0]) == 418.0
    assert sheet.greatest([418.0, 412.0]) == 418.0
    assert sheet.least([412.0, 418.0]) == 412.0
    assert sheet.least([418.0, 412.0]) == 412.0


@pytest.mark.parametrize("values", [[float("nan"), 2.0], [2.0, float("nan")], [None, 2.0], [2.0, None],
                                    ["2.0", 1.0], []])
def test_incomplete_set_fails(values):
    with pytest.raises(sheet.BenchError):
        sheet.greatest(values)
    with pytest.raises(sheet.BenchError):
        sheet.least(values)


def test_mismatch_in_either_order():
    assert sheet.mismatch(548.0, 634.0) == pytest.approx(86.0)
    assert sheet.mismatch(634.0, 548.0) == pytest.approx(86.0)
    with pytest.raises(sheet.BenchError):
        sheet.mismatch(None, 634.0)
    with pytest.raises(sheet.BenchError):
        sheet.mismatch(548.0, float("nan"))


# ---------------------------------------------------------------------------
# Energy by hand
# ---------------------------------------------------------------------------

# 1 mA drawn for 1 ns with 1 ps edges is 1 pC, so 3.3 pJ from 3.3 V
PULSE_TIMES = [0.0, 1e-9, 1.001e-9, 2e-9, 2.001e-9, 4e-9]
PULSE_CURRENT = [0.0, 0.0, -1e-3, -1e-3, 0.0, 0.0]


def test_supply_energy_by_hand():
    assert sheet.supply_energy(PULSE_TIMES, PULSE_CURRENT, 3.3, 0.5e-9, 3e-9) == pytest.approx(3.3e-12)
    half = 3.3 * 1e-3 * (2e-9 - 1.5e-9)
    assert sheet.supply_energy(PULSE_TIMES, PULSE_CURRENT, 3.3, 1.5e-9, 3e-9) == pytest.approx(half)


def test_current_into_a_supply_counts_negative():
    current = [-value for value in PULSE_CURRENT]
    assert sheet.supply_energy(PULSE_TIMES, current, 1.2, 0.0, 4e-9) == pytest.approx(-1.2e-12)


def test_energy_total_and_its_gaps():
    assert sheet.energy_total({"vdd": 18e-15, "vddh": 778e-15}) == pytest.approx(796e-15)
    with pytest.raises(sheet.BenchError):
        sheet.energy_total({"vdd": 18e-15, "vddh": None})
    with pytest.raises(sheet.BenchError):
        sheet.supply_energy(PULSE_TIMES, PULSE_CURRENT, 3.3, 0.5e-9, 5e-9)
    with pytest.raises(sheet.BenchError):
        sheet.supply_energy(PULSE_TIMES, PULSE_CURRENT, 0.0, 0.5e-9, 3e-9)


# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("high, low, passes", [
    (2.9701, 0.0, True), (2.9699, 0.0, False),
    (3.3, 0.3299, True), (3.3, 0.3301, False),
])
def test_rails_just_past_the_limit(high, low, passes):
    assert sheet.reaches_rails([(0.0, 3.3), (low, high), (0.0, 3.3)], 3.3) is passes


def test_one_short_cycle_fails_in_either_position():
    assert not sheet.reaches_rails([(0.0, 3.3), (0.0, 2.5)], 3.3)
    assert not sheet.reaches_rails([(0.0, 2.5), (0.0, 3.3)], 3.3)
    with pytest.raises(sheet.BenchError):
        sheet.reaches_rails([], 3.3)


def test_rail_levels_per_cycle():
    times, vout = sample(OUTPUT)
    levels = sheet.rail_levels(times, vout, 1.0e-9, 5e-9, 2)
    assert levels[0] == pytest.approx((0.0, 3.3))
    assert levels[1] == pytest.approx((0.0, 3.3))
    with pytest.raises(sheet.BenchError, match="outside the waveform"):
        sheet.rail_levels(times, vout, 1.0e-9, 5e-9, 3)


# ---------------------------------------------------------------------------
# Toggle search
# ---------------------------------------------------------------------------

def test_search_closes_on_the_limit():
    calls = []

    def passes(rate):
        calls.append(rate)
        return rate <= 786e6

    result = sheet.toggle_search(passes, 100e6, 5e9, 8)
    assert len(calls) == 10
    assert 786e6 / 1.016 < result.rate <= 786e6
    assert not result.above
    assert result.text() == f"{math.floor(result.rate / 1e6)} MHz"


def test_search_just_past_the_lowest_rate():
    failing = sheet.toggle_search(lambda rate: rate < 99.9e6, 100e6, 5e9, 8)
    assert failing.rate is None
    assert failing.text() == "fails at 100 MHz"
    assert len(failing.trials) == 1
    passing = sheet.toggle_search(lambda rate: rate < 100.1e6, 100e6, 5e9, 8)
    assert passing.rate == pytest.approx(100e6)


def test_search_past_the_highest_rate():
    result = sheet.toggle_search(lambda rate: True, 100e6, 5e9, 8)
    assert result.above and result.rate == 5e9
    assert result.text() == "above 5000 MHz"


def test_undecided_trial_fails():
    with pytest.raises(sheet.BenchError):
        sheet.toggle_search(lambda rate: None, 100e6, 5e9, 8)

    def broken(rate):
        raise sheet.BenchError("ngspice failed")

    with pytest.raises(sheet.BenchError, match="ngspice failed"):
        sheet.toggle_search(broken, 100e6, 5e9, 8)
    with pytest.raises(sheet.BenchError):
        sheet.toggle_search(lambda rate: True, 5e9, 100e6, 8)


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

GOOD = " time  v(a)  v(y)\n 0.0e+00 0.0 0.0\n 1.0e-12 0.5 0.1\n 2.0e-12 1.2 0.2\n"


def test_waveform_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(GOOD)
    wave = sheet.read_waveform(path)
    assert wave["time"] == [0.0, 1e-12, 2e-12]
    assert wave["v(y)"] == [0.0, 0.1, 0.2]


@pytest.mark.parametrize("text", [
    GOOD.replace("0.5", "O.5"),
    GOOD.replace(" 0.1\n", "\n"),
    GOOD.replace(" time  v(a)  v(y)\n", ""),
    GOOD.replace("2.0e-12", "0.5e-12"),
    GOOD.replace("0.2\n", "nan\n"),
    " time  v(a)  v(y)\n 0.0e+00 0.0 0.0\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(sheet.BenchError):
        sheet.read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(sheet.BenchError, match="missing"):
        sheet.read_waveform(tmp_path / "wave.txt")


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

LEAK_PRINT = """i(vvdd01) = -1.796e-10
i(vvddh01) = -8.57e-11
i(vvdd11) = -7.23e-11
i(vvddh11) = -8.58e-11
v(y01) = 1.2e-09
v(y11) = 3.3
"""


def test_leakage_per_state_and_supply():
    run = runner()
    result = run.leak_figures(LEAK_PRINT, "typ", run.CELLS["ls_up_dcvs_x1"])
    assert result["leak_01_vdd_pa"] == pytest.approx(179.6)
    assert result["leak_11_vddh_pa"] == pytest.approx(85.8)


@pytest.mark.parametrize("change", [("i(vvddh11) = -8.58e-11\n", ""), ("v(y11) = 3.3", "v(y11) = 1.7"),
                                    ("v(y01) = 1.2e-09", "v(y01) = 0.3301"),
                                    ("i(vvdd01) = -1.796e-10", "i(vvdd01) = failed")])
def test_leakage_gap_or_false_state_fails(change):
    run = runner()
    with pytest.raises(sheet.BenchError):
        run.leak_figures(LEAK_PRINT.replace(*change), "typ", run.CELLS["ls_up_dcvs_x1"])


def test_settled_level_just_past_the_limit():
    assert sheet.settled_level({"v(y)": 2.9701}, "y", True, 3.3) == 2.9701
    with pytest.raises(sheet.BenchError):
        sheet.settled_level({"v(y)": 2.9699}, "y", True, 3.3)


# ---------------------------------------------------------------------------
# Kit CDL
# ---------------------------------------------------------------------------

# made here in the kit's CDL form, not taken from the kit
CDL = """\
.SUBCKT shifter i iovdd o vdd vss
*.PININFO i:I o:O iovdd:B vdd:B vss:B
MN0 n1 i vss sub! sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
MP0 n1 i vdd vdd sg13_lv_pmos m=1 w=4.75u
+ l=130.00n ng=1
MN1 o n1 vss sub! sg13_hv_nmos m=1 w=1.9u l=450.00n ng=1
XR0 vss sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n
.ENDS
"""


def test_cdl_devices_become_calls():
    netlist = runner().cdl_subckt(CDL, "shifter")
    assert netlist.splitlines() == [
        ".subckt shifter i iovdd o vdd vss",
        "XMN0 n1 i vss vss sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1",
        "XMP0 n1 i vdd vdd sg13_lv_pmos m=1 w=4.75u l=130.00n ng=1",
        "XMN1 o n1 vss vss sg13_hv_nmos m=1 w=1.9u l=450.00n ng=1",
        ".ends shifter",
    ]


@pytest.mark.parametrize("old, new, message", [
    ("sg13_hv_nmos", "sg13_hv_nfet", "unknown device"),
    ("w=1.9u", "w 1.9u", "garbled"),
    ("/ ptap1", "/ rppd", "not handled"),
    ("XR0 vss", "XR1 vdd sub! / ptap1 r=1\nXR0 vss", "tied to"),
    ("XR0 vss sub! / ptap1 r=207.099 A=912.025f Perim=3.82u w=955n l=955n\n", "", "tied to"),
    ("w=4.75u\n+", "w=4.75u\n", "not handled"),
    (".ENDS", "", "no .ENDS"),
])
def test_garbled_cdl_fails(old, new, message):
    with pytest.raises(sheet.BenchError, match=message):
        runner().cdl_subckt(CDL.replace(old, new), "shifter")


def test_cdl_without_the_cell_fails():
    with pytest.raises(sheet.BenchError, match="not found"):
        runner().cdl_subckt(CDL, "sg13g2_LevelUp")


# ---------------------------------------------------------------------------
# ngspice against a second run and against a hand figure
# ---------------------------------------------------------------------------

# The kit's SPICE view of sg13g2_LevelUp, not its CDL, driven by a PWL source,
# integrated with gear and measured by ngspice itself: only the kit's models are
# shared with the bench.
SECOND_RUN = """Second run of sg13g2_LevelUp at typ
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.include {spice}
.temp 25
.option method=gear
VVDD  vdd  0 1.2
VVDDH vddh 0 3.3
VA    a    0 PWL(0 0 5n 0 5.08333n 1.2 10n 1.2 10.08333n 0 15n 0 15.08333n 1.2
+                20n 1.2 20.08333n 0 25n 0 25.08333n 1.2 30n 1.2 30.08333n 0)
XLU   vdd vddh 0 a y sg13g2_LevelUp
CL    y 0 10f
.nodeset v(xlu.lvld)=0 v(xlu.lvld_n)=3.3
.control
tran 5p 35n 0 5p
meas tran tplh trig v(a) val=0.6 rise=2 targ v(y) val=1.65 rise=2
meas tran tphl trig v(a) val=0.6 fall=2 targ v(y) val=1.65 fall=2
meas tran ivddh avg i(vvddh) from=15n to=35n
.endc
.end
"""


def second_run(folder):
    folder.mkdir()
    models = kit.kit_file("libs.tech/ngspice/models/cornerMOSlv.lib").parent
    spice = kit.kit_file("libs.ref/sg13g2_io/spice/sg13g2_io.spi")
    (folder / "second.cir").write_text(SECOND_RUN.format(models=models, spice=spice))
    kit.spiceinit(folder)
    env = kit.spice_env()
    result = subprocess.run(["ngspice", "-b", "second.cir"], cwd=folder, env=env,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout[-2000:]
    values = figures(result.stdout)
    return {"tplh_ps": values["tplh"] * 1e12, "tphl_ps": values["tphl"] * 1e12,
            "e_vddh_fj": -values["ivddh"] * 3.3 * 10e-9 * 1e15}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    run = runner()
    out = tmp_path_factory.mktemp("datasheet")
    kit_cell, iso = run.CELLS["sg13g2_LevelUp"], run.CELLS["iso_and_lv"]
    netlist = run.kit_netlist(out, kit_cell.name)
    schematic = ROOT / "schematics" / "iso_and_lv.spice"
    with ThreadPoolExecutor(max_workers=2) as pool:
        bench = pool.submit(run.run_tran, out / "kit", "typ", kit_cell, netlist)
        gate = pool.submit(run.run_tran, out / "iso", "typ", iso, schematic)
        second = pool.submit(second_run, out / "second")
        return {"bench": bench.result(), "second": second.result(), "iso": gate.result()}


def test_kit_levelup_against_a_second_run(simulated):
    bench, second = simulated["bench"], simulated["second"]
    for key in ("tplh_ps", "tphl_ps", "e_vddh_fj"):
        assert bench[key] == pytest.approx(second[key], rel=0.02), key

    # the edges differ by more than the tolerance, so a swap would show
    assert abs(second["tplh_ps"] - second["tphl_ps"]) > 0.1 * second["tplh_ps"]


def test_toggle_judgement_against_a_hand_estimate(simulated, tmp_path):
    # Y must come within 10% of its rail in half a period: half the ramp to the
    # input's 50%, the delay, then about two thirds of the 20% to 80% slew
    bench = simulated["bench"]
    ramp = 83.3
    worst = max(ramp / 2 + bench["tplh_ps"] + 0.667 * bench["slew_rise_10ff_ps"],
                ramp / 2 + bench["tphl_ps"] + 0.667 * bench["slew_fall_10ff_ps"])
    estimate = 1 / (2 * worst * 1e-12)

    # a factor of 2 in the judged rate either way would flip one of these
    run = runner()
    cell = run.CELLS["sg13g2_LevelUp"]
    netlist = run.kit_netlist(tmp_path, cell.name)
    assert run.toggles(tmp_path, "typ", cell, netlist, 0.75 * estimate, 1)
    assert not run.toggles(tmp_path, "typ", cell, netlist, 1.6 * estimate, 2)


def test_load_energy_by_hand(simulated):
    # 40 fF more on Y takes 40 fF x VDD^2 more from VDD in each cycle
    iso = simulated["iso"]
    extra = iso["e_vdd_50ff_fj"] - iso["e_vdd_fj"]
    assert extra == pytest.approx(40 * 1.2 ** 2, rel=0.03)


def test_bench_on_a_garbled_netlist_fails(tmp_path):
    run = runner()
    netlist = tmp_path / "iso_and_lv.spice"
    netlist.write_text(".subckt iso_and_lv A EN Y VDD VSS\nXMN1 Y A VSS VSS sg13_lv_nfet w=1u l=0.13u\n.ends\n")
    with pytest.raises(sheet.BenchError):
        run.run_tran(tmp_path / "run", "typ", run.CELLS["iso_and_lv"], netlist)


# ---------------------------------------------------------------------------
# Drawn device region
# ---------------------------------------------------------------------------

def small_layout(path, shapes):
    import klayout.db as kdb

    from delis import kit

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for name, box in shapes:
        top.shapes(layout.layer(*kit.layer(name))).insert(kdb.DBox(*box))
    top.shapes(layout.layer(*kit.layer("Metal1"))).insert(kdb.DBox(-5, -5, 50, 50))
    layout.write(str(path))


def test_device_region_spans_diffusion_poly_and_well_only(tmp_path):
    path = tmp_path / "probe.gds"
    small_layout(path, [("Activ", (1, 1, 3, 2)), ("GatPoly", (2, 0.5, 2.2, 2.5)), ("NWell", (0.5, 1, 4, 6))])
    assert sheet.device_region(path, "probe") == pytest.approx((3.5, 5.5))


def test_device_region_of_a_missing_cell_or_layout_fails(tmp_path):
    path = tmp_path / "probe.gds"
    small_layout(path, [])
    with pytest.raises(sheet.BenchError, match="no diffusion"):
        sheet.device_region(path, "probe")
    with pytest.raises(sheet.BenchError, match="no cell other"):
        sheet.device_region(path, "other")
    with pytest.raises(sheet.BenchError, match="layout missing"):
        sheet.device_region(tmp_path / "none.gds", "probe")
