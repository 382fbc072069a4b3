#!/usr/bin/env python3
# ============================================================================
# noise.py: SSB noise figure estimate from the held-LO noise runs
# ============================================================================
"""Prints nf_db, an estimate from .noise with the LO held in each state.

With the LO held the core is a linear amplifier, and .noise at 45 MHz gives every
device's share of the noise at the IF pins. At 45 MHz the RF coupling capacitor is
not the short that it is at RF, so the source's and the gate resistors' shares are
scaled by the ratio of their noise at the RF gates at 1900 MHz to that at 45 MHz.
Commutated white noise then gives SSB from the held-LO factor: F_ssb = F_held pi^2/4.
The worse of the two held states is printed.
"""

import math
import os
import sys
from pathlib import Path

from mixer_measure import read_raw

SOURCE = ("onoise_rrfp", "onoise_rrfn")
RESISTORS = ("rppd", "rsil", "rhigh")
SSB_OVER_HELD = math.pi**2 / 4


def gate_resistors(folder):
    """Noise names of the resistors between vb_rf and the RF gates, read from the core's
    netlist of this run, which is the schematic or the extracted layout."""
    lines, inside = [], False
    for line in (Path(folder) / "cells.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "slamixcal_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0] == "+" and lines:
            lines[-1] += words[1:]
        elif inside and words:
            lines.append(words)
    edges = [(words[0].lower(), words[1], words[2]) for words in lines
             if words[0][0] in "xX" and any(word in RESISTORS for word in words[3:])]
    names = []
    for gate in ("grf_p", "grf_n"):
        reached, path, frontier = {gate}, [], [gate]
        while frontier:
            net = frontier.pop()
            for name, first, second in edges:
                if net != "vb_rf" and net in (first, second) and name not in path:
                    path.append(name)
                    other = second if net == first else first
                    if other not in reached:
                        reached.add(other)
                        frontier.append(other)
        if "vb_rf" not in reached:
            raise SystemExit(f"no resistor path from {gate} to vb_rf in the core's netlist")
        names += [f"onoise_n.xcore.{name}.nr1" for name in path]
    return tuple(names)


def device_powers(path):
    """Each device's total output noise power density at the first frequency, by name."""
    plot = read_raw(path)[-1]
    names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    powers = {name: float(plot[name][0]) ** 2 for name in totals}
    spectrum = float(plot["onoise_spectrum"][0]) ** 2
    if abs(sum(powers.values()) - spectrum) > 0.02 * spectrum:
        raise SystemExit(f"{path}: the devices' shares add up to {sum(powers.values()):.3e}, not {spectrum:.3e}")
    return powers


def share(powers, names):
    missing = [name for name in names if name not in powers]
    if missing:
        raise SystemExit(f"no noise share for {', '.join(missing)}")
    return sum(powers[name] for name in names)


def held_figure(folder, state, gate_if, gate_rf, biasing):
    powers = device_powers(Path(folder) / f"noise_if_{state}.raw")
    source = share(powers, SOURCE) * share(gate_rf, SOURCE) / share(gate_if, SOURCE)
    resistors = share(powers, biasing) * share(gate_rf, biasing) / share(gate_if, biasing)
    others = sum(powers.values()) - share(powers, SOURCE) - share(powers, biasing)
    return (source + resistors + others) / source


def main(folder):
    gate_if = device_powers(Path(folder) / "noise_gate_if.raw")
    gate_rf = device_powers(Path(folder) / "noise_gate_rf.raw")
    biasing = gate_resistors(folder)
    figures = {state: 10 * math.log10(held_figure(folder, state, gate_if, gate_rf, biasing))
               for state in ("plus", "minus")}
    for state, held in figures.items():
        print(f"nf_held_{state}_db = {held:.3f}")
    print(f"nf_db = {max(figures.values()) + 10 * math.log10(SSB_OVER_HELD):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
