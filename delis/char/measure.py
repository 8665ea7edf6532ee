# ---------------------------------------------------------------------------
# measure.py    Arc figures from one characterisation run
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from delis.analysis import waveform
from delis.char.simulate import DELAY_PCT, SLEW_HIGH, SLEW_LOW, CharError

SETTLED = 0.02          # output within 2% of its rail at the end of a window
NS = 1e-9


@dataclass(frozen=True)
class Edge:
    delay: float        # ns
    slew: float         # ns
    energy: float       # pJ, internal: supplies less leakage and the load's CV^2
    charge: float       # pC drawn from the input source


@dataclass(frozen=True)
class Levels:
    pin: float          # supply of the input pin
    out: float          # supply of the output
    supplies: dict      # supply name: volts


def edge(waves: dict, names: dict, levels: Levels, start: float, stop: float, ramp: float,
         rising_out: bool, rising_in: bool, load_pf: float, leakage_w: float) -> Edge:
    """Figures of the output edge caused by the input edge starting at start (ns)."""
    time = waves["time"]
    t0, t1 = start * NS, stop * NS
    vin, vout = waves[names["in"]], waves[names["out"]]

    before = waveform.value_at(time, vout, t0)
    after = waveform.value_at(time, vout, t1)
    want_before, want_after = (0.0, levels.out) if rising_out else (levels.out, 0.0)
    for label, value, want in (("before", before, want_before), ("at the end of", after, want_after)):
        if abs(value - want) > SETTLED * levels.out:
            raise CharError(f"output {label} its window at {t0 / NS:.3f} ns is {value:.3f} V, "
                            f"not {want:.3f} V")

    t_in = waveform.crossing(time, vin, DELAY_PCT * levels.pin, rising_in, t0, t0 + ramp * NS)
    t_out = waveform.crossing(time, vout, DELAY_PCT * levels.out, rising_out, t0, t1)
    slew = waveform.transition(time, vout, SLEW_LOW * levels.out, SLEW_HIGH * levels.out,
                               rising_out, t0, t1)

    energy = 0.0
    for supply, volts in levels.supplies.items():
        # a source delivering current reads negative
        energy += -volts * waveform.integral(time, waves[names[supply]], t0, t1)
    energy -= leakage_w * (t1 - t0)
    if rising_out:
        energy -= load_pf * 1e-12 * levels.out ** 2
    # the input source delivers charge on a rising edge and takes it back on a falling one
    charge = -waveform.integral(time, waves[names["source"]], t0, t1)
    charge = charge if rising_in else -charge
    if charge <= 0:
        raise CharError(f"input charge of the edge at {t0 / NS:.3f} ns is {charge:.3g} C, not positive")
    return Edge(delay=(t_out - t_in) / NS, slew=slew / NS, energy=energy * 1e12, charge=charge * 1e12)
