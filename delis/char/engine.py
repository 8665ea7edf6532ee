# ---------------------------------------------------------------------------
# engine.py    Grid runs of every arc, leakage and pin capacitance
# ---------------------------------------------------------------------------

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from delis.analysis import measure as printed
from delis.analysis import waveform
from delis.cells import Cell
from delis.char import simulate
from delis.char.arcs import Arc, arcs, evaluate
from delis.char.corners import Corner
from delis.char.measure import SETTLED, Edge, Levels, edge
from delis.char.simulate import CharError, Timing

PROBE_NS = 20.0          # window of each edge in a probe run
WINDOW_MARGIN = 1.5      # grid window over the probe's settling time
LEAST_WINDOW_NS = 0.3
STEP_SHARE = 0.02        # largest step, as a share of the window
FINE_NS = 0.001          # step for figures under FINE_LIMIT_NS
FINE_LIMIT_NS = 0.040
EDGES = {True: "rise", False: "fall"}


@dataclass
class ArcResult:
    arc: Arc
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    rise: list[list[Edge]] = field(default_factory=list)     # output rising, [slew][load]
    fall: list[list[Edge]] = field(default_factory=list)


@dataclass
class CellResult:
    cell: Cell
    corner: Corner
    arcs: list[ArcResult]
    leakage_w: dict[tuple, float]          # input state (sorted items): watts
    capacitance_pf: dict[str, tuple[float, float]]   # pin: (rise, fall)


class Pool:
    """Runs decks on a fixed number of workers and prints progress."""

    def __init__(self, jobs: int, quiet: bool = False):
        self.jobs = max(1, jobs)
        self.quiet = quiet
        self.done = 0
        self.total = 0

    def map(self, function, items: list, label: str):
        self.total, self.done = len(items), 0
        step = max(1, self.total // 10)
        results = []
        with ThreadPoolExecutor(self.jobs) as executor:
            for result in executor.map(function, items):
                results.append(result)
                self.done += 1
                if not self.quiet and (self.done % step == 0 or self.done == self.total):
                    print(f"char: {label} {self.done}/{self.total} runs", file=sys.stderr, flush=True)
        return results


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def leakage(cell: Cell, corner: Corner, netlist: Path, order: list[str], folder: Path) -> dict[tuple, float]:
    deck, states = simulate.leakage_deck(cell, corner, netlist, order)
    return leakage_power(printed.figures(simulate.run(folder, deck)), cell, corner, states)


def leakage_power(values: dict[str, float], cell: Cell, corner: Corner, states: list[dict]) -> dict[tuple, float]:
    """Power from every source in each input state (W); a wrong output level fails."""
    out_level = corner.supply(cell.domains[cell.outputs[0]])
    result = {}
    for number, vector in enumerate(states):
        # gate leakage drawn through a high input counts too
        power = 0.0
        levels = {name: corner.supply(name) for name in cell.supplies}
        levels.update({name: corner.supply(cell.domains[name]) * vector[name] for name in cell.inputs})
        for source, volts in levels.items():
            key = f"i(v{source.lower()}_{number})"
            if key not in values:
                raise CharError(f"{cell.name} leakage at {corner.name}: {key} not printed")
            power += -volts * values[key]
        key = f"v({cell.outputs[0].lower()}_{number})"
        if key not in values:
            raise CharError(f"{cell.name} leakage at {corner.name}: {key} not printed")
        want = out_level * evaluate(cell.function, vector)
        if abs(values[key] - want) > 0.1 * out_level:
            raise CharError(f"{cell.name} at {corner.name}: output {values[key]:.3f} V in state "
                            f"{vector}, expected {want:.3f} V")
        result[tuple(sorted(vector.items()))] = power
    return result


# ---------------------------------------------------------------------------
# Arc runs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    cell: Cell
    arc: Arc
    corner: Corner
    netlist: Path
    order: tuple[str, ...]
    timing: Timing
    folder: Path


def names_of(job: Job) -> dict[str, str]:
    names = {"in": f"v({job.arc.pin.lower()})", "out": f"v({job.arc.output.lower()})", "source": "i(vin)"}
    names.update({supply: f"i(v{supply.lower()})" for supply in job.cell.supplies})
    return names


def simulate_arc(job: Job) -> dict:
    deck, saved = simulate.arc_deck(job.cell, job.arc, job.corner, job.netlist, list(job.order), job.timing)
    simulate.run(job.folder, deck)
    return waveform.read_wrdata(job.folder / "wave.txt", saved)


def levels_of(job: Job) -> Levels:
    cell, corner = job.cell, job.corner
    return Levels(pin=corner.supply(cell.domains[job.arc.pin]),
                  out=corner.supply(cell.domains[job.arc.output]),
                  supplies={name: corner.supply(name) for name in cell.supplies})


def settling(job: Job, waves: dict) -> float:
    """Time from the input edge to the output's last entry into its settled band (ns)."""
    level = levels_of(job).out
    vout = waves[names_of(job)["out"]]
    time = waves["time"]
    start, stop, rising = job.timing.start, job.timing.stop, job.timing.rising_out
    band = level * (1 - SETTLED) if rising else level * SETTLED
    inside = (lambda v: v >= band) if rising else (lambda v: v <= band)
    last_out = None
    for t, v in zip(time, vout):
        if start * 1e-9 <= t <= stop * 1e-9 and not inside(v):
            last_out = t
    if last_out is None or not inside(waveform.value_at(time, vout, stop * 1e-9)):
        raise CharError(f"{job.folder}: output did not settle within {stop - start:g} ns")
    return last_out / 1e-9 - start


def measure_run(job: Job, waves: dict, leakage_w: dict[tuple, float]) -> Edge:
    try:
        return _measure_run(job, waves, leakage_w)
    except (CharError, waveform.WaveformError) as error:
        raise CharError(f"{job.folder}: {error}") from None


def _measure_run(job: Job, waves: dict, leakage_w: dict[tuple, float]) -> Edge:
    side = dict(job.arc.side)
    low_state = tuple(sorted({**side, job.arc.pin: 0}.items()))
    high_state = tuple(sorted({**side, job.arc.pin: 1}.items()))
    leak = (leakage_w[low_state] + leakage_w[high_state]) / 2
    timing = job.timing
    rising_in = timing.rising_out == job.arc.positive
    return edge(waves, names_of(job), levels_of(job), timing.start, timing.stop, timing.ramp,
                timing.rising_out, rising_in, timing.load, leak)


def needs_fine_step(found: Edge, step: float) -> bool:
    """A figure under 40 ps is rerun at a 1 ps step, because signoff's bar there is 2 ps."""
    return (found.delay < FINE_LIMIT_NS or found.slew < FINE_LIMIT_NS) and step > FINE_NS


def window_of(settle: float, ramp: float) -> float:
    """Edge window: the ramp, then the probe's settling after it with a margin."""
    after = max(settle - ramp, 0.0)
    window = max(LEAST_WINDOW_NS, ramp + WINDOW_MARGIN * after + 0.1)
    return math.ceil(window * 10) / 10


# ---------------------------------------------------------------------------
# Cell at one corner
# ---------------------------------------------------------------------------

def characterise(cells: list[Cell], corners: list[Corner], netlists: dict[str, Path], runs: Path,
                 pool: Pool) -> list[CellResult]:
    plans = []
    for corner in corners:
        for cell in cells:
            if not cell.slews_ns or not cell.loads_pf:
                raise CharError(f"{cell.name} has no index points")
            order = tuple(simulate.subckt_ports(netlists[cell.name], cell))
            plans.append((cell, corner, order))

    # leakage and operating state first: a false DC state fails here
    leak = pool.map(lambda plan: leakage(plan[0], plan[1], netlists[plan[0].name], list(plan[2]),
                                         runs / plan[1].name / plan[0].name / "leakage"),
                    plans, "leakage")
    leakages = {(cell.name, corner.name): value for (cell, corner, _), value in zip(plans, leak)}

    # probe each slew and edge at the largest load for the windows of its row
    probes = []
    for cell, corner, order in plans:
        for arc in arcs(cell):
            for i, slew in enumerate(cell.slews_ns):
                for rising in (True, False):
                    timing = Timing(slew, cell.loads_pf[-1], PROBE_NS, PROBE_NS * STEP_SHARE, rising)
                    folder = runs / corner.name / cell.name / f"{arc.pin}_{EDGES[rising]}_{i}_probe"
                    probes.append((i, Job(cell, arc, corner, netlists[cell.name], order, timing, folder)))
    settled = pool.map(lambda item: settling(item[1], simulate_arc(item[1])), probes, "probe")

    # grid
    grid = []
    for (i, probe), settle in zip(probes, settled):
        cell, arc, corner, rising = probe.cell, probe.arc, probe.corner, probe.timing.rising_out
        window = window_of(settle, probe.timing.ramp)
        for j, load in enumerate(cell.loads_pf):
            timing = Timing(probe.timing.slew, load, window, max(FINE_NS, STEP_SHARE * window), rising)
            folder = runs / corner.name / cell.name / f"{arc.pin}_{EDGES[rising]}_{i}_{j}"
            grid.append(((cell.name, corner.name, arc, rising, i, j),
                         Job(cell, arc, corner, probe.netlist, probe.order, timing, folder)))

    def grid_run(item):
        key, job = item
        leak = leakages[(job.cell.name, job.corner.name)]
        found = measure_run(job, simulate_arc(job), leak)
        if needs_fine_step(found, job.timing.step):
            timing = replace(job.timing, step=FINE_NS)
            fine = replace(job, timing=timing)
            found = measure_run(fine, simulate_arc(fine), leak)
        return key, found

    measured = dict(pool.map(grid_run, grid, "grid"))

    results = []
    for cell, corner, _ in plans:
        arc_results = []
        capacitance: dict[str, tuple[float, float]] = {}
        for arc in arcs(cell):
            result = ArcResult(arc, cell.slews_ns, cell.loads_pf)
            for i in range(len(cell.slews_ns)):
                result.rise.append([measured[(cell.name, corner.name, arc, True, i, j)]
                                    for j in range(len(cell.loads_pf))])
                result.fall.append([measured[(cell.name, corner.name, arc, False, i, j)]
                                    for j in range(len(cell.loads_pf))])
            arc_results.append(result)
            capacitance[arc.pin] = pin_capacitance(result, corner.supply(cell.domains[arc.pin]),
                                                   capacitance.get(arc.pin))
        results.append(CellResult(cell, corner, arc_results, leakages[(cell.name, corner.name)], capacitance))
    return results


def pin_capacitance(result: ArcResult, volts: float, earlier: tuple | None) -> tuple[float, float]:
    """Charge over swing at the middle slew and the least load (pF), rise and fall of the input.

    For a positive arc the input rises with the output; for a negative one it falls.
    """
    middle = len(result.slews) // 2
    rise_out, fall_out = result.rise[middle][0], result.fall[middle][0]
    rising_in, falling_in = (rise_out, fall_out) if result.arc.positive else (fall_out, rise_out)
    found = (rising_in.charge / volts, falling_in.charge / volts)
    if earlier:
        found = (max(found[0], earlier[0]), max(found[1], earlier[1]))
    return found
