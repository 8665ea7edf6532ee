#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    Corner and mismatch runs of ls_up_dcvs_x1
# ---------------------------------------------------------------------------

import argparse
import json
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
SCHEMATIC = REPO / "schematics" / "ls_up_dcvs_x1.spice"
sys.path.insert(0, str(REPO))

from delis import kit  # noqa: E402
from delis.analysis.measure import figures, largest  # noqa: E402

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

CORNERS = {
    #  name              process  VDD   VDDH  temp
    "typ":            ("tt",    1.20, 3.30,   25),
    "slow":           ("ss",    1.08, 3.00,  125),
    "fast":           ("ff",    1.32, 3.60,  -40),
    "cross_low":      ("sf",    1.08, 3.60,  125),
    "cross_low_cold": ("sf",    1.08, 3.60,  -40),
    "cross_high":     ("fs",    1.32, 3.00,  -40),
}
MISMATCH_CORNERS = ("cross_low", "cross_low_cold")
DECKS = ("tran", "op", "contention")
RAIL_MV = 25.0
EDGES = ("r1", "f1", "r2", "f2", "r3", "f3", "r4", "f4", "r5", "f5")



def kit_models():
    try:
        models = kit.kit_file("libs.tech/ngspice/models/cornerMOSlv.lib").parent
    except kit.KitError as error:
        sys.exit(f"run.py: {error}")
    return models


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def corner_include(corner, seed, models, netlist=SCHEMATIC):
    process, vdd, vddh, temp = CORNERS[corner]
    section = f"mos_{process}" + ("_mismatch" if seed else "")
    lines = [
        f"* corner.inc, {corner}" + (f", mismatch seed {seed}" if seed else ""),
        f".include {Path(netlist).resolve()}",
        f".lib {models / 'cornerMOSlv.lib'} {section}",
        f".lib {models / 'cornerMOShv.lib'} {section}",
        f".param vdd={vdd} vddh={vddh}",
        f".temp {temp}",
    ]
    if seed:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def prepare(out, corner, seed, deck, models, netlist=SCHEMATIC):
    name = corner if not seed else f"{corner}_seed{seed:02d}"
    folder = out / name / deck
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(BENCH / f"{deck}.cir", folder / f"{deck}.cir")
    kit.spiceinit(folder)
    (folder / "corner.inc").write_text(corner_include(corner, seed, models, netlist))
    return folder


def simulate(job):
    folder, deck = job
    env = kit.spice_env()
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", f"{deck}.cir"], cwd=folder, env=env,
                       stdout=log, stderr=subprocess.STDOUT, check=False)
    text = (folder / "run.log").read_text(errors="replace")
    values = figures(text)
    return values


# -----------------------------------------------------------------------------
# Figures of one run
# -----------------------------------------------------------------------------

def judge(corner, tran, op):
    _, vdd, vddh, _ = CORNERS[corner]
    figures = {}
    delays = [tran.get(f"tp_{edge}") for edge in
              ("rise", "fall", "r1", "f1", "r3", "f3", "r4", "f4", "r5", "f5")]
    figures["tp_rise_ps"] = tran.get("tp_rise", float("nan")) * 1e12
    figures["tp_fall_ps"] = tran.get("tp_fall", float("nan")) * 1e12
    figures["tp_worst_ps"] = largest(delays) * 1e12
    figures["e_vddh_fj"] = tran.get("e_vddh", float("nan")) * 1e15
    figures["e_vdd_fj"] = tran.get("e_vdd", float("nan")) * 1e15

    # distance of C and D from their rails at the end of each bit
    gaps, switched = [], all(d is not None for d in delays)
    for edge in EDGES:
        c, d, y = (tran.get(f"{n}_{edge}") for n in ("c", "d", "y"))
        if None in (c, d, y):
            switched = False
            continue
        high = edge.startswith("r")
        gaps.append((c if high else vddh - c) * 1e3)
        gaps.append((vddh - d if high else d) * 1e3)
        if (y > 0.9 * vddh) != high or (y < 0.1 * vddh) == high:
            switched = False
    figures["rail_gap_mv"] = max(gaps) if gaps else float("nan")
    figures["switched"] = switched and figures["rail_gap_mv"] <= RAIL_MV

    # bit-end levels with A high (a1) and A low (a0), range over the edges
    for node in ("c", "d", "e", "f", "y"):
        rises = [tran[f"{node}_{e}"] for e in EDGES if e[0] == "r" and f"{node}_{e}" in tran]
        falls = [tran[f"{node}_{e}"] for e in EDGES if e[0] == "f" and f"{node}_{e}" in tran]
        figures[f"{node}_bit_a1"] = (min(rises), max(rises)) if rises else None
        figures[f"{node}_bit_a0"] = (min(falls), max(falls)) if falls else None
    figures["n_max_v"] = largest([tran.get("n1_max"), tran.get("n2_max")])
    figures["switched"] = figures["switched"] and figures["n_max_v"] == figures["n_max_v"]

    if op:
        figures["i_vdd_low_na"] = -op.get("i(vvdd0)", float("nan")) * 1e9
        figures["i_vddh_low_na"] = -op.get("i(vvddh0)", float("nan")) * 1e9
        figures["i_vdd_high_na"] = -op.get("i(vvdd1)", float("nan")) * 1e9
        figures["i_vddh_high_na"] = -op.get("i(vvddh1)", float("nan")) * 1e9
        figures["i_worst_na"] = largest(figures[k] for k in
                                        ("i_vdd_low_na", "i_vddh_low_na", "i_vdd_high_na", "i_vddh_high_na"))
        for node in ("c", "d", "e", "f"):
            figures[f"{node}_dc_low"] = op.get(f"v(xlow.{node})")
            figures[f"{node}_dc_high"] = op.get(f"v(xhigh.{node})")
        figures["y_dc_low"] = op.get("v(y0)")
        figures["y_dc_high"] = op.get("v(y1)")
        dc_ok = (figures["y_dc_low"] is not None and figures["y_dc_low"] < 0.1 * vddh
                 and figures["y_dc_high"] is not None and figures["y_dc_high"] > 0.9 * vddh)
        figures["switched"] = figures["switched"] and dc_ok and figures["i_worst_na"] == figures["i_worst_na"]
    return figures


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def fmt(value, digits=0):
    if value is None or value != value:
        return "-"
    return f"{value:.{digits}f}"


def corner_table(results):
    head = (f"{'corner':<15} {'ok':>3} {'tpLH':>6} {'tpHL':>6} {'diff':>5} {'worst':>6} "
            f"{'E_VDDH':>7} {'gap':>5} {'C_bit':>11} {'E_bit':>11} {'Y_bit':>11} "
            f"{'I_max':>6} {'N_max':>5} {'trip':>5}")
    print(head)
    print(f"{'':<15} {'':>3} {'ps':>6} {'ps':>6} {'ps':>5} {'ps':>6} {'fJ':>7} {'mV':>5} "
          f"{'lo/hi V':>11} {'lo/hi V':>11} {'lo/hi V':>11} {'nA':>6} {'V':>5} {'V':>5}")
    for corner, fig in results.items():
        def pair(node):
            low, high = fig[f"{node}_bit_a0"], fig[f"{node}_bit_a1"]
            if node in ("c", "e"):
                low, high = high, low
            if low is None or high is None:
                return "-"
            return f"{low[1]:.2f}/{high[0]:.2f}"
        print(f"{corner:<15} {'yes' if fig['switched'] else 'NO':>3} "
              f"{fmt(fig['tp_rise_ps']):>6} {fmt(fig['tp_fall_ps']):>6} "
              f"{fmt(abs(fig['tp_rise_ps'] - fig['tp_fall_ps'])):>5} {fmt(fig['tp_worst_ps']):>6} "
              f"{fmt(fig['e_vddh_fj']):>7} {fmt(fig['rail_gap_mv'], 1):>5} "
              f"{pair('c'):>11} {pair('e'):>11} {pair('y'):>11} "
              f"{fmt(fig.get('i_worst_na'), 1):>6} {fmt(fig['n_max_v'], 2):>5} "
              f"{fmt(fig.get('vdd_trip'), 3):>5}")


def mismatch_table(samples):
    print(f"{'corner':<15} {'pass':>6} {'tpLH max':>9} {'tpHL max':>9} {'gap max':>8} "
          f"{'I max':>6} {'trip max':>9} {'worst seed':>10}")
    print(f"{'':<15} {'':>6} {'ps':>9} {'ps':>9} {'mV':>8} {'nA':>6} {'V':>9}")
    for corner in MISMATCH_CORNERS:
        runs = {seed: fig for (name, seed), fig in samples.items() if name == corner}
        if not runs:
            continue
        passed = sum(1 for fig in runs.values() if fig["switched"])
        column = lambda key: largest(f.get(key) for f in runs.values())
        slowest = column("tp_worst_ps")
        worst = next((s for s, f in runs.items() if f["tp_worst_ps"] == slowest), "-")
        print(f"{corner:<15} {passed:>3}/{len(runs):<2} "
              f"{fmt(column('tp_rise_ps')):>9} "
              f"{fmt(column('tp_fall_ps')):>9} "
              f"{fmt(column('rail_gap_mv'), 1):>8} "
              f"{fmt(column('i_worst_na'), 1):>6} "
              f"{fmt(column('vdd_trip'), 3):>9} "
              f"{worst:>10}")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="ls_up_dcvs_x1 corner and mismatch runs")
    parser.add_argument("out", nargs="?", default=Path("build/dcvs_sizing"), type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--netlist", type=Path, default=SCHEMATIC,
                        help="the cell's netlist, e.g. build/extracted/ls_up_dcvs_x1.spice")
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        sys.exit("run.py: ngspice not found")
    models = kit_models()
    if not args.netlist.is_file():
        sys.exit(f"run.py: netlist not found: {args.netlist}")
    corners = args.corner or list(CORNERS)
    args.out.mkdir(parents=True, exist_ok=True)

    jobs = []
    for corner in corners:
        for deck in DECKS:
            jobs.append((corner, 0, deck))
        if corner in MISMATCH_CORNERS:
            for seed in range(1, args.samples + 1):
                for deck in DECKS:
                    jobs.append((corner, seed, deck))
    folders = [(prepare(args.out, c, s, d, models, args.netlist), d) for c, s, d in jobs]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        values = list(pool.map(simulate, folders))
    raw = {}
    for (corner, seed, deck), value in zip(jobs, values):
        raw.setdefault((corner, seed), {})[deck] = value

    results, samples = {}, {}
    for (corner, seed), decks in raw.items():
        fig = judge(corner, decks["tran"], decks["op"])
        contention = decks["contention"]
        fig["f_rest"] = contention.get("v(xref.f)")
        fig["c_rest"] = contention.get("v(xrest.c)")
        fig["e_rest"] = contention.get("v(xrest.e)")
        fig["c_full"] = contention.get("v(xfull.c)")
        fig["e_full"] = contention.get("v(xfull.e)")
        fig["vdd_trip"] = contention.get("vdd_trip_rest")
        fig["vdd_trip_full"] = contention.get("vdd_trip_full")
        if seed:
            samples[(corner, seed)] = fig
        else:
            results[corner] = fig

    print(f"ls_up_dcvs_x1, runs in {args.out}")
    print()
    corner_table(results)
    if samples:
        print()
        mismatch_table(samples)
    dump = {"corners": results,
            "mismatch": {f"{c}_seed{s:02d}": f for (c, s), f in samples.items()},
            "raw": {f"{c}_seed{s:02d}" if s else c: d for (c, s), d in raw.items()}}
    (args.out / "results.json").write_text(json.dumps(dump, indent=1, default=str))
    failed = [c for c, f in results.items() if not f["switched"]]
    failed += [f"{c}_seed{s:02d}" for (c, s), f in samples.items() if not f["switched"]]
    if failed:
        print()
        print("not switching cleanly: " + " ".join(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
