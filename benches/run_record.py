#!/usr/bin/env python3
# ============================================================================
# run_record.py: shared pieces of the recorded bench runners
# ============================================================================
import math
import os
import re
import subprocess
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
NGSPICE_ERROR = re.compile(r"(?im)^(?:error\b.*|.*\berror:.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$")


def figures_of(text):
    """{name: [values]} of the lines 'name = value'; a value that is not a number is kept as nan."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        found.setdefault(match[1].lower(), []).append(float(real[1]) if real else math.nan)
    return found


def launch(command, log, cwd, environment=None):
    """Runs one process to completion; returns its exit code and the CPU seconds of it and its children."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.rstrip() if done.returncode == 0 else ""


def changes():
    """Tracked files of circuits, rtl and benches that differ from the commit."""
    lines = git("status", "--porcelain", "--untracked-files=no", "--", "circuits", "rtl", "benches").splitlines()
    return sorted(line[3:] for line in lines)


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 86, break_on_hyphens=False, break_long_words=False)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines)


def section(number, title):
    heading = f"{number}. {title}"
    return f"{heading}\n{'=' * len(heading)}"
