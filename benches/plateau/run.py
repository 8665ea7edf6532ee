#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    E and F plateau of ls_up_dcvs_x1 against Eq. (4)
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
sys.path.insert(0, str(REPO))

from delis import kit  # noqa: E402
from delis.analysis import waveform  # noqa: E402
from delis.analysis.measure import figures  # noqa: E402
from delis.analysis.plateau import (balance_point, balance_point_with_body,  # noqa: E402
                                    common_plateau, interpolate)

CELL = "ls_up_dcvs_x1"

CORNERS = {
    #  name    process  VDD   VDDH  temp
    "typ":   ("tt",    1.20, 3.30,   25),
    "slow":  ("ss",    1.08, 3.00,  125),
}

# ---------------------------------------------------------------------------
# Plateau rule
# ---------------------------------------------------------------------------

# Below 0.2 V/ns a node moves at most 40 mV in the least duration. E keeps
# falling at 0.15 V/ns and less long after F has reached VDDH, so E and F must
# also lie within 0.1 V of each other, or that tail would be taken instead.
SLOPE_LIMIT = 0.2e9           # V/s
LEAST_DURATION = 200e-12      # s
MEETING = 0.1                 # V between E and F
BODY_POINTS = 11              # source-bulk biases 0 to VDDH in vthp.cir

# Threshold criterion, 100 nA x W/L. A constant-current threshold needs no fit
# to the square law and is read the same way at every bias. Eq. (4) moves by a
# third of any common shift of it, so --criterion takes another current to
# compare (1e-6 for 1 uA x W/L).
CRITERION = 100e-9            # A per square
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class BenchError(Exception):
    """A simulation failed or a figure is missing."""


# ---------------------------------------------------------------------------
# MP1 and MP3 in the cell's netlist
# ---------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    scale = 1e6 if match.group(2) == "meg" else SI.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def pull_up_sizes(text, cell=CELL):
    """Total W, finger W and L in um of MP1 (VDDH to E, gate F) and MP3 (E to C, gate VSS).

    Devices are found by their nets, so that the extracted netlist, with
    MP3's fingers as separate devices, reads the same as the schematic.
    """
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    lines = re.sub(r"\n\+", " ", body.group(0)).splitlines()
    roles = {"mp1": ("f", {"e", "vddh"}), "mp3": ("vss", {"c", "e"})}
    found = {role: [] for role in roles}

    for line in lines:
        fields = line.lower().split()
        if len(fields) < 6 or "sg13_hv_pmos" not in fields:
            continue
        model = fields.index("sg13_hv_pmos")
        if model != 5:
            raise BenchError(f"unexpected device line: {line.strip()}")
        drain, gate, source = fields[1:4]
        values = dict(field.split("=", 1) for field in fields[model + 1:] if "=" in field)
        for role, (role_gate, ends) in roles.items():
            if gate == role_gate and {drain, source} == ends:
                width, length = number(values["w"]) * 1e6, number(values["l"]) * 1e6
                fingers, copies = int(number(values.get("ng", "1"))), int(number(values.get("m", "1")))
                found[role].append((width * copies, width / fingers, length))

    sizes = {}
    for role, devices in found.items():
        if not devices:
            raise BenchError(f"{role.upper()} not found in {cell}")
        if len({(finger, length) for _, finger, length in devices}) != 1:
            raise BenchError(f"{role.upper()} fingers differ in {cell}: {devices}")
        sizes[role] = (sum(d[0] for d in devices), devices[0][1], devices[0][2])
    return sizes


# ---------------------------------------------------------------------------
# Run folders and ngspice
# ---------------------------------------------------------------------------

def standalone_header(corner, folder):
    process, vdd, vddh, temp = CORNERS[corner]
    models = kit.kit_file("libs.tech/ngspice/models/cornerMOSlv.lib").parent
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {corner}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".temp {temp}",
        f".param vdd={vdd} vddh={vddh}",
    ]) + "\n")
    return header


def prepare(folder, deck, header, netlist, sizes, criterion):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(BENCH / deck, folder / deck)
    kit.spiceinit(folder)
    (_, pull, pull_length), (_, clamp, clamp_length) = sizes["mp1"], sizes["mp3"]
    (folder / "corner.inc").write_text("\n".join([
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".param w_mp1={pull:g}u l_mp1={pull_length:g}u w_mp3={clamp:g}u l_mp3={clamp_length:g}u",
        f".param i_square={criterion:g}",
    ]) + "\n")


def simulate(folder, deck):
    env = kit.spice_env()
    log = folder / "run.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                                stdout=out, stderr=subprocess.STDOUT, check=False).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice {deck} exited with {status}, see {log}")
    error = re.search(r"^.*(?:\berror\b|aborted).*$", text, re.I | re.M)
    if error:
        raise BenchError(f"ngspice {deck}: {error.group(0).strip()} ({log})")
    return text


def need(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    return [values[name] for name in names]


def read_waves(path, names):
    try:
        columns = waveform.read_columns(path)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return columns["time"], [columns[name] for name in names]


def rising_edge(time, wave, level):
    try:
        return waveform.crossing(time, wave, level, True)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None


# ---------------------------------------------------------------------------
# Study of one corner
# ---------------------------------------------------------------------------

def study(out, header, netlist, vdd, vddh, criterion=CRITERION):
    sizes = pull_up_sizes(Path(netlist).read_text())
    (pull_width, _, pull_length), (clamp_width, _, clamp_length) = sizes["mp1"], sizes["mp3"]
    beta_ratio = (pull_width / pull_length) / (clamp_width / clamp_length)

    # threshold at zero bias and MP3's over its source-bulk bias
    prepare(out / "vthp", "vthp.cir", header, netlist, sizes, criterion)
    values = figures(simulate(out / "vthp", "vthp.cir"))
    vthp, = need(values, ["vthp"], "vthp.cir")
    body = need(values, [f"vth_b{k}" for k in range(BODY_POINTS)], "vthp.cir")
    table = [(vddh * k / (BODY_POINTS - 1), vt) for k, vt in enumerate(body)]

    eq6 = balance_point(vddh, vthp)
    eq4 = balance_point(vddh, vthp, beta_ratio)
    eq4_body = balance_point_with_body(vddh, vthp, beta_ratio, lambda vsb: interpolate(table, vsb))
    vthp_clamp = interpolate(table, vddh - eq4_body)

    # plateau in the transient of the cell
    prepare(out / "tran", "tran.cir", header, netlist, sizes, criterion)
    simulate(out / "tran", "tran.cir")
    time, (a, y, e, f, c, d) = read_waves(out / "tran" / "waves.txt", [
        "v(a)", "v(y)", "v(xdut.e)", "v(xdut.f)", "v(xdut.c)", "v(xdut.d)"])
    if y[-1] < 0.9 * vddh:
        raise BenchError(f"Y ends at {y[-1]:.3f} V, the cell did not switch")
    edge = rising_edge(time, a, vdd / 2)
    plateau = common_plateau(time, e, f, SLOPE_LIMIT, LEAST_DURATION, MEETING)
    if plateau is None:
        raise BenchError("E and F hold no common plateau")
    inside = [i for i, t in enumerate(time) if plateau.start <= t <= plateau.end]

    return {
        "vthp_v":            vthp,
        "beta_ratio":        beta_ratio,
        "eq6_v":             eq6,
        "eq4_v":             eq4,
        "plateau_v":         plateau.level,
        "error_pct":         100 * (plateau.level - eq4) / eq4,
        "error_eq6_pct":     100 * (plateau.level - eq6) / eq6,
        "plateau_start_ns":  (plateau.start - edge) * 1e9,
        "plateau_end_ns":    (plateau.end - edge) * 1e9,
        "vthp_clamp_v":      vthp_clamp,
        "eq4_body_v":        eq4_body,
        "error_body_pct":    100 * (plateau.level - eq4_body) / eq4_body,
        "c_max_v":           max(c[i] for i in inside),
        "d_start_v":         d[inside[0]],
        "d_end_v":           d[inside[-1]],
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="E and F plateau of ls_up_dcvs_x1 against Eq. (4) and Eq. (6). "
                    "Without arguments it runs as a signoff command bench.")
    parser.add_argument("netlist", nargs="?", type=Path, help="e.g. build/extracted/ls_up_dcvs_x1.spice")
    parser.add_argument("corner", nargs="?", choices=sorted(CORNERS))
    parser.add_argument("--out", type=Path, default=Path("build/plateau"))
    parser.add_argument("--criterion", type=float, default=CRITERION,
                        help="threshold current per square in A (default %(default)g)")
    args = parser.parse_args()

    if not args.criterion > 0:
        parser.error("the criterion current must be positive")

    try:
        if shutil.which("ngspice") is None:
            raise BenchError("ngspice not found")
        if args.netlist is None:
            if "SIGNOFF_DIR" not in os.environ:
                parser.error("give a netlist and a corner, or run under signoff")
            out = Path(os.environ["SIGNOFF_DIR"])
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            vdd, vddh = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDH"])
        else:
            if args.corner is None:
                parser.error("give the corner after the netlist")
            if not args.netlist.is_file():
                raise BenchError(f"netlist not found: {args.netlist}")
            out = args.out / args.corner
            out.mkdir(parents=True, exist_ok=True)
            header, netlist = standalone_header(args.corner, out), args.netlist
            _, vdd, vddh, _ = CORNERS[args.corner]
        results = study(out, header, netlist, vdd, vddh, args.criterion)
    except (BenchError, kit.KitError, KeyError, ValueError) as error:
        print(f"plateau: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name:<17} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
