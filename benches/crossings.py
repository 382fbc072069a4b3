#!/usr/bin/env python3
# ============================================================================
# crossings.py: shortest block benches at the crossing corners
# ============================================================================
"""Runs each block's shortest bench once at every corner of benches/crossings.toml
and writes the figures, judged where a row applies, to doc/crossings.rst. With
--drawn, the benches of the drawn core run on its extracted layout, through
benches/crossings_drawn.toml, into doc/crossings_drawn.rst."""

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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from run_record import NGSPICE_ERROR, changes, figures_of, git, launch, list_table, paragraph, section

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
DRAWN_CONFIG = "benches/crossings_drawn.toml"
SIGNOFF_CONFIG = "signoff/slamixcal.toml"
PAIR_CONFIG = "signoff/slamixcal_iq.toml"
LIMIT_FILES = ("signoff/slamixcal.limits.toml", SIGNOFF_CONFIG, "signoff/slamixcal_iq.limits.toml", PAIR_CONFIG)
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"


# ---------------------------------------------------------------------------
# Benches and judged figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    block: str
    name: str
    deck: str = ""          # a hand-run deck, or else a bench of CONFIG run by signoff sim
    samples: int = 0


BENCHES = [
    Bench("core", "band2140"),
    Bench("core", "band960"),
    Bench("bias", "startup"),
    Bench("bias", "stability"),
    Bench("follower", "ifbuf", "benches/blocks/ifbuf.sp"),
    Bench("DAC", "dac", "benches/blocks/dac.sp"),
    Bench("comparator", "comp", "benches/blocks/comp.sp"),
    Bench("SAR with comparator", "cosim_sar", "benches/blocks/cosim_sar.sp"),
    Bench("whole IP", "cal", samples=2),
    Bench("LO buffer", "lobuf"),
]

# benches of the drawn core, run again on its extracted layout
DRAWN_BENCHES = ("band2140", "band960")

# pass criteria that the block benches print
OWN = {
    ("comp", "wrong_decisions"): {"max": 0, "text": "0 (the bench's count of wrong decisions)"},
    ("cosim_sar", "code"):       {"equals": "code_expected", "text": "equal to code_expected"},
}


@dataclass
class Limit:
    text: str
    low: float = None
    high: float = None
    equals: str = ""
    stretch: bool = False

    def judge(self, value, figures):
        if not math.isfinite(value):
            return "not a number"
        if self.equals:
            other = figures.get(self.equals)
            if other is None:
                return f"{self.equals} not printed"
            return "" if value == other[-1] else f"not {self.equals} ({other[-1]:g})"
        if self.low is not None and value < self.low or self.high is not None and value > self.high:
            return "outside"
        return ""


def read_limits():
    """{(bench, figure, row): Limit} for every row whose figure a bench here prints, and the benches' own criteria."""
    names = {bench.name for bench in BENCHES}
    limits = {}
    for path in LIMIT_FILES:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            source, _, figure = row.get("figure", "").rpartition(".")
            if source not in names:
                continue
            low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
            words = [f"at least {low:g} {unit}" if low is not None else "", f"at most {high:g} {unit}" if high is not None else ""]
            if low is not None and high is not None and low == -high:
                words = [f"within +-{high:g} {unit}"]
            stretch = row.get("stretch", False)
            text = " and ".join(word.strip() for word in words if word) + f" ({row['name']}" + ", stretch" * stretch + ")"
            limits[(source, figure.lower(), row["name"])] = Limit(text, low, high, stretch=stretch)
    for (bench, figure), own in OWN.items():
        limits[(bench, figure, "")] = Limit(own["text"], high=own.get("max"), low=own.get("max"), equals=own.get("equals", ""))
    return limits


def configuration(path=None):
    """CONFIG with the lists of its included file added, as signoff reads it."""
    data = tomllib.loads((ROOT / (path or CONFIG)).read_text())
    if "include" in data:
        for key, value in configuration(data.pop("include")).items():
            data[key] = value + data.get(key, []) if isinstance(value, list) else data.get(key, value)
    return data


def same_benches():
    """Why the bench entries of CONFIG differ from those of the two sign-off configurations, or ""."""
    ours = {entry["name"]: entry for entry in configuration().get("bench", [])}
    theirs = {}
    for path in (SIGNOFF_CONFIG, PAIR_CONFIG):
        theirs |= {entry["name"]: entry for entry in tomllib.loads((ROOT / path).read_text()).get("bench", [])}
    differ = sorted(name for name in ours.keys() | theirs.keys() if ours.get(name) != theirs.get(name))
    return f"the bench entries {', '.join(differ)} of {CONFIG} differ from {SIGNOFF_CONFIG} and {PAIR_CONFIG}" if differ else ""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class Run:
    bench: Bench
    crossing: str
    sample: int = 0
    figures: dict = field(default_factory=dict)
    fault: str = ""
    cpu_s: float = 0.0
    started: str = ""
    command: str = ""
    folder: str = ""
    netlist: str = ""

    def fail(self, reason):
        self.fault = f"{self.fault}; {reason}" if self.fault else reason


def check_figures(run):
    if not run.figures:
        run.fail("no line 'name = number' was printed")
    unread = [name for name, values in run.figures.items() if not all(map(math.isfinite, values))]
    if unread:
        run.fail(f"no number for {', '.join(unread)}")


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12] if path.is_file() else "none"


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S")


def rawfiles(deck):
    text = (ROOT / deck).read_text()
    return re.findall(r"(?im)^\s*write\s+(\S+\.raw)\b", text)


def run_signoff(bench, crossing, work, netlists):
    out, log = work / crossing / bench.name, work / crossing / f"{bench.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench.name, "--corner", crossing, "-j", "1", "--out", shown(out)]
    if bench.samples:
        command += ["--samples", str(bench.samples)]
    started = now()
    code, cpu = launch(command, log, ROOT)
    text = log.read_text(errors="replace")
    last = (text.strip().splitlines() or ["no output"])[-1]
    entry = next(entry for entry in configuration()["bench"] if entry["name"] == bench.name)
    written = rawfiles(entry["deck"])

    spec = out / "spec" / bench.name
    folders = sorted(folder for folder in spec.iterdir() if folder.is_dir()) if spec.is_dir() else []
    runs = []
    for folder in folders:
        sample = re.search(r"_sample_(\d+)$", folder.name)
        run = Run(bench, crossing, int(sample[1]) if sample else 0, started=started, command=shlex.join(command),
                  folder=shown(folder), netlist=digest(folder / "cells.spice"))
        logs = {name: (folder / name).read_text(errors="replace") for name in ("run.log", "post.log") if (folder / name).exists()}
        for body in logs.values():
            for key, values in figures_of(body).items():
                run.figures.setdefault(key, []).extend(values)
        if "run.log" not in logs:
            run.fail("ngspice left no run.log")
        elif errors := NGSPICE_ERROR.findall(logs["run.log"]):
            run.fail(f"ngspice: {errors[0].strip()}")
        if "post" in entry:
            missing = [name for name in written if not (folder / name).exists()]
            if missing:
                run.fail(f"no rawfile {', '.join(missing)}")
            if "post.log" not in logs:
                run.fail("the post script did not run")
            elif withheld := re.search(r"(?m)^.*\bwithheld\b.*$", logs["post.log"]):
                run.fail(withheld[0].strip())
            elif "Traceback" in logs["post.log"]:
                run.fail("the post script raised: " + logs["post.log"].strip().splitlines()[-1])
        check_figures(run)
        runs.append(run)

    if not runs:
        runs = [Run(bench, crossing, sample, started=started, command=shlex.join(command), folder=shown(out))
                for sample in (range(1, bench.samples + 1) if bench.samples else [0])]
        for run in runs:
            run.fail(f"signoff sim ran nothing (exit {code}): {last}")
    elif code != 0:
        # signoff sim counts the failed runs of a crossing and names the first
        group = re.search(rf"(?m)^{re.escape(bench.name)} {re.escape(crossing)}(?: mismatch)?: (.*)$", text)
        reason = group[1] if group else last
        named = re.search(r"see (\S+?)/\w+\.log\s*$", reason)
        counted = re.match(r"(\d+) of \d+ runs failed", reason)
        for run in runs:
            if named and Path(named[1]).name == Path(run.folder).name and reason not in run.fault:
                run.fail(f"signoff sim: {reason}")
        missing = (int(counted[1]) if counted else 1) - sum(bool(run.fault) for run in runs)
        for run in runs:
            if missing > 0 and not run.fault:
                run.fail(f"signoff sim exit {code}: {reason}")
                missing -= 1
    said = {"schematic": "Schematic of", "extracted": "Extracted netlists"}[netlists]
    if said not in text:
        for run in runs:
            run.fail(f"signoff sim did not report a run on {netlists} netlists")
    for run in runs:
        run.cpu_s = cpu / len(runs)
    return runs


def hand_deck(path, corner):
    """The deck with its project files read in, and the crossing's models, temperature and supply."""

    def lines_of(file):
        for line in file.read_text().splitlines():
            included = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
            if included:
                yield f"* {line.strip()}"
                yield from lines_of((file.parent / included[1]).resolve())
            else:
                yield line

    sections = {"moslv": f"mos_{corner['process']}", "moshv": f"mos_{corner['process']}", "res": f"res_{corner.get('res', 'typ')}",
                "cap": f"cap_{corner.get('cap', 'typ')}", "hbt": f"hbt_{corner.get('hbt', 'typ')}"}
    lines = []
    for line in lines_of(path):
        library = re.match(r"(?i)^\s*\.lib\s+\S*corner(\w+)\.lib\s+\S+", line)
        if library:
            kind = library[1].lower()
            if kind not in sections:
                raise ValueError(f"{line.strip()}: no section of this crossing for it")
            line = f".lib {KIT}/models/corner{library[1]}.lib {sections[kind]}"
        elif re.match(r"(?i)^\s*\.temp\b", line):
            line = f".temp {corner['temp']}"
        elif re.match(r"(?i)^\s*\.param\s+vdd\s*=\s*\S+\s*$", line):
            line = f".param vdd={corner['vdd']}"
        lines.append(line.replace("$ROOT", "."))
    if not any(re.match(r"(?i)^\.param vdd=", line) for line in lines):
        raise ValueError("the deck sets no .param vdd on a line of its own")
    if not any(re.match(r"(?i)^\.temp ", line) for line in lines):
        lines.insert(1, f".temp {corner['temp']}")
    return "\n".join(lines) + "\n"


def run_hand(bench, crossing, corner, work):
    folder = work / crossing / bench.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench.name}.sp"
    command = ["ngspice", "-b", deck.name]
    run = Run(bench, crossing, command=f"{shlex.join(command)} (in {shown(folder)})", folder=shown(folder))
    try:
        deck.write_text(hand_deck(ROOT / bench.deck, corner))
    except (OSError, ValueError) as error:
        run.fail(f"no deck written: {error}")
        return [run]
    run.netlist = digest(deck)

    # The kit's start-up file loads the OSDI models, and d_cosim finds the SAR image
    # through a relative link, because ngspice lowers the case of a path in sim_args.
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    link = folder / "build"
    if not link.exists():
        link.symlink_to(ROOT / "build")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run.started = now()
    code, run.cpu_s = launch(command, folder / f"{bench.name}.log", folder, environment)
    text = (folder / f"{bench.name}.log").read_text(errors="replace")
    run.figures = figures_of(text)
    errors = NGSPICE_ERROR.findall(text)
    if code != 0 or errors:
        run.fail(f"ngspice exit {code}" + (f": {errors[0].strip()}" if errors else ""))
    check_figures(run)
    return [run]


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def passives(corner):
    parts = {corner.get(kind, "typ") for kind in ("res", "cap", "hbt")}
    if parts == {"typ"}:
        return "typical"
    if len(parts) == 1:
        return parts.pop()
    return ", ".join(f"{kind} {corner.get(kind, 'typ')}" for kind in ("res", "cap", "hbt"))


def where(run):
    return f"{run.bench.name} at {run.crossing}" + f", seed {run.sample}" * bool(run.sample)


def cell(run, figure, limit, failures):
    """The table's entry for one figure of one run; a judged miss is added to failures."""
    values = run.figures.get(figure)
    if values is None:
        if limit:
            failures.append((where(run), f"{figure} not printed" + f" ({run.fault})" * bool(run.fault)))
            return "not printed, fail"
        return "not printed"
    text = " / ".join(number(value) for value in values)
    if run.fault:
        if limit:
            failures.append((where(run), f"{figure} = {text} from a failed run ({run.fault})"))
        return f"{text}, run failed"
    if not limit:
        return text
    missed = [why for why in (limit.judge(value, run.figures) for value in values) if why]
    if not missed:
        return text
    if limit.stretch:
        return f"{text}, stretch missed"
    failures.append((where(run), f"{figure} = {text} misses {limit.text}" if missed[0] == "outside" else
                     f"{figure} = {text}, {missed[0]}, against {limit.text}"))
    return f"{text}, fail"


def write_doc(path, corners, runs, limits, record):
    names = [corner["name"] for corner in corners]
    failures, judged, other = [], [], []
    for bench in BENCHES:
        for sample in range(1, bench.samples + 1) if bench.samples else [0]:
            chosen = {}
            for name in names:
                found = [run for run in runs if run.bench == bench and run.crossing == name and run.sample == sample]
                chosen[name] = found[0] if found else Run(bench, name, sample, fault="no run was made")
            seed = f" (seed {sample})" if sample else ""
            keys = [key for key in limits if key[0] == bench.name]
            if not keys:
                failures += [(where(run), run.fault) for run in chosen.values() if run.fault]
            for key in keys:
                judged.append([bench.block, bench.name, key[1] + seed, limits[key].text,
                               *(cell(chosen[name], key[1], limits[key], failures) for name in names)])
            judged_figures = {key[1] for key in keys}
            for figure in dict.fromkeys(key for run in chosen.values() for key in run.figures):
                if figure not in judged_figures:
                    other.append([bench.block, bench.name, figure + seed, *(cell(chosen[name], figure, None, failures) for name in names)])
    crashed = [run for run in runs if run.fault]

    crossing_rows = [[corner["name"], corner["process"], passives(corner), f"{corner['temp']:g}", f"{corner['vdd']:g}"] for corner in corners]
    names_run = [bench.name for bench in BENCHES if not bench.deck]
    through = ", ".join(names_run[:-1]) + " and " + names_run[-1] if len(names_run) > 1 else "".join(names_run)
    hand = ", ".join(f"{bench.name} ({bench.block})" for bench in BENCHES if bench.deck)
    order = {bench.name: index for index, bench in enumerate(BENCHES)}
    run_rows = [[run.bench.name, run.crossing, run.sample or "none", run.started or "not started", f"``{run.command}``" if run.command else "none",
                 run.netlist or "none", f"{run.cpu_s:.1f}", run.fault or "ran"]
                for run in sorted(runs, key=lambda run: (order[run.bench.name], names.index(run.crossing), run.sample))]
    cpu = {}
    for run in runs:
        cpu[run.bench.name] = cpu.get(run.bench.name, 0.0) + run.cpu_s
    cpu_rows = [[name, f"{seconds / 60:.1f}"] for name, seconds in cpu.items()] + [["all", f"{sum(cpu.values()) / 60:.1f}"]]

    extracted = record.get("netlists") == "extracted"
    drawn = record.get("drawn", [])
    drawn = (f" {SIGNOFF_CONFIG} simulates {' and '.join(drawn)} from their extracted layouts, so these figures"
             " leave out the parasitics of those blocks." if drawn and not extracted else "")

    folders = record.get("watched", WATCHED[:-1])
    watched = ", ".join(folders[:-1]) + " or " + folders[-1]
    title = "slamixcal crossing runs of the drawn core" if extracted else "slamixcal crossing runs"
    rule = "=" * max(38, len(title))
    parts = [f"{rule}\n{title}\n{rule}", paragraph("""
        The locked corners pair the slow process with cold and wcs passives, and the fast
        process with heat and bcs passives. The shortest bench of each block is also run once,
        outside CI, at the crossings below, where process, passives (res, cap and hbt
        together), temperature and supply are set apart. These runs are a record and gate
        nothing.""")]
    if extracted:
        parts += [paragraph(f"""
            This record holds the core's benches {through} again, with the core and the DAC
            simulated from their extracted layouts as {SIGNOFF_CONFIG} simulates them. The
            schematic record of every block is doc/crossings.rst.""")]

    parts += [section(1, "Crossings"), f"The six crossings are the corners of {CONFIG}.",
              list_table(["Crossing", "Process", "Passives", "Temperature (C)", "VDD (V)"], crossing_rows, [22, 12, 14, 16, 12])]

    parts += [section(2, "Benches"), paragraph(f"""
        The benches {through} are run by ``signoff sim`` on {CONFIG}, one crossing a run.
        Its bench entries are those of {SIGNOFF_CONFIG} and {PAIR_CONFIG}, and signoff loads the crossing's models
        for every block.""")]
    if hand:
        parts += [paragraph(f"""
            The block benches {hand} are hand-run decks with model lines of their
            own. Each is copied into the run folder with the crossing's model sections, temperature
            and supply, and with its project files read in, and is run by ngspice with the kit's
            start-up file. cosim_sar holds no kit device, so only its supply and temperature follow
            the crossing.""")]
    parts += [paragraph(f"""
        The {bench.name} bench draws mismatch, and signoff sim takes no fewer than two samples,
        so it ran with seeds {" and ".join(map(str, range(1, bench.samples + 1)))} at each crossing.""") for bench in BENCHES if bench.samples]

    parts += [section(3, "Judged figures"), paragraph(f"""
        Each figure below is held to the limit of the row whose figure it is, as
        {", ".join(LIMIT_FILES[:-1])} and {LIMIT_FILES[-1]} give it, or to the pass criterion that the block
        bench prints. A figure that was not printed, was not a number, or came from a run that
        failed is a failure. A stretch row gates nothing."""),
              list_table(["Block", "Bench", "Figure", "Limit", *names], judged, [8, 8, 12, 14, *[8] * len(names)])]

    parts += [section(4, "Other figures"), paragraph("""
        The benches print the figures below as well. No row applies to them. The drift of
        out_cm is gated by gain.py and cal.py themselves, which withhold the gain and the
        offsets while the loop still moves."""),
              list_table(["Block", "Bench", "Figure", *names], other, [8, 8, 14, *[9] * len(names)])]

    parts += [section(5, "Failures")]
    if failures:
        parts += [paragraph(f"""
            {len(crashed)} of {len(runs)} runs failed, and {len(failures)} failures were found in all. Each judged
            figure that missed its limit, was not measured or came from a failed run is listed below, with
            each failed run of a bench that has no judged figure."""),
                  list_table(["Run", "Failure"], [list(entry) for entry in failures], [30, 70])]
    else:
        parts += [f"No judged figure failed, and none of the {len(runs)} runs failed."]

    source = ("the netlists that layout/merge_fingers.py builds from their layouts in build/layout, with the"
              " parallel fingers of each device merged" if record.get("merged") else
              "the netlists that signoff extracts from their layouts in build/layout")
    netlists = (f"""
        Every run simulates the core and the DAC from {source}, as {CONFIG} gives them, and the
        other blocks from their schematics.""" if extracted else f"""
        Every run simulates the schematic netlists of circuits/, since {CONFIG} gives no block
        a layout and the hand-run decks read the circuit files.{drawn}""")
    parts += [section(6, "Runs"), paragraph(f"""{netlists} The whole set was
        run on {record['date']} at commit {record['commit']}{record['dirty']}, by the command
        below. It ran at most {record['jobs']} simulations at a time, one thread each, and took
        {record['wall_min']:.1f} minutes."""), f"::\n\n    {record['command']}",
              paragraph(f"""
        These files of the tree changed while the runs were made: {', '.join(record['moved'])}.
        Each run folder keeps the deck that ngspice ran.""" if record.get("moved") else f"""
        No file of {watched} changed while the runs were made."""),
              paragraph("""
        Each run is listed below with the command that made it, its start (UTC) and its CPU
        time in seconds. The netlist column holds the first 12 hex digits of the SHA-256 of
        the netlist simulated: cells.spice in the signoff sim run folder, or the hand-run deck
        with the circuit files read in. The two seeds of cal share one signoff sim run, whose
        CPU time is split evenly between them, and a signoff sim run counts its own reading of
        the configuration and the models."""),
              list_table(["Bench", "Crossing", "Seed", "Started", "Command", "Netlist", "CPU (s)", "Result"], run_rows,
                         [8, 10, 4, 10, 34, 9, 6, 19]),
              "The CPU time of each bench over all crossings is given below.",
              list_table(["Bench", "CPU-minutes"], cpu_rows, [30, 20])]
    path.write_text("\n\n".join(parts) + "\n")
    return failures, crashed


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------


WATCHED = ("circuits", "rtl", "benches", "mixer_measure", "build/rtl", "build/layout")


def snapshot():
    """A hash of every file that the runs read from the tree."""
    found = {}
    for folder in WATCHED:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                found[shown(path)] = digest(path)
    return found


def run_all(corners, work, jobs, netlists):
    # longest first
    order = sorted(BENCHES, key=lambda bench: (bench.name != "cal", bench.deck != ""))
    tasks = [(bench, corner) for bench in order for corner in corners]
    runs = []
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [pool.submit(run_hand, bench, corner["name"], corner, work) if bench.deck else
                   pool.submit(run_signoff, bench, corner["name"], work, netlists) for bench, corner in tasks]
        for future, (bench, corner) in zip(futures, tasks):
            try:
                found = future.result()
            except Exception as error:
                found = [Run(bench, corner["name"], fault=f"the run raised {error!r}")]
            runs += found
            for run in found:
                label = f"{bench.name} {corner['name']}" + f" seed {run.sample}" * bool(run.sample)
                print(f"{label:32s} " + (f"FAILED {run.fault}" if run.fault else f"{len(run.figures)} figures"), flush=True)
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/crossings", help="folder for the runs and their record")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--doc", help="default doc/crossings.rst, or doc/crossings_drawn.rst with --drawn")
    parser.add_argument("--drawn", action="store_true", help="the core's benches on its extracted layout")
    parser.add_argument("--rewrite", action="store_true", help="write the document again from the record of the last run")
    args = parser.parse_args()
    global CONFIG, BENCHES
    netlists = "schematic"
    if args.drawn:
        CONFIG, netlists = DRAWN_CONFIG, "extracted"
        BENCHES = [bench for bench in BENCHES if bench.name in DRAWN_BENCHES]
        args.work = "build/crossings_drawn" if args.work == "build/crossings" else args.work
    args.doc = args.doc or ("doc/crossings_drawn.rst" if args.drawn else "doc/crossings.rst")

    if differ := same_benches():
        print(f"crossings.py: {differ}; copy them again before running", file=sys.stderr)
        return 2
    work = (ROOT / args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    corners = configuration()["corner"]
    limits = read_limits()
    stored = work / "runs.json"

    if args.rewrite:
        saved = json.loads(stored.read_text())
        benches = {bench.name: bench for bench in BENCHES}
        runs = [Run(**entry | {"bench": benches[entry["bench"]["name"]]}) for entry in saved["runs"]]
        record = saved["record"]
    else:
        started = time.monotonic()
        before, changed, commit, date = snapshot(), changes(), git("rev-parse", "--short", "HEAD") or "unknown", now()[:16] + " UTC"
        runs = run_all(corners, work, max(1, args.jobs), netlists)
        after = snapshot()
        moved = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
        drawn = [cell["name"] for cell in tomllib.loads((ROOT / SIGNOFF_CONFIG).read_text()).get("cell", []) if "layout" in cell]
        merged = any("extracted" in cell for cell in configuration().get("cell", []))
        record = {"date": date, "commit": commit, "watched": list(WATCHED), "jobs": max(1, args.jobs), "moved": moved, "drawn": drawn, "netlists": netlists, "merged": merged,
                  "dirty": f", with uncommitted changes in {', '.join(changed)}" if changed else "",
                  "wall_min": (time.monotonic() - started) / 60,
                  "command": shlex.join(["python3", "benches/crossings.py", *sys.argv[1:]])}
        stored.write_text(json.dumps({"record": record, "runs": [asdict(run) for run in runs]}, indent=1))

    failures, crashed = write_doc(ROOT / args.doc, corners, runs, limits, record)
    print(f"{len(failures)} failures, {len(crashed)} of {len(runs)} runs failed; table in {args.doc}")
    return 1 if failures or crashed else 0


if __name__ == "__main__":
    sys.exit(main())
