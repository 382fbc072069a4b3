#!/usr/bin/env python3
# ============================================================================
# cal200.py: one mismatch seed of the model calibration record
# ============================================================================
"""Takes the IF offsets, the DAC line and the comparator offset from the schematic
blocks at the sample's seed, then runs the calibration on the Verilog-A model of
the analog path with the SAR in d_cosim, and prints the offsets before and after
trim and the time to cal_done."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# A patched copy of the project must measure with its own package.
sys.path.insert(0, str(ROOT))

from mixer_measure import RawFileError, crossing, mean_over, read_raw, setting  # noqa: E402
from mixer_measure import blocks  # noqa: E402

BODY = ROOT / "benches/rtl/sar_path.inc"
RTL = ["rtl/slamixcal_cal.sv", "rtl/slamixcal_cal_cosim.sv"]
MODEL = ROOT / "model/slamixcal.va"

R_OUT = 50.0
R_LOAD = 1e3
NOISE_SIGMA = 0.26e-3          # comparator noise, as in the rtl bench
PRE_PERIODS = 48
POST_PERIODS = 96
SETTLE_AFTER_DONE = 50e-9

# The model must give its expected offset at mid-code to within this, or its
# parameters do not describe this seed.
AGREEMENT = 20e-6

SAVED = "v(rst_n) v(cal_done) v(if_p) v(if_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(mv_step) v(ghz_lo)"


class CalError(Exception):
    """A run that gives no figures."""


# ---------------------------------------------------------------------------
# Parameters from the blocks
# ---------------------------------------------------------------------------

def path_parameters(points):
    """Model parameters from the IF pins at codes 32, 0 and 63, and the model's expected offset at mid-code.

    The model's DAC is the straight line through codes 0 and 63, placed so that
    it gives the offset of code 32 at dac_center, as the model bench places it.
    Its offset at mid-code then differs from the blocks' by the DAC's own error
    at code 32. The model's sources sit behind r_out, which the load divides, so
    each source value is the pin's value times 1 + r_out / R_load.
    """
    offsets = {code: point["if_p"] - point["if_n"] for code, point in points.items()}
    line = blocks.dac_line(offsets)
    level = 0.5 * (points[32]["if_p"] + points[32]["if_n"])
    scale = 1 + R_OUT / R_LOAD
    parameters = {
        "if_level": level * scale,
        "off_p": (points[32]["if_p"] - level) * scale,
        "off_n": (points[32]["if_n"] - level) * scale,
        "dac_step": line["dac_step"] * scale,
        "dac_center": line["dac_center"],
    }
    expected = offsets[32] - line["dac_step"] * (32 - line["dac_center"])
    return parameters, offsets[32], expected, line, level


# ---------------------------------------------------------------------------
# Calibration on the model
# ---------------------------------------------------------------------------

def deck(parameters, comparator_offset, seed):
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return f"""cal200 seed {seed}: SAR in d_cosim around the model of the analog path
.param {values}
.param cmp_offset={comparator_offset:.10g} noise_sigma={NOISE_SIGMA:g}
.control
pre_osdi slamixcal.osdi
.endc
* The seed must be an option, because trrandom draws before a .control 'set rndseed' runs.
.option seed={seed}
.include {BODY}
.control
set num_threads=1
save {SAVED}
tran 10p 900n 0 40p
write cal.raw {SAVED}
.endc
.end
"""


def compile_images(folder):
    steps = [
        ["iverilog", "-g2012", "-s", "slamixcal_cal_cosim", "-o", "slamixcal_cal_cosim.vvp",
         *[str(ROOT / source) for source in RTL]],
        ["openvaf", str(MODEL), "-o", "slamixcal.osdi"],
    ]
    for command in steps:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise CalError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")


def calibrate(folder, parameters, comparator_offset, seed):
    (folder / "cal.sp").write_text(deck(parameters, comparator_offset, seed))
    log = folder / "cal.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "cal.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise CalError(f"cal: ngspice exited with {done.returncode}")
    if found := blocks.ERRORS.search(text):
        raise CalError(f"cal: '{found.group(0).strip()}' in cal.log")
    if "already run" in text:
        raise CalError("cal: the logic image ran twice")
    return measure(folder / "cal.raw")


def measure(path):
    """Offsets before and after trim (V), time to cal_done (s) and the final code."""
    try:
        plot = read_raw(path)[-1]
        time = plot["time"]
        period = 1 / setting(plot, "ghz_lo")
        supply = float(max(plot["v(rst_n)"]))
        difference = plot["v(if_p)"] - plot["v(if_n)"]
        release = crossing(time, plot["v(rst_n)"], supply / 2, rising=True)
        if release is None:
            raise CalError("rst_n was never released")
        before = mean_over(time, difference, release - PRE_PERIODS * period, release)
        done = crossing(time, plot["v(cal_done)"], supply / 2, rising=True, after=release)
        if done is None:
            raise CalError("cal_done never rose")
        start = done + SETTLE_AFTER_DONE
        after = mean_over(time, difference, start, start + POST_PERIODS * period)
        code = sum(int(plot[f"v(d{bit})"][-1] > supply / 2) << bit for bit in range(6))
    except (RawFileError, ValueError) as error:
        raise CalError(str(error)) from None
    return {"before": before, "after": after, "done": done - release, "code": code}


# ---------------------------------------------------------------------------
# Sample
# ---------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    seed = int(os.environ["SIGNOFF_SEED"])
    settings = blocks.Settings(root=ROOT, vdd=float(os.environ["SIGNOFF_VDD"]))
    try:
        points = blocks.ip_operating_points(header, netlist, folder, settings)
        parameters, block_offset, expected, line, level = path_parameters(points)
        comparator = blocks.comparator_offset(header, netlist, folder, settings, level)
        compile_images(folder)
        result = calibrate(folder, parameters, comparator["offset"], seed)
    except (blocks.BlockRunError, CalError) as error:
        print(f"figures withheld: {error}")
        return 1

    print(f"block_offset_mv = {1e3 * block_offset:.4f}")
    print(f"dac_step_mv = {1e3 * line['dac_step']:.4f}")
    print(f"dac_center = {line['dac_center']:.3f}")
    print(f"comparator_offset_mv = {1e3 * comparator['offset']:.4f}")
    print(f"if_level_v = {level:.4f}")
    if abs(result["before"] - expected) > AGREEMENT:
        print(f"figures withheld: the model gives {1e3 * result['before']:.4f} mV at mid-code "
              f"against the {1e3 * expected:.4f} mV that its parameters set")
        return 1
    print(f"code = {result['code']}")
    print(f"done_ns = {1e9 * result['done']:.2f}")
    print(f"offset_pre_mv = {abs(1e3 * result['before']):.4f}")
    print(f"offset_mv = {abs(1e3 * result['after']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
