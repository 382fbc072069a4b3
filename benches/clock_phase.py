#!/usr/bin/env python3
# ============================================================================
# clock_phase.py: calibration with the clock delayed across one LO period
# ============================================================================
"""Runs the cal bench at tt with five mismatch seeds and the calibration clock delayed
by 0, 1/4, 1/2 and 3/4 of an LO period, and writes doc/clock_phase.rst."""

import argparse
import datetime
import hashlib
import json
import math
import os
import re
import shlex
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

from run_record import NGSPICE_ERROR, NUMBER, changes, figures_of, git, launch, list_table, paragraph, section

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/slamixcal.toml"
LIMIT_FILES = ("signoff/slamixcal.limits.toml", CONFIG)
DECK = "benches/cal.sp"
STEPS = 4
SAMPLES = 5
FIGURES = ("offset_pre_mv", "offset_mv", "done_ns", "code")
GATES = ("offset_trimmed", "cal_time")
WATCHED = ("circuits", "rtl", "benches", "mixer_measure", "build/rtl", "build/layout")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def snapshot():
    """A hash of every file that the runs read from the tree."""
    found = {}
    for folder in WATCHED:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                found[str(path.relative_to(ROOT))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


# ---------------------------------------------------------------------------
# Deck and limits
# ---------------------------------------------------------------------------

def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(meg|mil|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise ValueError(f"{word!r} is not a plain number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def spice_value(word, params, depth=0):
    """A plain number, or a {expression} of numbers, deck parameters and + - * / ( )."""
    word = word.strip()
    if not (word.startswith("{") and word.endswith("}")):
        return spice_number(word)
    if depth > 8:
        raise ValueError(f"{word!r} refers to itself")

    def term(match):
        token = match[0]
        if token[0].isdigit() or token[0] == ".":
            return repr(spice_number(token))
        if token.lower() not in params:
            raise ValueError(f"{word!r} names {token}, which the deck does not set")
        return repr(spice_value(params[token.lower()], params, depth + 1))

    expression = re.sub(r"(?i)(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*|[a-z_]\w*", term, word[1:-1])
    if not re.fullmatch(r"[-+*/(). 0-9e]*", expression):
        raise ValueError(f"{word!r} is not a plain expression")
    return float(eval(expression, {"__builtins__": {}}))


def deck_lines(path, seen=()):
    """The bench's lines with continuations joined and its bench files read in; the circuits are left out."""
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        included = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if not included:
            yield line
            continue
        other = (path.parent / included[1]).resolve()
        if other.parent == path.parent.resolve() and other not in seen:
            yield from deck_lines(other, (*seen, path))


def read_deck():
    """flo, the reset release and the clock's rise, high time and period, as the cal bench sets them."""
    params, pulse = {}, None
    for line in deck_lines(ROOT / DECK):
        if re.match(r"(?i)^\s*\.param\s", line):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line.split(None, 1)[1]):
                params[name.lower()] = value
        elif found := re.match(r"(?i)^\s*vclk\s+\S+\s+\S+\s+pulse\s*\(([^)]*)\)", line):
            pulse = found[1].split()
    if "flo" not in params:
        raise ValueError(f"{DECK} and its bench files set no .param flo")
    if not pulse or len(pulse) < 7:
        raise ValueError(f"{DECK} and its bench files hold no Vclk pulse of seven values")
    value = lambda word: spice_value(word, params)
    return {"flo_hz": value(params["flo"]), "release_s": value(params["release"]),
            "clock_rise_s": value(pulse[3]), "clock_high_s": value(pulse[5]), "clock_period_s": value(pulse[6])}


def read_gates():
    """{row: (figure, max, min, unit)} of the gating rows, from the limit files."""
    rows = {}
    for path in LIMIT_FILES:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[row["name"]] = row | {"file": path}
    missing = [name for name in GATES if name not in rows]
    if missing:
        raise ValueError(f"no row {', '.join(missing)} in {' or '.join(LIMIT_FILES)}")
    return {name: {"figure": rows[name]["figure"].rpartition(".")[2].lower(), "min": rows[name].get("min"),
                   "max": rows[name].get("max"), "unit": rows[name].get("unit", ""), "file": rows[name]["file"]} for name in GATES}


def bound(gate):
    words = [f"at least {gate['min']:g} {gate['unit']}" if gate["min"] is not None else "",
             f"at most {gate['max']:g} {gate['unit']}" if gate["max"] is not None else ""]
    return " and ".join(word.strip() for word in words if word)


def judge(run, gates):
    """Why a run misses a gating row, or ""."""
    if run["fault"]:
        return run["fault"]
    for name, gate in gates.items():
        values = run["figures"].get(gate["figure"])
        if not values:
            return f"{gate['figure']} not printed"
        for value in values:
            if not math.isfinite(value):
                return f"{gate['figure']} is not a number"
            if gate["min"] is not None and value < gate["min"] or gate["max"] is not None and value > gate["max"]:
                return f"{gate['figure']} = {value:.4g}, not {bound(gate)} ({name})"
    return ""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def delays_of(lo):
    return [f"{step / STEPS / lo:.7g}" for step in range(STEPS)]


def run_sweep(work, jobs, lo):
    out, log = work / "signoff", work / "signoff.log"
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    command = ["signoff", "sim", CONFIG, "cal", "--corner", "tt", "--samples", str(SAMPLES),
               "--at", "clk_delay=" + ",".join(delays_of(lo)), "-j", str(jobs), "--out", str(shown)]
    code, cpu = launch(command, log, ROOT)
    return code, cpu, command


def read_sweep(work, lo):
    """The runs, the rows and the netlists, as the run folder and the log of signoff sim give them."""
    delays, out = delays_of(lo), work / "signoff"
    text = (work / "signoff.log").read_text(errors="replace") if (work / "signoff.log").exists() else ""

    def step_of(word):
        return next((step for step, delay in enumerate(delays) if abs(float(word) - float(delay)) < 1e-15), None)

    runs = {}
    for step, delay in enumerate(delays):
        for seed in range(1, SAMPLES + 1):
            runs[(step, seed)] = {"step": step, "delay_ps": 1e12 * float(delay), "seed": seed, "figures": {}, "fault": "", "folder": ""}
    folders = sorted(folder for folder in (out / "spec" / "cal").iterdir() if folder.is_dir()) if (out / "spec" / "cal").is_dir() else []
    for folder in folders:
        match = re.fullmatch(r"tt_clk_delay_(.+)_sample_(\d+)", folder.name)
        step = step_of(match[1]) if match else None
        if step is None or (step, int(match[2])) not in runs:
            continue
        run = runs[(step, int(match[2]))]
        run["folder"] = folder.name
        logs = {name: (folder / name).read_text(errors="replace") for name in ("run.log", "post.log") if (folder / name).exists()}
        for body in logs.values():
            for key, values in figures_of(body).items():
                run["figures"].setdefault(key, []).extend(values)
        faults = []
        if errors := NGSPICE_ERROR.findall(logs.get("run.log", "")):
            faults.append(f"ngspice: {errors[0].strip()}")
        if not (folder / "cal.raw").exists():
            faults.append("no rawfile cal.raw")
        if "post.log" not in logs:
            faults.append("no output of cal.py")
        elif withheld := re.search(r"(?m)^figures withheld.*$", logs["post.log"]):
            faults.append(withheld[0])
        if unread := [name for name, values in run["figures"].items() if not all(map(math.isfinite, values))]:
            faults.append(f"no number for {', '.join(unread)}")
        run["fault"] = "; ".join(faults)

    # signoff sim counts the failed runs of each delay and names the first
    for match in re.finditer(r"(?m)^cal tt clk_delay=(\S+) mismatch: (\d+) of \d+ runs failed: (.*)$", text):
        step = step_of(match[1])
        if step is None:
            continue
        group = [run for (where, _), run in runs.items() if where == step]
        named = re.search(r"see (\S+?)/\w+\.log\s*$", match[3])
        for run in group:
            if named and run["folder"] == Path(named[1]).name and not run["fault"]:
                run["fault"] = match[3]
        missing = int(match[2]) - sum(bool(run["fault"]) for run in group)
        for run in group:
            if missing > 0 and not run["fault"]:
                run["fault"] = f"one of {match[2]} runs that signoff sim counted as failed at this delay"
                missing -= 1
    for run in runs.values():
        if not run["fault"] and not run["figures"]:
            run["fault"] = "no run was made" if not run["folder"] else "no figure was printed"

    # signoff sim names the netlists last, as the schematics or as those configured
    rows = re.findall(r"(?m)^row (\w+), (.*)$", text)
    said = re.search(r"(?m)^Not a sign-off\. (.+?); runs in ", text)
    if not said:
        rows.append(("netlist", "signoff sim did not say which netlists it simulated"))
        for run in runs.values():
            run["fault"] = run["fault"] or "signoff sim did not say which netlists it simulated"
    made = next((out / "spec" / "cal" / run["folder"] / "cells.spice" for run in runs.values() if run["folder"]), None)
    cells = {}
    if made and made.exists():
        # signoff's own line for a cell comes first; a comment of the netlist itself can repeat the name
        for name, how in re.findall(r"(?m)^\* (slamixcal\w*)(?:, (.+))?$", made.read_text()):
            cells.setdefault(name, how or "schematic")
    netlists = {"said": said[1] if said else "", "cells": cells,
                "digest": hashlib.sha256(made.read_bytes()).hexdigest()[:12] if made and made.exists() else "none"}
    return list(runs.values()), rows, netlists


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------


def entry(run, name):
    values = run["figures"].get(name)
    if not values:
        return "not printed"
    digits = 5 if name == "done_ns" else 4
    return " / ".join(f"{value:.0f}" if name == "code" and math.isfinite(value) else f"{value:.{digits}g}" for value in values)


def phase_words(deck, runs):
    """Sentences on the LO phase at the decisions and on the reset release, from the deck's own values."""
    lo, period = deck["flo_hz"], deck["clock_period_s"]
    ratio = lo * period
    if abs(ratio - round(ratio)) < 1e-6:
        first = (f"The LO at {lo / 1e6:g} MHz is exactly {round(ratio)} periods of the {1e-6 / period:g} MHz calibration "
                 "clock, so every comparator decision of a calibration sees the same LO phase.")
    else:
        first = (f"The LO at {lo / 1e6:g} MHz is {ratio:.4g} periods of the {1e-6 / period:g} MHz calibration clock, "
                 "so the LO phase moves from one comparator decision to the next.")
    inside = []
    for delay in sorted({run["delay_ps"] * 1e-12 for run in runs}):
        phase = (deck["release_s"] - delay) % period
        inside.append(deck["clock_rise_s"] < phase < deck["clock_rise_s"] + deck["clock_high_s"])
    release = f"{deck['release_s'] * 1e9:g} ns"
    last = (f"The reset release stays at {release}, inside the clock's high phase at every delay." if all(inside) else
            f"The reset release stays at {release}, which falls outside the clock's high phase at {len(inside) - sum(inside)} of the delays.")
    return first, last


def write_doc(path, runs, rows, netlists, record, gates):
    deck = record["deck"]
    lo = deck["flo_hz"]
    verdicts = [judge(run, gates) for run in runs]
    met = sum(not verdict for verdict in verdicts)
    table = [[f"{run['delay_ps']:.1f}", run["seed"], *(entry(run, name) for name in FIGURES), verdict or "met", run["folder"] or "none"]
             for run, verdict in zip(runs, verdicts)]
    spread = []
    for step in range(STEPS):
        group = [(run, verdict) for run, verdict in zip(runs, verdicts) if run["step"] == step]
        ranges = []
        for name in ("offset_mv", "offset_pre_mv", "done_ns"):
            values = [value for run, _ in group if not run["fault"] for value in run["figures"].get(name, []) if math.isfinite(value)]
            digits = 5 if name == "done_ns" else 4
            ranges.append(f"{min(values):.{digits}g} to {max(values):.{digits}g}" if values else "none")
        spread.append([f"{group[0][0]['delay_ps']:.1f}", *ranges, f"{sum(not verdict for _, verdict in group)} of {len(group)}"])
    first, last = phase_words(deck, runs)
    moves = []
    for seed in sorted({run["seed"] for run in runs}):
        good = [run for run in runs if run["seed"] == seed and not run["fault"]]
        codes = [value for run in good for value in run["figures"].get("code", [])]
        offsets = [value for run in good for value in run["figures"].get("offset_mv", [])]
        if len(good) > 1 and codes and offsets:
            moves.append((max(codes) - min(codes), max(offsets) - min(offsets)))
    if moves:
        shifted = sum(code > 0 for code, _ in moves)
        largest = max(code for code, _ in moves)
        finding = (f"Over the four delays, the final code of {shifted} of the {len(moves)} seeds changed, by at most "
                   f"{largest:.0f} code{'s' * (largest != 1)}, and the offset after trim of a seed moved by at most "
                   f"{max(offset for _, offset in moves):.3g} mV.")
    else:
        finding = "No seed gave figures at more than one delay, so the effect of the delay is not known."
    limits = " and ".join(f"{gate['figure']} {bound(gate)} ({name})" for name, gate in gates.items())

    parts = ["======================================\nslamixcal calibration clock phase\n======================================",
             paragraph(f"""
        {first} The LO-rate ripple at the IF pins is kept out of the decision by the comparator's
        two-section RC low-pass. The cal bench was run at tt with the calibration clock delayed by
        0, 1/4, 1/2 and 3/4 of the LO period ({1e12 / lo:.1f} ps), each with the {SAMPLES} mismatch
        seeds of the offset rows, to find whether the trimmed offset depends on the LO phase at
        which the comparator decides. {last}"""),
             paragraph(f"""
        The LO frequency and the clock's timing are read from {DECK} and the bench files that it
        includes, and the delay is set through the deck's .param clk_delay by ``signoff sim --at``.
        The seeds are those that signoff sim draws for a row's samples, 1 to {SAMPLES}.""")]

    parts += [section(1, "Results"), paragraph(f"""
        The figures of each run are given below: the offset before trim, the offset after trim,
        the time from reset release to cal_done, and the final code. Each run is held to
        {limits}, read from {" and ".join(sorted({gate["file"] for gate in gates.values()}))}. A run
        that failed, or a figure that was not printed or was not a number, is a miss."""),
              list_table(["Delay (ps)", "Seed", "offset_pre_mv", "offset_mv", "done_ns", "Code", "Verdict", "Run folder"],
                         table, [8, 5, 11, 10, 9, 6, 26, 25])]

    parts += [paragraph(f"The range over the seeds at each delay is given below, from the runs that did not fail. {finding}"),
              list_table(["Delay (ps)", "offset_mv", "offset_pre_mv", "done_ns", "Runs that met"], spread, [12, 18, 18, 18, 14])]

    parts += [section(2, "Verdict"), paragraph("""
        signoff sim judged the rows of the cal bench over all of these runs, as printed below."""),
              list_table(["Row", "signoff sim"], [[name, text] for name, text in rows] or [["none", "no row line was printed"]], [20, 80])]
    if met == len(runs):
        parts += [paragraph(f"Every one of the {len(runs)} runs met {limits}.")]
    else:
        parts += [paragraph(f"""
            {len(runs) - met} of the {len(runs)} runs did not meet {limits}. Each is listed with
            its reason in the table of section 1.""")]

    watched = record.get("watched", WATCHED[:5])
    simulated = [f"{name} ({how})" for name, how in netlists["cells"].items()]
    simulated = " and ".join(filter(None, [", ".join(simulated[:-1]), *simulated[-1:]])) or "no cell"
    netlist_words = (f"""signoff sim printed "{netlists['said']}" for the netlists that it simulated. It
        supplied {simulated} in cells.spice (SHA-256 {netlists['digest']}), and the blocks that
        it does not list come from the circuit files that the deck includes.""" if netlists["said"] else
                     "signoff sim did not say which netlists it simulated.")
    parts += [section(3, "Run"), paragraph(f"""
        {netlist_words} The run was made on {record['date']} at commit {record['commit']}{record['dirty']},
        by the command below, which ran signoff sim with at most {record['jobs']} simulations at a
        time. It took {record['wall_min']:.1f} minutes and {record['cpu_min']:.1f} CPU-minutes, and
        signoff sim ended with exit status {record['exit']}."""), f"::\n\n    {record['command']}",
              paragraph("The signoff sim command that it ran is given below."), f"::\n\n    {record['signoff']}",
              paragraph(f"""
        These files of the tree changed while the runs were made: {', '.join(record['moved'])}.
        Each run folder keeps the deck that ngspice ran.""" if record.get("moved") else f"""
        No file of {", ".join(watched[:-1])} or {watched[-1]} changed while the runs were made.""")]
    path.write_text("\n\n".join(parts) + "\n")
    return met == len(runs)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/clock_phase", help="folder for the runs and their record")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--doc", default="doc/clock_phase.rst")
    parser.add_argument("--rewrite", action="store_true", help="write the document again from the folder and record of the last run")
    args = parser.parse_args()

    work = (ROOT / args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    stored = work / "runs.json"
    gates = read_gates()
    if args.rewrite:
        record = json.loads(stored.read_text())["record"]
    else:
        deck = read_deck()
        started = time.monotonic()
        date = datetime.datetime.now(datetime.timezone.utc)
        before, changed, commit = snapshot(), changes(), git("rev-parse", "--short", "HEAD") or "unknown"
        code, cpu, command = run_sweep(work, max(1, args.jobs), deck["flo_hz"])
        after = snapshot()
        moved = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
        record = {"date": date.strftime("%Y-%m-%d %H:%M UTC"), "commit": commit, "moved": moved, "watched": WATCHED,
                  "dirty": f", with uncommitted changes in {', '.join(changed)}" if changed else "", "jobs": max(1, args.jobs),
                  "wall_min": (time.monotonic() - started) / 60, "cpu_min": cpu / 60, "exit": code, "deck": deck,
                  "command": shlex.join(["python3", "benches/clock_phase.py", *sys.argv[1:]]), "signoff": shlex.join(command)}
    runs, rows, netlists = read_sweep(work, record["deck"]["flo_hz"])
    stored.write_text(json.dumps({"record": record, "runs": runs, "rows": rows, "netlists": netlists}, indent=1))

    met = write_doc(ROOT / args.doc, runs, rows, netlists, record, gates)
    failed = sum(bool(run["fault"]) for run in runs)
    print(f"{failed} of {len(runs)} runs failed; every run met {' and '.join(GATES)}: {'yes' if met else 'no'}; table in {args.doc}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
