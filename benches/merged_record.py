#!/usr/bin/env python3
# ============================================================================
# merged_record.py: band gains and CPU, merged against unmerged fingers
# ============================================================================
"""Runs band960, band1900 and band2140 at tt, ss_cold and ff_hot on the merged netlists of
signoff/slamixcal.toml and on signoff's own extraction through benches/merged_record.toml,
and writes doc/merged_extraction.rst."""

import argparse
import json
import re
import shlex
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from run_record import NGSPICE_ERROR, changes, figures_of, git, launch, list_table, paragraph, section

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"merged": "signoff/slamixcal.toml", "unmerged": "benches/merged_record.toml"}
BENCHES = ("band960", "band1900", "band2140")
CORNERS = ("tt", "ss_cold", "ff_hot")
CELLS = ("slamixcal_core", "slamixcal_dac")
DOC = "doc/merged_extraction.rst"

# the first line that signoff writes into each kind of netlist
HEADERS = {"merged": "extracted by the project", "unmerged": "extracted by Magic"}
MOS = re.compile(r"^X\S*(?:\s+\S+){4}\s+sg13_lv_[np]mos\b(.*)$", re.M)

# expected gain step and CPU share of a merged run
GAIN_STEP_DB = 0.02
CPU_RATIO = 0.6


@dataclass
class Run:
    netlist: str
    bench: str
    corner: str
    gain_db: float = None
    cpu_s: float = 0.0
    started: str = ""
    command: str = ""
    instances: dict = field(default_factory=dict)
    fault: str = ""

    def fail(self, reason):
        self.fault = f"{self.fault}; {reason}" if self.fault else reason


def same_settings():
    """Why the two configurations would not simulate the benches alike, or ""."""
    merged, unmerged = (tomllib.loads((ROOT / CONFIGS[name]).read_text()) for name in ("merged", "unmerged"))
    if merged.get("spice") != unmerged.get("spice"):
        return "their [spice] tables differ"
    theirs = {entry["name"]: entry for entry in merged.get("bench", [])}
    ours = {entry["name"]: entry for entry in unmerged.get("bench", [])}
    if differ := [name for name in BENCHES if ours.get(name) != theirs.get(name)]:
        return f"the bench entries {', '.join(differ)} differ"
    if extracted := [cell.get("name") for cell in unmerged.get("cell", []) if "extracted" in cell]:
        return f"{CONFIGS['unmerged']} names an extracted netlist for {', '.join(extracted)}"
    missing = [cell for cell in CELLS if not any(entry.get("name") == cell and entry.get("extracted") for entry in merged.get("cell", []))]
    if missing:
        return f"{CONFIGS['merged']} names no extracted netlist for {', '.join(missing)}"
    return ""


def instances(text):
    """{cell: (MOS lines, fingers counted by m)} of a simulated cells.spice."""
    counted = {}
    for cell in CELLS:
        body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends\b", text)
        lines = MOS.findall(body[1]) if body else []
        fingers = sum(float(found[1]) if (found := re.search(r"\bm=(\S+)", line)) else 1 for line in lines)
        counted[cell] = (len(lines), round(fingers))
    return counted


def simulate(netlist, bench, corner, work):
    out = work / netlist / f"{bench}_{corner}"
    log = work / netlist / f"{bench}_{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIGS[netlist], bench, "--corner", corner, "-j", "1", "--out", str(out.relative_to(ROOT))]
    run = Run(netlist, bench, corner, command=shlex.join(command), started=time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime()))
    code, run.cpu_s = launch(command, log, ROOT)
    if code:
        lines = log.read_text(errors="replace").strip().splitlines() or ["no output"]
        run.fail(f"signoff sim exit {code}: {lines[-1]}")

    folders = sorted(path.parent for path in out.glob(f"spec/{bench}/*/run.log"))
    if len(folders) != 1:
        run.fail(f"{len(folders)} run folders under {out.relative_to(ROOT)}/spec/{bench}")
        return run
    folder = folders[0]
    cells = (folder / "cells.spice").read_text(errors="replace") if (folder / "cells.spice").exists() else ""
    if HEADERS[netlist] not in cells:
        run.fail(f"cells.spice does not hold the netlists {HEADERS[netlist]}")
    run.instances = instances(cells)
    logs = "\n".join((folder / name).read_text(errors="replace") for name in ("run.log", "post.log") if (folder / name).exists())
    if errors := NGSPICE_ERROR.findall((folder / "run.log").read_text(errors="replace")):
        run.fail(f"ngspice: {errors[0].strip()}")
    gains = figures_of(logs).get("gain_db", [])
    if len(gains) != 1:
        run.fail(f"{len(gains)} values of gain_db printed")
    else:
        run.gain_db = gains[0]
    return run


def run_all(work, jobs):
    # The merged and unmerged runs of one bench and corner run side by side, so both see the same load.
    tasks = [(netlist, bench, corner) for bench in BENCHES for corner in CORNERS for netlist in CONFIGS]
    runs = []
    with ThreadPoolExecutor(jobs) as pool:
        for run in pool.map(lambda task: simulate(*task, work), tasks):
            print(f"{run.netlist:9s} {run.bench:9s} {run.corner:8s} " + (f"FAILED {run.fault}" if run.fault else
                  f"gain_db = {run.gain_db:.3f}, {run.cpu_s:.1f} s CPU"), flush=True)
            runs.append(run)
    return runs


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def write_doc(path, runs, record):
    found = {(run.netlist, run.bench, run.corner): run for run in runs}
    rows, misses = [], []
    for bench in BENCHES:
        for corner in CORNERS:
            merged, unmerged = found.get(("merged", bench, corner)), found.get(("unmerged", bench, corner))
            if not merged or not unmerged or merged.fault or unmerged.fault:
                rows.append([bench, corner, *(f"{run.gain_db:.3f}" if run and run.gain_db is not None else "none" for run in (merged, unmerged)),
                             "none", *(f"{run.cpu_s:.0f}" if run else "none" for run in (merged, unmerged)), "none"])
                misses.append(f"{bench} at {corner}: " + "; ".join(f"{run.netlist}: {run.fault}" for run in (merged, unmerged) if run and run.fault))
                continue
            step, ratio = merged.gain_db - unmerged.gain_db, merged.cpu_s / unmerged.cpu_s
            rows.append([bench, corner, f"{merged.gain_db:.3f}", f"{unmerged.gain_db:.3f}", f"{step:+.3f}",
                         f"{merged.cpu_s:.0f}", f"{unmerged.cpu_s:.0f}", f"{ratio:.2f}"])
            if abs(step) > GAIN_STEP_DB:
                misses.append(f"{bench} at {corner}: the gain moves by {step:+.3f} dB, more than {GAIN_STEP_DB} dB")
            if ratio > CPU_RATIO:
                misses.append(f"{bench} at {corner}: the merged run takes {ratio:.2f} of the unmerged run's CPU time, more than {CPU_RATIO}")

    counts = []
    for netlist in CONFIGS:
        seen = next((run.instances for run in runs if run.netlist == netlist and run.instances), {})
        for cell in CELLS:
            lines, fingers = seen.get(cell, ("none", "none"))
            counts.append([netlist, cell, CONFIGS[netlist], str(lines), str(fingers)])

    totals = {netlist: sum(run.cpu_s for run in runs if run.netlist == netlist) for netlist in CONFIGS}
    title = "slamixcal merged extraction record"
    parts = [f"{'=' * len(title)}\n{title}\n{'=' * len(title)}", paragraph("""
        The core and the DAC are simulated from their extracted layouts. Magic writes every
        finger of a multi-finger device as an instance of its own, and layout/merge_fingers.py
        joins the parallel fingers of each device into one instance with m fingers, keeps the
        junction areas and perimeters of each node, keeps pre_layout=0 and drops the shorted
        dummies. The merged netlists in build/merged are those that the sign-off simulates.
        This record compares them with signoff's own unmerged extraction of the same layouts,
        once, outside CI. It gates nothing.""")]

    parts += [section(1, "Netlists"), paragraph(f"""
        The merged runs use {CONFIGS['merged']}, whose cells name the merged netlists, and the
        unmerged runs use {CONFIGS['unmerged']}, whose cells name only their layouts. Both
        hold the same bench entries, spice options and corners. The MOS instances of each cell,
        as simulated, are given below, with the fingers that they stand for (the sum of m).
        Every other block is simulated from its schematic in both."""),
              list_table(["Netlist", "Cell", "Configuration", "MOS instances", "Fingers"], counts, [12, 20, 34, 16, 14])]

    parts += [section(2, "Gain and CPU time"), paragraph(f"""
        Each bench was run once at each corner on each netlist, on the extracted layouts of
        the core and the DAC. The gain is the gain_db that gain.py prints. The CPU time is the
        user and system time of the ``signoff sim`` process and every process under it, which
        includes signoff's reading of the configuration, its extraction and the post script as
        well as ngspice. The merged netlist is expected to move the gain by at most
        {GAIN_STEP_DB} dB and to take at most {CPU_RATIO} of the unmerged run's CPU time.
        The table below gives every run."""),
              list_table(["Bench", "Corner", "Merged gain (dB)", "Unmerged gain (dB)", "Step (dB)",
                          "Merged CPU (s)", "Unmerged CPU (s)", "CPU ratio"], rows, [10, 9, 12, 12, 10, 11, 11, 9]),
              paragraph(f"""
        In all, the merged runs took {totals['merged'] / 60:.1f} CPU-minutes and the unmerged runs
        {totals['unmerged'] / 60:.1f} CPU-minutes.""")]

    parts += [section(3, "Misses")]
    parts += [paragraph("The runs below missed the expectation of section 2 or failed, and are recorded as they are.")
              + "\n\n" + "\n".join(f"- {miss}" for miss in misses) if misses else
              "Every run gave its gain, within the expected step and CPU ratio."]

    run_rows = [[run.netlist, run.bench, run.corner, run.started, f"``{run.command}``", f"{run.cpu_s:.1f}", run.fault or "ran"]
                for run in sorted(runs, key=lambda run: (BENCHES.index(run.bench), CORNERS.index(run.corner), run.netlist))]
    parts += [section(4, "Runs"), paragraph(f"""
        The runs were made on {record['date']} at commit {record['commit']}{record['dirty']},
        at most {record['jobs']} at a time with one ngspice thread each, by the command below,
        and took {record['wall_min']:.1f} minutes. The layouts were built by layout/*.tcl and
        the merged netlists by layout/merge_fingers.py at that commit.
        Each run is listed with its command and start (UTC)."""), f"::\n\n    {record['command']}",
              list_table(["Netlist", "Bench", "Corner", "Started", "Command", "CPU (s)", "Result"], run_rows, [9, 9, 8, 14, 44, 7, 9])]
    text = "\n\n".join(parts) + "\n"
    path.write_text(f".. generated by benches/merged_record.py; do not edit\n\n{text}")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/merged_record", help="folder for the runs and their record")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--rewrite", action="store_true", help="write the document again from the stored runs")
    args = parser.parse_args()
    work = (ROOT / args.work).resolve()
    stored = work / "runs.json"

    if args.rewrite:
        saved = json.loads(stored.read_text())
        runs, record = [Run(**entry) for entry in saved["runs"]], saved["record"]
    else:
        if differ := same_settings():
            print(f"merged_record.py: {differ}", file=sys.stderr)
            return 2
        missing = [cell for cell in CELLS if not (ROOT / f"build/merged/{cell}.spice").is_file()]
        if missing:
            print(f"merged_record.py: no merged netlist of {', '.join(missing)}; run make merged first", file=sys.stderr)
            return 2
        work.mkdir(parents=True, exist_ok=True)
        changed = changes() + [line[3:] for line in git("status", "--porcelain", "--untracked-files=no", "--", "layout", "signoff").splitlines()]
        started = time.monotonic()
        record = {"date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "commit": git("rev-parse", "--short", "HEAD") or "unknown",
                  "dirty": f", with uncommitted changes in {', '.join(sorted(changed))}" if changed else "", "jobs": max(1, args.jobs)}
        runs = run_all(work, max(1, args.jobs))
        record |= {"wall_min": (time.monotonic() - started) / 60, "command": shlex.join(["python3", "benches/merged_record.py", *sys.argv[1:]])}
        stored.write_text(json.dumps({"record": record, "runs": [asdict(run) for run in runs]}, indent=1))

    misses = write_doc(ROOT / DOC, runs, record)
    failed = [run for run in runs if run.fault]
    print(f"{len(failed)} of {len(runs)} runs failed, {len(misses)} misses; record in {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
