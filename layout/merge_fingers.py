#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py: extracted drawn cells with parallel fingers merged
# ============================================================================
"""Extracts each drawn cell through layout/extract.toml and writes build/merged/CELL.spice,
in which the parallel fingers of every MOS device are one instance with m fingers."""

import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "layout/extract.toml"
RAW = "build/extracted"
MERGED = "build/merged"

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVE_MODELS = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}
JUNCTION = ("ad", "pd", "as", "ps")
CARDS = (".subckt", ".ends", ".global")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)


class MergeError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict            # every parameter as written, in its order
    count: float = 1.0      # m of the line

    def key(self):
        others = tuple(sorted((name, number(value)) for name, value in self.values.items()
                              if name not in (*JUNCTION, "m", "pre_layout")))
        return self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), others

    def junction(self, name):
        return number(self.values.get(name, "0"))


@dataclass
class Device:
    first: Finger
    fingers: list = field(default_factory=list)

    def line(self):
        first, count = self.first, sum(finger.count for finger in self.fingers)
        drain = {"ad": 0.0, "pd": 0.0}
        source = {"as": 0.0, "ps": 0.0}
        for finger in self.fingers:
            # A finger drawn the other way round has its source on our drain node.
            same = (finger.drain, finger.source) == (first.drain, first.source)
            drain["ad"] += finger.count * finger.junction("ad" if same else "as")
            drain["pd"] += finger.count * finger.junction("pd" if same else "ps")
            source["as"] += finger.count * finger.junction("as" if same else "ad")
            source["ps"] += finger.count * finger.junction("ps" if same else "pd")
        values = dict(first.values)
        values |= {name: f"{total / count:.9g}" for name, total in (drain | source).items()}
        values["m"] = f"{count:g}"
        values["pre_layout"] = "0"
        words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
        return " ".join(words + [f"{name}={value}" for name, value in values.items()])


def read_finger(words, line_number):
    """The MOS instance of one line, or MergeError naming the line."""
    where = f"line {line_number}: '{' '.join(words)[:100]}'"
    if len(words) < 6 or words[5] not in MOS_MODELS or words[0][0] not in "Xx":
        raise MergeError(f"{where}: not of the form 'X... drain gate source bulk model parameters'")
    if any("=" in word for word in words[1:6]):
        raise MergeError(f"{where}: a terminal or the model holds '='")
    values = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise MergeError(f"{where}: '{word}' is no parameter=value")
        name = name.lower()
        if name in values:
            raise MergeError(f"{where}: {name} is given twice")
        try:
            number(value)
        except ValueError:
            raise MergeError(f"{where}: {name}={value} is no number") from None
        values[name] = value
    for name in ("w", "l"):
        if name not in values:
            raise MergeError(f"{where}: no {name}")
    count = number(values.get("m", "1"))
    if count <= 0:
        raise MergeError(f"{where}: m={values['m']}")
    return Finger(words[0], *words[1:5], words[5], values, count)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def passive(words):
    """Whether the line is a resistor, capacitor or kit passive, as Magic and signoff write them."""
    letter = words[0][0].upper()
    if letter in "RC":
        return len(words) >= 4
    if letter != "X":
        return False
    plain = [word for word in words if "=" not in word]
    return len(plain) >= 4 and plain[-1] in PASSIVE_MODELS and words[len(plain) - 1] == plain[-1]


def merge(text):
    """(the merged netlist, MOS instances before, after, shorted dummies dropped)."""
    output, devices, before, dropped = [], {}, 0, 0
    after_mos = False
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            output.append(line)
            continue
        if words[0].startswith("+"):
            if after_mos:
                raise MergeError(f"line {index}: a continuation of a MOS line, which this merge does not read")
            output.append(line)
            continue
        after_mos = False
        if words[0].startswith("."):
            if words[0].lower() not in CARDS:
                raise MergeError(f"line {index}: unknown card '{words[0]}'")
            if words[0].lower() == ".ends":
                devices = {}
            output.append(line)
            continue
        if any(word in MOS_MODELS for word in words):
            mos = read_finger(words, index)
            before += 1
            after_mos = True
            if len({mos.drain, mos.gate, mos.source, mos.bulk}) == 1:
                dropped += 1
                continue
            key = mos.key()
            if key not in devices:
                devices[key] = Device(mos)
                output.append(devices[key])
            devices[key].fingers.append(mos)
            continue
        if passive(words):
            output.append(line)
            continue
        raise MergeError(f"line {index}: unknown element '{line.strip()[:100]}'")
    merged = [entry for entry in output if isinstance(entry, Device)]
    lines = [entry.line() if isinstance(entry, Device) else entry for entry in output]
    return "\n".join(lines) + "\n", before, len(merged), dropped


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def build(cell, config):
    target = ROOT / MERGED / f"{cell}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    # Removed first, so that a failed extraction leaves no netlist of an older layout.
    target.unlink(missing_ok=True)

    done = subprocess.run(["signoff", "extract", config, cell, "--to", RAW], cwd=ROOT, capture_output=True, text=True)
    raw = ROOT / RAW / f"{cell}.spice"
    if done.returncode or not raw.is_file():
        raise MergeError(f"signoff extract failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-600:]}")

    text, before, after, dropped = merge(raw.read_text())
    header = f"* parallel fingers merged by layout/merge_fingers.py from {RAW}/{cell}.spice\n"
    target.write_text(header + text)
    print(f"{cell}: {before} MOS instances, {after} after merging ({dropped} shorted dummies dropped), {MERGED}/{cell}.spice")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="default: every cell of the configuration")
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args()
    cells = args.cells or [cell["name"] for cell in tomllib.loads((ROOT / args.config).read_text()).get("cell", [])]
    if not cells:
        print(f"merge_fingers.py: {args.config} lists no cell", file=sys.stderr)
        return 1
    status = 0
    for cell in cells:
        try:
            build(cell, args.config)
        except MergeError as error:
            print(f"merge_fingers.py: {cell}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
