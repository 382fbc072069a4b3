#!/usr/bin/env python3
# ============================================================================
# pair_crossings.py: I/Q pair's gain at the supply and temperature crossings
# ============================================================================
"""Runs the pair's iq_band bench with the cores and DACs extracted, at each process
corner's passives, at every crossing of 1.08 and 1.32 V with -20 and 85 C, in each
band, and writes doc/pair_crossings.rst."""

import argparse
import datetime
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from run_record import changes, figures_of, git, launch, list_table, paragraph, section

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/slamixcal_iq.toml"
BENCH = "iq_band"
RECORD = ROOT / "doc/pair_crossings.rst"
LIMIT_DB = 10.0

# process corners of the pair's configuration, with the passives that each carries
PROCESSES = {"tt": "tt, typical passives", "ss_cold": "ss, wcs passives", "ff_hot": "ff, bcs passives"}
TEMPERATURES = (-20, 85)
SUPPLIES = (1.08, 1.32)
BANDS_MHZ = (960, 1900, 2140)
FIGURES = ("gain_i_db", "gain_q_db", "gain_db")


def run_process(corner, folder, jobs):
    """One signoff sim call for every crossing and band of one process corner."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(folder / corner), "-j", str(jobs),
               "--at", "temp=" + ",".join(map(str, TEMPERATURES)), "--at", "vdd=" + ",".join(map(str, SUPPLIES)),
               "--at", "frf=" + ",".join(f"{band}e6" for band in BANDS_MHZ)]
    folder.mkdir(parents=True, exist_ok=True)
    status, cpu = launch(command, folder / f"{corner}.log", ROOT)
    return corner, status, cpu


def results(folder, corner):
    """{(temp, vdd, band): {figure: value}} from the post logs of one corner's runs."""
    found = {}
    for run in sorted((folder / corner / "spec" / BENCH).glob(f"{corner}_*")):
        words = dict(re.findall(r"(temp|vdd|frf)_([-+0-9.e]+)", run.name))
        if set(words) != {"temp", "vdd", "frf"}:
            raise SystemExit(f"{run}: run folder does not name its temperature, supply and band")
        key = (float(words["temp"]), float(words["vdd"]), round(float(words["frf"]) / 1e6))
        post = run / "post.log"
        figures = figures_of(post.read_text()) if post.is_file() else {}
        found[key] = {name: figures[name][-1] for name in FIGURES if name in figures}
    return found


def cell(figures, name):
    value = figures.get(name)
    return "not printed" if value is None else f"{value:.2f}"


def judged(figures):
    value = figures.get("gain_db")
    if value is None:
        return "no figure, fail"
    return f"{value:.2f}" + ("" if value >= LIMIT_DB else ", under 10 dB")


def write_record(folder, meta):
    tables, misses, lowest = [], [], None
    for corner, words in PROCESSES.items():
        found = results(folder, corner)
        rows = []
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                for band in BANDS_MHZ:
                    figures = found.get((float(temp), vdd, band), {})
                    rows.append([f"{temp} C, {vdd:.2f} V", f"{band}", cell(figures, "gain_i_db"),
                                 cell(figures, "gain_q_db"), judged(figures)])
                    where = f"{words}, {temp} C, {vdd:.2f} V, {band} MHz"
                    if figures.get("gain_db") is None or figures["gain_db"] < LIMIT_DB:
                        misses.append(where)
                    elif lowest is None or figures["gain_db"] < lowest[0]:
                        lowest = (figures["gain_db"], where)
        tables.append((corner, words, rows))

    state, cpu_minutes, wall_minutes = meta["state"], meta["cpu_minutes"], meta["wall_minutes"]
    failed = [corner for corner, status in meta["statuses"].items() if status != 0]
    lines = ["=" * 38, "slamixcal I/Q pair at the crossings", "=" * 38, "",
             paragraph(f"""The pair's iq_band bench (both mixers and the LO buffer, both codes at mid-scale,
                 comparators down, RF at -40 dBm available, LO 45 MHz below the RF) was run by
                 ``python3 benches/pair_crossings.py`` at {state}, through ``signoff sim`` on {CONFIG}
                 with the cores and DACs simulated from their merged extracted layouts and every other
                 block from its schematic. Each process corner keeps its own passives, and supply,
                 temperature and band are set by the run. The runs took {cpu_minutes:.1f} CPU-minutes
                 and {wall_minutes:.1f} minutes of wall time. The record gates nothing, and the script
                 writes this file."""), ""]
    if failed:
        lines += [paragraph(f"signoff sim exited non-zero at {', '.join(failed)}; a run that printed no "
                            "gain is judged a failure below."), ""]
    for number, (corner, words, rows) in enumerate(tables, 1):
        lines += [section(number, words), "",
                  paragraph(f"The table gives each path's gain and the lower of the two, held to 10 dB, at "
                            f"the {corner} corner's process and passives."), "",
                  list_table(["Crossing", "Band (MHz)", "I gain (dB)", "Q gain (dB)", "Lower gain (dB)"],
                             rows, [24, 12, 14, 14, 20]), ""]
    verdict = (f"Every crossing holds at least 10 dB in every band, the least being {lowest[0]:.2f} dB at "
               f"{lowest[1]}." if not misses else
               "The lower gain is under 10 dB, or was not measured, at " + "; ".join(misses) + ".")
    lines += [section(len(tables) + 1, "Result"), "", paragraph(verdict), ""]
    RECORD.write_text("\n".join(lines))
    return not misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/pair_crossings", help="run folders")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations of one corner at once")
    parser.add_argument("--rewrite", action="store_true", help="write the record again from the last run's folders")
    arguments = parser.parse_args()
    folder = ROOT / arguments.folder
    saved = folder / "record.json"

    if arguments.rewrite:
        meta = json.loads(saved.read_text())
    else:
        edited = changes()
        state = f"commit {git('rev-parse', '--short', 'HEAD')}"
        if edited:
            state += f" with uncommitted changes to {', '.join(edited)}"
        start = time.monotonic()
        statuses, cpu = {}, 0.0
        with ThreadPoolExecutor(len(PROCESSES)) as pool:
            for corner, status, seconds in pool.map(lambda corner: run_process(corner, folder, arguments.jobs), PROCESSES):
                statuses[corner], cpu = status, cpu + seconds
        meta = {"state": state, "statuses": statuses, "cpu_minutes": cpu / 60,
                "wall_minutes": (time.monotonic() - start) / 60}
        saved.write_text(json.dumps(meta, indent=1))
    held = write_record(folder, meta)
    print(f"{RECORD.relative_to(ROOT)} written, {datetime.date.today()}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
