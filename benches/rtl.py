#!/usr/bin/env python3
# ============================================================================
# rtl.py: SAR bench around the model, and the Icarus reset test
# ============================================================================
"""Prints failures and unknown_outputs of the SAR, from an offset sweep in ngspice
around the model of the analog path and from its own testbench in Icarus."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rtl_check  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches/rtl/sar_path.inc"
RTL = ["rtl/slamixcal_cal.sv", "rtl/slamixcal_cal_cosim.sv"]
TESTBENCH = ["rtl/tb/slamixcal_cal_tb.sv", "rtl/slamixcal_cal.sv"]
TESTBENCH_INCLUDES = "rtl/tb"
MODEL = "model/slamixcal.va"

# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

# The comparator offset cycles through four values about its 1 mV sigma. The sweep
# steps what the comparator sees, the untrimmed offset less the comparator's own,
# from -35 to +35 mV in 0.25 mV, under a third of a code at the pins, so that every
# code is the target of a run.
COMPARATOR_OFFSETS_MV = (-1.5, -0.5, 0.5, 1.5)
SEEN_MV = [-35.0 + 0.25 * index for index in range(281)]
STOP = "900n"
PARALLEL = 2
RUN_SECONDS = 600
PRINTED = 40

SAVED = "v(clk) v(rst_n) v(cal_done) v(cmp_p) v(if_p) v(if_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) " \
        "v(mv_step) v(mv_cmp_offset) v(mv_noise) v(ghz_lo)"


def sweep_deck(index, head, body, saved):
    """Deck of sweep run index: head (title and .param lines), the model, the seed, the
    path's body and the transient that writes run_INDEX.raw."""
    return f"""{head}
.control
pre_osdi slamixcal.osdi
.endc
* The seed must be an option, because trrandom draws before a .control 'set rndseed' runs.
.option seed={index + 1}
.include {body}
.control
set num_threads=1
save {saved}
tran 10p {STOP} 0 40p
write run_{index:03d}.raw {saved}
.endc
.end
"""


def deck(index, offset_mv, comparator_mv):
    head = f"""rtl sweep {index:03d}: untrimmed {offset_mv:+.2f} mV, comparator {comparator_mv:+.1f} mV
.param off_p={offset_mv / 2:.5f}m off_n={-offset_mv / 2:.5f}m if_level=0.45 dac_step=0.9m dac_center=31.5
.param cmp_offset={comparator_mv:.4f}m noise_sigma=0.26m"""
    return sweep_deck(index, head, BODY, SAVED)


def run(command, folder, log, timeout):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            return f"{log}: timed out after {timeout} s"
        except OSError as error:
            return f"{log}: {error}"
    return "" if result.returncode == 0 else f"{log}: exit status {result.returncode}"


def simulate(folder, index):
    name = f"run_{index:03d}"
    problem = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", RUN_SECONDS)
    if problem:
        return problem
    text = (folder / f"{name}.log").read_text(errors="replace")
    # d_cosim reports a lost logic image as a warning and exits 0
    bad = [line for line in text.splitlines() if re.search(r"error|already run|vvp.*fail", line, re.I)]
    if bad:
        return f"{name}.log: {bad[0].strip()}"
    if not (folder / f"{name}.raw").is_file():
        return f"{name}: no rawfile"
    return ""


# ---------------------------------------------------------------------------
# Icarus reset test
# ---------------------------------------------------------------------------

def testbench(folder, sources=TESTBENCH, least_runs=500):
    """(failures, unknown_outputs, failure lines) of a self-checking testbench."""
    image = folder / f"{Path(sources[0]).stem}.vvp"
    problem = run(["iverilog", "-g2012", "-I", str(ROOT / TESTBENCH_INCLUDES), "-o", str(image),
                   *[str(ROOT / source) for source in sources]],
                  folder, "testbench_compile.log", 120)
    if problem:
        raise RuntimeError(problem)
    run(["vvp", "-n", str(image)], folder, "testbench.log", 300)
    return read_testbench_log((folder / "testbench.log").read_text(errors="replace"), least_runs)


def read_testbench_log(text, least_runs):
    figures = {}
    for name in ("failures", "unknown_outputs", "runs"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise RuntimeError(f"testbench.log: no single '{name} = N' line")
        figures[name] = int(found[0])
    if figures["runs"] < least_runs:
        raise RuntimeError(f"testbench.log: only {figures['runs']} calibrations ran")
    lines = [line for line in text.splitlines() if line.startswith("FAIL")]
    return figures["failures"], figures["unknown_outputs"], lines


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run_folder(default):
    """The bench's folder, $SIGNOFF_DIR or default under the project, emptied of old runs."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / default).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("run_*")):
        stale.unlink()
    return folder


def compile_images(folder, top, sources):
    """Compiles the d_cosim image and the model from this copy's sources; a problem line or ''."""
    steps = [
        (["iverilog", "-g2012", "-s", top, "-o", f"{top}.vvp", *[str(ROOT / source) for source in sources]],
         "rtl_compile.log"),
        (["openvaf", str(ROOT / MODEL), "-o", "slamixcal.osdi"], "model_compile.log"),
    ]
    for command, log in steps:
        problem = run(command, folder, log, 120)
        if problem:
            return problem
    return ""


def sweep(folder, decks):
    """Writes and runs the decks in order, PARALLEL at a time; a problem line or ''."""
    for index, text in enumerate(decks):
        (folder / f"run_{index:03d}.sp").write_text(text)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        problems = [problem for problem in pool.map(lambda index: simulate(folder, index), range(len(decks)))
                    if problem]
    for problem in problems[:10]:
        print(f"simulation failed: {problem}")
    return f"{len(problems)} of {len(decks)} sweep runs failed" if problems else ""


def main():
    folder = run_folder("build/rtl_bench")

    # images from the sources of this copy
    problem = compile_images(folder, "slamixcal_cal_cosim", RTL)
    if problem:
        print(f"bench stopped: {problem}")
        return 1

    decks = []
    for index, seen in enumerate(SEEN_MV):
        comparator = COMPARATOR_OFFSETS_MV[index % len(COMPARATOR_OFFSETS_MV)]
        decks.append(deck(index, seen + comparator, comparator))
    problem = sweep(folder, decks)
    if problem:
        print(f"bench stopped: {problem}")
        return 1

    try:
        figures, sweep_failures = rtl_check.check_folder(folder)
        bench_failures, unknown_outputs, bench_lines = testbench(folder)
    except (rtl_check.CheckError, RuntimeError) as error:
        print(f"bench stopped: {error}")
        return 1

    print_result(figures, sweep_failures, bench_failures, unknown_outputs, bench_lines)
    return 0


def print_result(figures, sweep_failures, bench_failures, unknown_outputs, bench_lines):
    rtl_check.print_figures(figures)
    for line in sweep_failures[:PRINTED]:
        print(f"FAIL {line}")
    if len(sweep_failures) > PRINTED:
        print(f"FAIL and {len(sweep_failures) - PRINTED} more sweep failures")
    for line in bench_lines[:PRINTED]:
        print(f"FAIL testbench: {line[5:]}")
    print(f"sweep_failures = {len(sweep_failures)}")
    print(f"testbench_failures = {bench_failures}")
    print(f"failures = {len(sweep_failures) + bench_failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    sys.exit(main())
