#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# step_study.py    Largest PRBS7 time step that matches 1 ps
# ---------------------------------------------------------------------------

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
sys.path.insert(0, str(REPO))

import bench  # noqa: E402
from delis.analysis import jitter  # noqa: E402
from delis.analysis.waveform import read_columns  # noqa: E402

REFERENCE_PS = 1
STEPS_PS     = (2, 5, 10, 20, 50)
AGREEMENT_PS = 1.0

# A 1 ps run of the full two periods takes over an hour, so the steps are
# compared on the first bits of the pattern. They hold both long runs, and
# a one-bit pulse of each level.
SEGMENT_BITS = 28
NETLISTS     = {bench.IST: REPO / "build" / "extracted" / f"{bench.IST}.spice",
                bench.DCVS: bench.DCVS_NETLIST}


def output_crossings(folder: Path, vddh: float, start: float, stop: float) -> list[jitter.Crossing]:
    waves = read_columns(folder / "wave.txt")
    found = jitter.crossings(waves["time"], waves["v(y)"], jitter.DELAY_LEVEL * vddh)
    return [edge for edge in found if start <= edge.time < stop]


def worst_gap(reference: list[jitter.Crossing], trial: list[jitter.Crossing]) -> float:
    """Largest time difference of matching crossings; inf when they differ in count or sense."""
    if len(reference) != len(trial) or any(a.rising != b.rising for a, b in zip(reference, trial)):
        return float("inf")
    return max(abs(a.time - b.time) for a, b in zip(reference, trial))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare PRBS7 runs at each step of the list with a 1 ps run.")
    parser.add_argument("--cell", choices=sorted(NETLISTS), default=bench.IST)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", type=Path, default=REPO / "build" / "compare" / "step_study")
    parser.add_argument("--jobs", type=int, default=len(STEPS_PS) + 1)
    args = parser.parse_args(argv)

    prelude, vdd, vddh = bench.corner_prelude(args.corner)
    channel = bench.library_channel("dut", args.cell, NETLISTS[args.cell])
    pattern = bench.Pattern(jitter.prbs7(SEGMENT_BITS), 1e3 / 200)
    start, stop = pattern.origin_ns * 1e-9, pattern.stop_ns * 1e-9
    folder = args.out / args.cell / args.corner

    def one(step):
        began = time.monotonic()
        run_folder = folder / f"step_{step}ps"
        bench.run(run_folder, bench.deck(prelude, channel, pattern, vdd, vddh, step))
        return step, time.monotonic() - began

    # steps of the list, and the reference run
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = dict(pool.map(one, (REFERENCE_PS, *STEPS_PS)))

    reference = output_crossings(folder / f"step_{REFERENCE_PS}ps", vddh, start, stop)
    print(f"{args.cell} at {args.corner}, first {SEGMENT_BITS} bits at 200 Mb/s, "
          f"{len(reference)} output crossings against a {REFERENCE_PS} ps run")
    print(f"{'step (ps)':>10}  {'worst (ps)':>10}  {'run (s)':>8}")
    chosen, held = None, True
    for step in (REFERENCE_PS, *STEPS_PS):
        gap = worst_gap(reference, output_crossings(folder / f"step_{step}ps", vddh, start, stop))
        print(f"{step:>10}  {gap * 1e12:>10.3f}  {runs[step]:>8.0f}")
        # a step counts only when every smaller step of the list agrees as well
        if step != REFERENCE_PS:
            held = held and gap * 1e12 <= AGREEMENT_PS
            chosen = step if held else chosen
    if chosen is None:
        print(f"no step of the list agrees within {AGREEMENT_PS:g} ps")
        return 1
    print(f"largest step within {AGREEMENT_PS:g} ps: {chosen} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
