#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# record_inverter.py    Generates inverter_ripple.txt from a plain hv inverter
# ---------------------------------------------------------------------------

import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from delis import kit  # noqa: E402
from delis.analysis.waveform import crossings  # noqa: E402
from delis.analysis.waveform import read_columns, read_sweep  # noqa: E402
from delis.char.simulate import run  # noqa: E402

CASE = HERE / "inverter_ripple.txt"
VDDH = 3.3

# A ramps up and down over 20 ns with 0.7 V peak to peak at 200 MHz. A phase of
# 200 degrees makes A turn back across the switching point on both ramps.
RAMP    = "0 0 1n 0 21n 1 26n 1 46n 0 51n 0"
RIPPLE  = "0 0.35 200meg 0 0 200"


def deck() -> str:
    models = kit.kit_file("libs.tech/ngspice/models/cornerMOShv.lib")
    return f"""plain hv inverter on a rippled ramp
.lib {models} mos_tt
.temp 25
VVDDH   vddh   0 {VDDH}
VSHARE  share  0 DC 0 PWL({RAMP})
VRIPPLE ripple 0 DC 0 SIN({RIPPLE})
BA      a      0 V = {VDDH} * v(share) + v(ripple)
XMN     y a 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP     y a vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.control
set wr_singlescale
dc VSHARE 0 1 0.2m
wrdata sweep.txt v(a) v(y)
tran 0.1n 51n
set wr_vecnames
wrdata tran.txt v(a) v(y)
.endc
.end
"""


def main() -> int:
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch) / "inverter"
        run(folder, deck())
        sweep = read_sweep(folder / "sweep.txt", ["a", "y"])
        found = crossings(sweep["a"], sweep["y"], VDDH / 2)
        if len(found) != 1:
            raise SystemExit(f"the inverter's DC sweep crosses {VDDH / 2} V {len(found)} times")
        switching = found[0][0]
        waves = read_columns(folder / "tran.txt")

    lines = [
        f"# Made by {Path(__file__).name} beside this file: a plain hv inverter",
        "# (sg13_hv_nmos 0.5/0.45 um, sg13_hv_pmos 1/0.45 um) on 3.3 V with typ models,",
        f"# A ramped over 20 ns up and down with a ripple SIN({RIPPLE}).",
        f"# DC switching point {switching:.4f} V.",
        "time a y",
    ]
    lines += [f"{t:.6e} {a:.5f} {y:.5f}" for t, a, y in zip(waves["time"], waves["v(a)"], waves["v(y)"])]
    CASE.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
